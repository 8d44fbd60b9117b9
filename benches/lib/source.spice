* bench input source impedance: 100 MOhm and 2 pF on each pin
.subckt bench_source inp inn vss
Rp inp vss 100meg
Cp inp vss 2p
Rn inn vss 100meg
Cn inn vss 2p
.ends bench_source
