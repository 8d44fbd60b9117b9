.subckt curwake_retime d clk_cmp q qb vdd_sw vss

* clock at vdd_sw levels
XMC1 clkb clk_cmp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clock buffer, vddl-level gate on a vdd_sw inverter
XMC2 clkb clk_cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clock buffer nmos, minimum length
XMC3 clk clkb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second clock inverter
XMC4 clk clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second clock inverter nmos, minimum length

* master, open while clk_cmp is high
XMM1 d clk m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ master transmission gate, minimum size
XMM2 d clkb m vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ master gate pmos, l = 0.35 is the lvt pmos minimum
XMM3 mb m vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ w = 4, holds mb while the slave's charge is shared onto it
XMM4 mb m vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ w = 2, mb's pull-down, with the nmos slave gate
XMM5 mf mb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak master feedback, minimum size so the gate wins
XMM6 mf mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak feedback nmos, minimum size
XMM7 mf clkb m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback transmission gate, minimum size
XMM8 mf clk m vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback gate pmos, minimum size
XMM9 mc mb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ buffered copy of the master for the slave, w = 3 for the larger slave gates
XMM10 mc mb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ w = 3, keeps mc low while sb discharges into it

* slave, both sides passed at once for low q to qb skew
* the slave is fed from driven copies of m, never from m itself, so the
* slave's charge cannot flip the master as the clock falls
XMS1 mb clkb s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ slave transmission gate, w = 2 for the drivers' gates
XMS2 mb clk s vdd_sw sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ w = 3 pmos passes the slow rising edge of s
XMS3 mc clkb sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sb side slave gate, the same as the s side for equal delay
XMS4 mc clk sb vdd_sw sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ sb side slave gate pmos, the same as the s side

* slave keeper, long so the passing gates win
XMK1 s sb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ l = 1 keeper, weaker than the slave gates
XMK2 s sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper nmos, l = 1 as its pmos
XMK3 sb s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cross keeper pmos, l = 1, weaker than the slave gates
XMK4 sb s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ cross keeper nmos, l = 1

* drivers for the dac switch gates and the top-level q and qb wires
XMO1 q s vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ w = 6 pfet for about 110 fF of dac gates and wire, q against qb included
XMO2 q s vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ w = 4 nfet, matches the pfet's edge
XMO3 qb sb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ qb driver pmos, the same as q's so that the DAC edges match
XMO4 qb sb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ qb driver nmos, the same as q's
.ends curwake_retime
