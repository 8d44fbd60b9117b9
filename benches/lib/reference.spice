* bench reference current: a pfet_01v8 cascode from vdda, copied from a cascoded replica that
* carries an ideal 1 uA from its own bench supply, so only the delivered current counts in vdda
.subckt bench_iref out vdda vss
Vbench vbench vss {vdd}
Iset g1 vss 1u
Vshift g1 g2 0.25
XMr1 r1 g1 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMr2 g1 g2 r1 vbench sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMs1 s1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMs2 out g2 s1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends bench_iref
