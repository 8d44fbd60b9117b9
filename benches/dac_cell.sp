Curwake dac cell alone, steered current per unit against the reference
* the reference is a stand-in for the bias generator's: 1 uA into three cascoded 5 um by 16 um
* units, and vcn from 2/3 uA into two 1 um by 12 um diodes, as the generator makes them

* supplies
Vdd vdd_sw 0 {vdd}

* reference stand-in
Iref vdd_sw vbn 1u
XRC1 vbn vcn mid 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRC2 vbn vcn mid 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRC3 vbn vcn mid 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRU1 mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRU2 mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRU3 mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Icn vdd_sw vcn 0.66667u
XRG1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRG2 vcn vcn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58

* steering inputs at vdd_sw levels with 1 ns edges, q high in every other clock period
* from 2 us on, as the retiming flip-flop drives them in an alternating stream
.param ts=390.625n
VQ q 0 PULSE({vdd} 0 {2u+ts} 1n 1n {ts-1n} {2*ts})
VQB qb 0 PULSE(0 {vdd} {2u+ts} 1n 1n {ts-1n} {2*ts})

* both outputs at the low end of the input levels that they feed (integrator 2's inputs and
* the comparator's transimpedance diodes), where the switches and the cascode have the least room
VOP outp 0 0.35
VON outn 0 0.35

Xdac q qb outp outn vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
option method=gear
save i(Vop) i(Von)
tran 1n 6u 0 2n

* charge of one whole period of each state, from the middle of one edge to the middle of the
* next, so that each window takes half of the feedthrough of both its edges
let id = i(Von) - i(Vop)
let t_high = 2u + 8*390.625n + 0.5n
let t_high_end = t_high + 390.625n
let t_low_end = t_high_end + 390.625n
meas tran d_high avg id from=t_high to=t_high_end
meas tran d_low avg id from=t_high_end to=t_low_end

* against one unit of the reference
let unit = 1e-6 / 3
let ratio_q = d_high / unit
let ratio_qb = -d_low / unit
echo "unit_ratio = $&ratio_q"
echo "unit_ratio = $&ratio_qb"
.endc
.end
