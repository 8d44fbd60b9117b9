* curwake_integrator1, a few devices as Magic extracts them, for the noise point map
.subckt curwake_integrator1 inp inn outp outn zp zn sensep sensen q qb chop rst_int vbn vcn vddl vdd_sw vss
X0 scn c vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
X1 inn qb net_30_75_87_6 vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X2 net_23_8_87_6 vcn net_23_8_86_3 vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6 as=1.5 ps=10.6 w=5 l=1
X7 vdd_sw vg xn xn sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=5.6 as=0.3875 ps=2.81 w=2.5 l=2
X10 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6 as=1.5 ps=10.6 w=5 l=16
X12 zp zn sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X18 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6 as=39.162 ps=287.48001 w=5 l=1
X21 zp rst_int zn vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X22 yp vcp mp vdd_sw sky130_fd_pr__pfet_01v8_lvt ad=0.3875 pd=2.81 as=0.75 ps=5.6 w=2.5 l=2
C0 zp vss 1.2f
.ends curwake_integrator1
