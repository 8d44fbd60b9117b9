Curwake comparator alone, clock to output at 0.1 uA with its loads in the loop
.param ts=390.625n tfirst=100n tstep=205n icm=0.5u di=0.1u

* supplies
Vdd vdd_sw 0 {vdd}
Vddl vddl 0 {vddl}

* bias stand-ins
Ibn 0 vbn 0.33333u
XMBD vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vcn vcn 0 0.65

* comparator clock from a vddl driver
Vclk clk_src 0 PULSE(0 {vddl} {tfirst} 1n 1n {ts/2-1n} {ts})
Rclk clk_src clk_cmp 500

* input: +1 uA for the first decision, then -0.1 and +0.1 uA in turn, changed just after
* each falling edge
* 15 fF a side stands for integrator 2's output drain (about 9 fF), DAC0's switch drains and
* the 5 fF of routing between the blocks
Isp inp 0 PWL(0 {icm-0.5u}
+ {tfirst+tstep} {icm-0.5u} {tfirst+tstep+1n} {icm+di/2}
+ {tfirst+ts+tstep} {icm+di/2} {tfirst+ts+tstep+1n} {icm-di/2}
+ {tfirst+2*ts+tstep} {icm-di/2} {tfirst+2*ts+tstep+1n} {icm+di/2}
+ {tfirst+3*ts+tstep} {icm+di/2} {tfirst+3*ts+tstep+1n} {icm-di/2})
Isn inn 0 PWL(0 {icm+0.5u}
+ {tfirst+tstep} {icm+0.5u} {tfirst+tstep+1n} {icm-di/2}
+ {tfirst+ts+tstep} {icm-di/2} {tfirst+ts+tstep+1n} {icm+di/2}
+ {tfirst+2*ts+tstep} {icm+di/2} {tfirst+2*ts+tstep+1n} {icm-di/2}
+ {tfirst+3*ts+tstep} {icm-di/2} {tfirst+3*ts+tstep+1n} {icm+di/2})
Cinp inp 0 15f
Cinn inn 0 15f

* device under test, d loaded by the retiming flip-flop's input transmission gate
Xcmp inp inn clk_cmp d vbn vcn vdd_sw 0 curwake_comparator
Cd d 0 2f

.control
set num_threads=1
save v(vdd_sw) v(vddl) v(clk_cmp) v(d)
tran 0.1n 2.2u 0 0.5n

let vmid = v(vdd_sw)[0]/2
let lmid = v(vddl)[0]/2

* d falls at the second rising edge and then toggles at every one
meas tran clk_r1 when v(clk_cmp)=$&lmid rise=2
meas tran clk_r2 when v(clk_cmp)=$&lmid rise=3
meas tran clk_r3 when v(clk_cmp)=$&lmid rise=4
meas tran clk_r4 when v(clk_cmp)=$&lmid rise=5
let w1 = clk_r1 + 100e-9
let w2 = clk_r2 + 100e-9
let w3 = clk_r3 + 100e-9
let w4 = clk_r4 + 100e-9
meas tran d_1 when v(d)=$&vmid fall=1 from=$&clk_r1 to=$&w1
meas tran d_2 when v(d)=$&vmid rise=1 from=$&clk_r2 to=$&w2
meas tran d_3 when v(d)=$&vmid fall=1 from=$&clk_r3 to=$&w3
meas tran d_4 when v(d)=$&vmid rise=1 from=$&clk_r4 to=$&w4
let delay_neg_ns = max(d_1 - clk_r1, d_3 - clk_r3)*1e9
let delay_pos_ns = max(d_2 - clk_r2, d_4 - clk_r4)*1e9
let delay_ns = max(delay_neg_ns, delay_pos_ns)
echo "delay_ns = $&delay_ns"
echo "delay_neg_ns = $&delay_neg_ns"
echo "delay_pos_ns = $&delay_pos_ns"
.endc
.end
