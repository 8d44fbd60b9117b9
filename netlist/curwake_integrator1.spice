.subckt curwake_integrator1 inp inn outp outn zp zn sensep sensen q qb chop rst_int vbn vcn vddl vdd_sw vss

* chop inverse at vddl
XMchi1 chopb chop vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shortest length of the pfet_01v8_lvt model
XMchi2 chopb chop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ drives four switch gates

* input chopper
* make-before-break overlap is harmless here, a gap would spike the wells
XMic1 inp chopb xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length, a few kOhm against 100 kOhm of well
XMic2 inn chopb xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMic3 inp chop xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMic4 inn chop xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* well hold during reset and power-down
XMwh1 vdd_sw rst_int xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes vdd_sw fully with its gate at vddl
XMwh2 vdd_sw rst_int xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica gate bias
* zero body bias at one unit of current, so the mirror wells settle near 0.22 V of forward bias
XMr1 vg vg vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one device at one unit, 2.25 times below the mirror density
XMrs vg vcn rs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XMru rs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit, 1/3 uA

* bulk-driven input mirror, positive side
* two halves of the input device against one output half set the 1:0.5 ratio
XM1pa xp vg vdd_sw xp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ w/l of the replica, l = 2 for matching
XM1pb xp vg vdd_sw xp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2p mp vg vdd_sw xp sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half the input device, 1:0.5 mirror
XM2cp yp vcp mp vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ l = 2 for gm ro, holds the mirror drain near vdd_sw - 0.15 V

* bulk-driven input mirror, negative side
XM1na xn vg vdd_sw xn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM1nb xn vg vdd_sw xn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2n mn vg vdd_sw xn sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2cn yn vcp mn vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* cascode gate for the mirror outputs, about 0.15 V under vdd_sw at their drains
XMcb vcp vcp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long diode, sets the cascode gate about 0.15 V lower than a matched one
XMcbs vcp vcn cbs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XMcbu cbs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit

* well sinks, 1 uA each as three cascoded units
XMxp1 xp vcn sxp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ cascode for three units
XMxp2 sxp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ three units, 1 uA
XMxp3 sxp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMxp4 sxp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMxn1 xn vcn sxn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMxn2 sxn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMxn3 sxn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMxn4 sxn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58

* common-mode sense on the capacitor plates, behind the output chopper
* the gates come out as their own ports, joined to zp and zn one level up, so that a
* bench can open the loop here
XMsp s sensep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ sets the plates about 50 mV under the old level, for the pmos cascode at ss_cold
XMsn s sensen vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMd1 s s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, keeps the mirror pole above 100 Mrad/s
XMm1 c s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1:1 copy of the sense current
XMcd c c dcd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode of the correction mirror, one sink unit
XRcd dcd vss vss sky130_fd_pr__res_high_po_0p35 l=642 $ six 107 um units, three times the sinks' resistor for the 1:3 ratio a side
* the correction carries the whole output-branch current, so the level holds while
* the wells are parked at vdd_sw during reset and nothing jumps at release
* each side's sinks share a 0.15 V resistor, which sets their noise near 4kT/R instead of 2qI
XMcp1 yp vcs scp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode of the correction sink
XMcp2 scp c dcp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three diode copies, about 0.75 uA a side, short for a low gate voltage at ss_cold
XMcp3 scp c dcp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcp4 scp c dcp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRcp dcp vss vss sky130_fd_pr__res_high_po_0p35 l=214 $ two 107 um units, about 200 kOhm
XMcn1 yn vcs scn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMcn2 scn c dcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcn3 scn c dcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcn4 scn c dcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRcn dcn vss vss sky130_fd_pr__res_high_po_0p35 l=214

* cascode gate of the correction sinks
* vcn leaves scp only 0.12 V, under the resistor's drop, so the gate comes from a diode
* at the cascodes' density over a resistor that holds its source about 0.1 V above dcp
XMcsg vcs vg vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ replica copy, about 1/3 uA, keeps its current at ss_cold where a vcp copy falls into triode
XMcs vcs vcs rcs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ density of the cascodes, so scp follows rcs
XRcs rcs vss vss sky130_fd_pr__res_high_po_0p35 l=856 $ eight 107 um units, about 0.26 V

* output chopper phases, break before make
* an overlap would short zp to zn through yp and yn, so each phase waits for the
* other to fall through two inverters
XMna1 nora chopb vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nor of chopb and the straight phase
XMna2 cross straight_late nora vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMna3 cross chopb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size, drives two small switch gates
XMna4 cross straight_late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMnb1 norb chop vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nor of chop and the cross phase
XMnb2 straight cross_late norb vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMnb3 straight chop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMnb4 straight cross_late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMda1 cross_mid cross vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ delay pair, sets the gap near 1 ns
XMda2 cross_mid cross vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMda3 cross_late cross_mid vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMda4 cross_late cross_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMdb1 straight_mid straight vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMdb2 straight_mid straight vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMdb3 straight_late straight_mid vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMdb4 straight_late straight_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output chopper
* yp and yn swap plates at every edge and carry their charge with them, so the
* switches are minimum size and nothing else hangs on these nodes
XMoc1 yp straight zp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size, gate at vddl
XMoc2 yn straight zn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMoc3 yp cross zn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMoc4 yn cross zp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* integrating capacitor, six 28 x 28 um units for gm/C = k1/Ts, bottom plates split
XC1 zp zn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2 zp zn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC3 zp zn sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC4 zn zp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC5 zn zp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC6 zn zp sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* grounded plates for the common-mode loop
* they set its dominant pole, which otherwise sits near the sense and correction
* mirror poles and leaves about 30 deg of margin
XCgp zp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, common-mode crossing a few MHz
XCgn zn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reset
XMrst zp rst_int zn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum size, shorts the capacitor in reset

* output transconductor, sinks from integrator 2's wells
* wide, so its vgs sits under the common-mode level by the tail's headroom
XMtp outp zp ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ wide, weak inversion, about 16 uS
XMtn outn zn ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMt1 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ four units, 4/3 uA tail, brings k1 to the synthesis' value; no cascode for headroom
XMt2 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMt3 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMt4 ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
* dac1, three units of FS/3 steered together ahead of the input chopper
XMdu1 tail_a vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ nmos unit, 1/3 uA
XMdc1 steer_a vcn tail_a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit cascode
XMdp1 inp q steer_a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps steer near 0.35 V at ss_cold with gate at vdd_sw
XMdn1 inn qb steer_a vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdu2 tail_b vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMdc2 steer_b vcn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMdp2 inp q steer_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdn2 inn qb steer_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdu3 tail_c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMdc3 steer_c vcn tail_c vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMdp3 inp q steer_c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdn3 inn qb steer_c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends curwake_integrator1
