.subckt curwake_integrator2 inp inn outp outn zp zn sensep sensen rst_int vbn vcn vdd_sw vss

* well hold during reset and power-down
XMwh1 vdd_sw rst_int inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes vdd_sw fully with its gate at vddl
XMwh2 vdd_sw rst_int inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica gate bias, one unit at zero body bias in twice the width
XMr1 vg vg vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ two devices at one unit, half the mirror density
XMr2 vg vg vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMrs vg vcn rs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XMru rs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit, 1/3 uA

* bulk-driven input mirror, biased by integrator 1's transconductor and dac2
XM1pa inp vg vdd_sw inp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ same width bin as the replica, l = 2 for matching
XM1pb inp vg vdd_sw inp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2p mp vg vdd_sw inp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half the input device, 1:0.5 mirror
XM2cp zp vcp mp vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as in integrator 1
XM1na inn vg vdd_sw inn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM1nb inn vg vdd_sw inn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2n mn vg vdd_sw inn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2cn zn vcp mn vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* cascode gate, as in integrator 1
XMcb vcp vcp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as in integrator 1
XMcbs vcp vcn cbs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XMcbu cbs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit

* common-mode sense and correction, which carries the whole output-branch current
* the sense gates are ports of their own, joined to zp and zn one level up
XMsp s sensep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as in integrator 1
XMsn s sensen vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMd1 s s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, keeps the mirror pole high
XMm1 c s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1:1 copy of the sense current
XMcd c c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode of the correction mirror
XMcp1 zp vcn scp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode of the correction sink
XMcp2 scp c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two diode copies, about 0.33 uA a side
XMcp3 scp c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMcn1 zn vcn scn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcn2 scn c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMcn3 scn c vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* integrating capacitor for gm/C = g2/Ts, with grounded halves that slow the common-mode loop
XC1 zp zn sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ floating part of C2 in two halves with their bottom plates on opposite nodes, sets g2 at tt (g2 bench)
XC4 zn zp sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
XC2 zp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ grounded part, slows the common-mode loop
XC3 zn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset
XMrst zp rst_int zn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum size, shorts the capacitor in reset

* output transconductor into the comparator, two units of tail
XMtp outp zp ts vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 as=3.77 ad=3.77 ps=26.58 pd=26.58 $ same density as integrator 1 at 1/3 uA
XMtn outn zn ts vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 as=3.77 ad=3.77 ps=26.58 pd=26.58
XMt1 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ two units, 2/3 uA tail
XMt2 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends curwake_integrator2
