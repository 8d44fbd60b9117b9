Curwake retiming flip-flop alone, falling clock edge to q and qb with the DAC gates as load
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

* the DAC switch gates (about 30 fF a side) and the level shifter's input
Cq q 0 32f
Cqb qb 0 32f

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
let delay_ns = max(max(q_1, qb_1) - clk_f1, max(q_2, qb_2) - clk_f2)*1e9
let skew_ns = max(abs(q_1 - qb_1), abs(q_2 - qb_2))*1e9
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
