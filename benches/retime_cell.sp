Curwake retiming flip-flop alone, falling clock edge to q and qb with the DAC gates and top-level wires as load
.param ts=390.625n tfirst=100n

* supplies
Vdd vdd_sw 0 {vdd}
Vddl vddl 0 {vddl}

* comparator clock from a vddl driver, as in the loop
Vclk clk_src 0 PULSE(0 {vddl} {tfirst} 1n 1n {ts/2-1n} {ts})
Rclk clk_src clk_cmp 500

* d as the comparator's sr latch leaves it, 20 ns after a rising edge: low for the first
* period, so that the first falling edge clears q, then high for two periods and low again,
* so that q rises at the second falling edge and falls at the fourth
Vd d 0 PULSE(0 {vdd} {tfirst+ts+20n} 2n 2n {2*ts-2n} {4*ts})

* device under test
Xret d clk_cmp q qb vdd_sw 0 curwake_retime

* load of each side: the DAC1, DAC2 and DAC0 switch gates and the level shifter's input
* (38 fF, extracted cells switched full swing at tt) and the top-level wire (34.4 fF), with
* the pair's 18.3 fF side by side over its 395 um run
Cq q 0 73f
Cqb qb 0 73f
Cqqb q qb 18.3f

.control
set num_threads=1
save v(vdd_sw) v(vddl) v(clk_cmp) v(d) v(q) v(qb)
tran 0.1n 2.2u 0 0.5n

let vmid = v(vdd_sw)[0]/2
let lmid = v(vddl)[0]/2

meas tran clk_f1 when v(clk_cmp)=$&lmid fall=2
meas tran clk_f2 when v(clk_cmp)=$&lmid fall=4
let w1 = clk_f1 + 100e-9
let w2 = clk_f2 + 100e-9
meas tran q_1 when v(q)=$&vmid rise=1 from=$&clk_f1 to=$&w1
meas tran qb_1 when v(qb)=$&vmid fall=1 from=$&clk_f1 to=$&w1
meas tran q_2 when v(q)=$&vmid fall=1 from=$&clk_f2 to=$&w2
meas tran qb_2 when v(qb)=$&vmid rise=1 from=$&clk_f2 to=$&w2

* 10 to 90% edges
let v10 = v(vdd_sw)[0]*0.1
let v90 = v(vdd_sw)[0]*0.9
meas tran q_r10 when v(q)=$&v10 rise=1 from=$&clk_f1 to=$&w1
meas tran q_r90 when v(q)=$&v90 rise=1 from=$&clk_f1 to=$&w1
meas tran qb_f90 when v(qb)=$&v90 fall=1 from=$&clk_f1 to=$&w1
meas tran qb_f10 when v(qb)=$&v10 fall=1 from=$&clk_f1 to=$&w1
meas tran q_f90 when v(q)=$&v90 fall=1 from=$&clk_f2 to=$&w2
meas tran q_f10 when v(q)=$&v10 fall=1 from=$&clk_f2 to=$&w2
meas tran qb_r10 when v(qb)=$&v10 rise=1 from=$&clk_f2 to=$&w2
meas tran qb_r90 when v(qb)=$&v90 rise=1 from=$&clk_f2 to=$&w2
let q_rise_ns = (q_r90 - q_r10)*1e9
let q_fall_ns = (q_f10 - q_f90)*1e9
let qb_rise_ns = (qb_r90 - qb_r10)*1e9
let qb_fall_ns = (qb_f10 - qb_f90)*1e9
echo "q_rise_ns = $&q_rise_ns"
echo "q_fall_ns = $&q_fall_ns"
echo "qb_rise_ns = $&qb_rise_ns"
echo "qb_fall_ns = $&qb_fall_ns"

let delay_ns = max(max(q_1, qb_1) - clk_f1, max(q_2, qb_2) - clk_f2)*1e9
let skew_ns = max(abs(q_1 - qb_1), abs(q_2 - qb_2))*1e9
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
