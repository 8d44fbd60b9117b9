.subckt curwake_header pd vdda vddl vdd_sw vss

* power-down header, 200 um of pfet_01v8 for under 30 mV at ss_cold
XMh1 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ ten 20 um fingers, under 30 mV drop at ss_cold
XMh2 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh3 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh4 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh5 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh6 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh7 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh8 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh9 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMh10 vdd_sw hg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58

* header gate drive on vddl
* the gate is pulled up at once for power-down but let down by a weak stack into a
* miller capacitor, so vdd_sw rises over a few hundred ns and the held input pins follow it
XMhi1 pdh pd vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, drives two gates
XMhi2 pdh pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMhu hg pdh vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ turns the header off within ns, l = 1 leaks about 1 nA against the stack
XMhd1 hg pdh hs1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ four of the longest nfet in series, well under 1 uA
XMhd2 hs1 pdh hs2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMhd3 hs2 pdh hs3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMhd4 hs3 pdh vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCh hg vdd_sw sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, several times the header's own gate-drain capacitance

* vdd_sw discharge in power-down
* keeps vdd_sw and the held input pins at 0 however long the power-down lasts, so every
* wake-up starts from the same state; the header is off by then, so nothing crowbars for long
XMhz vdd_sw pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, discharges a few pF in tens of ns
.ends curwake_header
