* bench input source impedance: 100 MOhm and cpin on each pin
* cpin is the datasheet's largest source capacitance unless a row sets it
.param cpin = 2p
.subckt bench_source inp inn vss
Rp inp vss 100meg
Cp inp vss {cpin}
Rn inn vss 100meg
Cn inn vss {cpin}
.ends bench_source
