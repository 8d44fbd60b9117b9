.subckt curwake_dac_cell q qb outp outn vbn vcn vss
XU tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ nmos unit, 1/3 uA
XC steer vcn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XSP outp q steer vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps steer near 0.35 V at ss_cold with gate at vdd_sw
XSN outn qb steer vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
