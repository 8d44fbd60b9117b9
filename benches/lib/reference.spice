* bench reference current: a pfet_01v8 cascode from vdda, mirrored from a 1 uA bench diode
* the diode runs from its own bench supply so only the delivered current counts in vdda
.subckt bench_iref out vdda vss
Vbench vbench vss {vdd}
Iset rb vss 1u
XMb1 rb rb vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vcas rc rb -0.2
XMs1 n1 rb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMs2 out rc n1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends bench_iref
