Curwake level shifter alone, q to bit with the sequencer's input as load
.param ts=390.625n tfirst=100n

* supplies
Vdd vdd_sw 0 {vdd}
Vddl vddl 0 {vddl}

* q and qb as the retiming flip-flop's drivers leave them, 2 ns edges through 2 kOhm,
* low for the first period and toggled at every period after it
Vq qs 0 PULSE(0 {vdd} {tfirst+ts} 2n 2n {ts-2n} {2*ts})
Vqb qbs 0 PULSE({vdd} 0 {tfirst+ts} 2n 2n {ts-2n} {2*ts})
Rq qs q 2k
Rqb qbs qb 2k

* the DAC switch gates on q and qb (about 30 fF a side)
Cq q 0 32f
Cqb qb 0 32f

* device under test, bit loaded by the sequencer's input and its wire
Xls q qb bit vdd_sw vddl 0 curwake_levelshift
Cbit bit 0 20f

.control
set num_threads=1
save v(vdd_sw) v(vddl) v(q) v(bit)
tran 0.1n 1.9u 0 0.5n

let vmid = v(vdd_sw)[0]/2
let lmid = v(vddl)[0]/2

* q rises at the second and fourth periods and falls at the third
meas tran q_r1 when v(q)=$&vmid rise=1
meas tran q_f1 when v(q)=$&vmid fall=1
meas tran q_r2 when v(q)=$&vmid rise=2
meas tran q_f2 when v(q)=$&vmid fall=2
let w_r1 = q_r1 + 150e-9
let w_f1 = q_f1 + 150e-9
let w_r2 = q_r2 + 150e-9
let w_f2 = q_f2 + 150e-9
meas tran bit_r1 when v(bit)=$&lmid rise=1 from=$&q_r1 to=$&w_r1
meas tran bit_f1 when v(bit)=$&lmid fall=1 from=$&q_f1 to=$&w_f1
meas tran bit_r2 when v(bit)=$&lmid rise=1 from=$&q_r2 to=$&w_r2
meas tran bit_f2 when v(bit)=$&lmid fall=1 from=$&q_f2 to=$&w_f2
let rise_ns = max(bit_r1 - q_r1, bit_r2 - q_r2)*1e9
let fall_ns = max(bit_f1 - q_f1, bit_f2 - q_f2)*1e9
let delay_ns = max(rise_ns, fall_ns)
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
