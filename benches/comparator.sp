comparator with retiming flip-flop and level shifter
.param ts=390.625n tfirst=100n tstep=205n icm=0.5u
.param step1=-0.1u step2=0.1u step3=-1u step4=1u step5=-10n step6=10n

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

* input drive, the only group that integrator 2 replaces
* sink_p = icm - di/2 and sink_n = icm + di/2, so a positive di must give d = 1
* di = center + lead for the first decision, then six steps and a ramp of rampcycles cycles
* from ramp0 to ramp1, each value taken from center
.param center=0 lead=1u ramp0=-300n ramp1=300n rampcycles=30
.param tramp={tfirst+7*ts+tstep} tend={tramp+rampcycles*ts}
Isp inp 0 PWL(0 {icm-(center+lead)/2}
+ {tfirst+tstep} {icm-(center+lead)/2} {tfirst+tstep+1n} {icm-(center+step1)/2}
+ {tfirst+ts+tstep} {icm-(center+step1)/2} {tfirst+ts+tstep+1n} {icm-(center+step2)/2}
+ {tfirst+2*ts+tstep} {icm-(center+step2)/2} {tfirst+2*ts+tstep+1n} {icm-(center+step3)/2}
+ {tfirst+3*ts+tstep} {icm-(center+step3)/2} {tfirst+3*ts+tstep+1n} {icm-(center+step4)/2}
+ {tfirst+4*ts+tstep} {icm-(center+step4)/2} {tfirst+4*ts+tstep+1n} {icm-(center+step5)/2}
+ {tfirst+5*ts+tstep} {icm-(center+step5)/2} {tfirst+5*ts+tstep+1n} {icm-(center+step6)/2}
+ {tfirst+6*ts+tstep} {icm-(center+step6)/2} {tfirst+6*ts+tstep+1n} {icm-(center+ramp0)/2}
+ {tramp} {icm-(center+ramp0)/2} {tend} {icm-(center+ramp1)/2})
Isn inn 0 PWL(0 {icm+(center+lead)/2}
+ {tfirst+tstep} {icm+(center+lead)/2} {tfirst+tstep+1n} {icm+(center+step1)/2}
+ {tfirst+ts+tstep} {icm+(center+step1)/2} {tfirst+ts+tstep+1n} {icm+(center+step2)/2}
+ {tfirst+2*ts+tstep} {icm+(center+step2)/2} {tfirst+2*ts+tstep+1n} {icm+(center+step3)/2}
+ {tfirst+3*ts+tstep} {icm+(center+step3)/2} {tfirst+3*ts+tstep+1n} {icm+(center+step4)/2}
+ {tfirst+4*ts+tstep} {icm+(center+step4)/2} {tfirst+4*ts+tstep+1n} {icm+(center+step5)/2}
+ {tfirst+5*ts+tstep} {icm+(center+step5)/2} {tfirst+5*ts+tstep+1n} {icm+(center+step6)/2}
+ {tfirst+6*ts+tstep} {icm+(center+step6)/2} {tfirst+6*ts+tstep+1n} {icm+(center+ramp0)/2}
+ {tramp} {icm+(center+ramp0)/2} {tend} {icm+(center+ramp1)/2})

* integrator 2 as the source impedance, held in reset so that its transconductor splits
* its 2/3 uA tail evenly, and the bench puts that common-mode sink back.
* dac0 is parked with both switches off, so it loads the inputs without a current of its
* own, because a few percent of its 1/3 uA would swamp the 10 nA case
Xint2 w2p w2n inp inn z2p z2n z2p z2n rst2 vbn vcn vdd_sw 0 curwake_integrator2
Vrst2 rst2 0 {vddl}
Xdac0 qoff qoff inp inn vbn vcn 0 curwake_dac_cell
Vqoff qoff 0 0
Icomp_p 0 inp {1u/3}
Icomp_n 0 inn {1u/3}

* device under test
Xcmp inp inn clk_cmp d vbn vcn vdd_sw 0 curwake_comparator
Xret d clk_cmp q qb vdd_sw 0 curwake_retime
Xls q qb bit vdd_sw vddl 0 curwake_levelshift

* dac switch gates and the next logic input
Cq q 0 30f
Cqb qb 0 30f
Cbit bit 0 20f

.control
set num_threads=1
save v(vdd_sw) v(vddl) v(clk_cmp) v(d)

* first run: the fixed steps, then a coarse ramp of 20 nA per cycle
tran 0.1n 14.94u 0 0.5n

* timing copied from the .param lines
let ts = 390.625e-9
let t0 = 100e-9
let tstep = 205e-9
let vmid = v(vdd_sw)[0]/2
let lmid = v(vddl)[0]/2

* level of d at each rising edge, which is the decision of the edge before, held by the sr latch
meas tran clk_r1 when v(clk_cmp)=$&lmid rise=2
meas tran clk_r2 when v(clk_cmp)=$&lmid rise=3
meas tran clk_r3 when v(clk_cmp)=$&lmid rise=4
meas tran clk_r4 when v(clk_cmp)=$&lmid rise=5
meas tran clk_r5 when v(clk_cmp)=$&lmid rise=6
meas tran clk_r6 when v(clk_cmp)=$&lmid rise=7
meas tran clk_r7 when v(clk_cmp)=$&lmid rise=8
meas tran level_1 find v(d) at=$&clk_r1
meas tran level_2 find v(d) at=$&clk_r2
meas tran level_3 find v(d) at=$&clk_r3
meas tran level_4 find v(d) at=$&clk_r4
meas tran level_5 find v(d) at=$&clk_r5
meas tran level_6 find v(d) at=$&clk_r6
meas tran level_7 find v(d) at=$&clk_r7

* decision delays, each pair only where both of its steps were decided, because a mismatch
* sample's offset can exceed the fixed steps
if (level_1 > vmid) & (level_2 < vmid) & (level_3 > vmid)
  meas tran d_1 when v(d)=$&vmid fall=1 from=$&clk_r1 to=$&clk_r2
  meas tran d_2 when v(d)=$&vmid rise=1 from=$&clk_r2 to=$&clk_r3
  let delay_01_neg_ns = (d_1 - clk_r1)*1e9
  let delay_01_pos_ns = (d_2 - clk_r2)*1e9
  let delay_ns = max(delay_01_neg_ns, delay_01_pos_ns)
  echo "delay_ns = $&delay_ns"
  echo "delay_01_neg_ns = $&delay_01_neg_ns"
  echo "delay_01_pos_ns = $&delay_01_pos_ns"
end
if (level_3 > vmid) & (level_4 < vmid) & (level_5 > vmid)
  meas tran d_3 when v(d)=$&vmid fall=1 from=$&clk_r3 to=$&clk_r4
  meas tran d_4 when v(d)=$&vmid rise=1 from=$&clk_r4 to=$&clk_r5
  let delay_1u_neg_ns = (d_3 - clk_r3)*1e9
  let delay_1u_pos_ns = (d_4 - clk_r4)*1e9
  let delay_1u_ns = max(delay_1u_neg_ns, delay_1u_pos_ns)
  echo "delay_1u_ns = $&delay_1u_ns"
  echo "delay_1u_neg_ns = $&delay_1u_neg_ns"
  echo "delay_1u_pos_ns = $&delay_1u_pos_ns"
end
if (level_5 > vmid) & (level_6 < vmid) & (level_7 > vmid)
  meas tran d_5 when v(d)=$&vmid fall=1 from=$&clk_r5 to=$&clk_r6
  meas tran d_6 when v(d)=$&vmid rise=1 from=$&clk_r6 to=$&clk_r7
  let delay_10n_neg_ns = (d_5 - clk_r5)*1e9
  let delay_10n_pos_ns = (d_6 - clk_r6)*1e9
  let delay_10n_ns = max(delay_10n_neg_ns, delay_10n_pos_ns)
  echo "delay_10n_ns = $&delay_10n_ns"
  echo "delay_10n_neg_ns = $&delay_10n_neg_ns"
  echo "delay_10n_pos_ns = $&delay_10n_pos_ns"
end

* coarse offset from the first rising edge that decides d = 1 on the ramp, which starts at
* -300 nA with d low; an offset outside the ramp leaves the measure failed and the run void
let tramp = t0 + 7*ts + tstep
let tsearch = t0 + 7.9*ts
meas tran flip_coarse when v(d)=$&vmid rise=1 from=$&tsearch
let flip_edge = floor((flip_coarse - t0)/ts)
let offset_coarse_na = -300 + 20*(flip_edge*ts + t0 - tramp)/ts - 10
echo "offset_coarse_na = $&offset_coarse_na"
let center_a = offset_coarse_na*1e-9
set center = "$&center_a"

* second run: steps of 0.1 uA either side of the coarse offset, then a fine ramp of 1 nA per
* cycle over 12 nA either side of it, which again starts with d low
alterparam center = $center
alterparam step1 = -0.1u
alterparam step2 = 0.1u
alterparam step3 = -0.1u
alterparam step4 = 0.1u
alterparam step5 = -0.1u
alterparam step6 = 0.1u
alterparam ramp0 = -12n
alterparam ramp1 = 12n
alterparam rampcycles = 24
reset
save v(vdd_sw) v(vddl) v(clk_cmp) v(d)
tran 0.1n 12.6u 0 0.5n
let ts = 390.625e-9
let t0 = 100e-9
let tramp = t0 + 7*ts + 205e-9
let tsearch = t0 + 7.9*ts
let vmid = v(vdd_sw)[0]/2
meas tran flip_fine when v(d)=$&vmid rise=1 from=$&tsearch
let flip_edge_fine = floor((flip_fine - t0)/ts)
let offset_na = $center*1e9 - 12 + (flip_edge_fine*ts + t0 - tramp)/ts - 0.5
echo "offset_na = $&offset_na"
let center_a = offset_na*1e-9
set center = "$&center_a"

* third run: the same steps, 0.1 uA either side of the fine offset, for the decision delay
* beyond the offset, the retiming, the supply and the kickback
alterparam center = $center
reset
save v(vdd_sw) v(vddl) v(clk_cmp) v(d) v(q) v(qb) v(bit) v(inp) v(inn) i(Vdd) i(Vddl)
tran 0.1n 2.85u 0 0.5n
let ts = 390.625e-9
let t0 = 100e-9
let vmid = v(vdd_sw)[0]/2
let lmid = v(vddl)[0]/2
meas tran edge_1 when v(clk_cmp)=$&lmid rise=2
meas tran edge_2 when v(clk_cmp)=$&lmid rise=3
meas tran edge_3 when v(clk_cmp)=$&lmid rise=4
meas tran edge_4 when v(clk_cmp)=$&lmid rise=5
meas tran edge_5 when v(clk_cmp)=$&lmid rise=6
meas tran edge_6 when v(clk_cmp)=$&lmid rise=7
meas tran edge_7 when v(clk_cmp)=$&lmid rise=8
meas tran beyond_1 when v(d)=$&vmid fall=1 from=$&edge_1 to=$&edge_2
meas tran beyond_2 when v(d)=$&vmid rise=1 from=$&edge_2 to=$&edge_3
meas tran beyond_3 when v(d)=$&vmid fall=1 from=$&edge_3 to=$&edge_4
meas tran beyond_4 when v(d)=$&vmid rise=1 from=$&edge_4 to=$&edge_5
meas tran beyond_5 when v(d)=$&vmid fall=1 from=$&edge_5 to=$&edge_6
meas tran beyond_6 when v(d)=$&vmid rise=1 from=$&edge_6 to=$&edge_7
let delay_offset_neg_ns = max(max(beyond_1 - edge_1, beyond_3 - edge_3), beyond_5 - edge_5)*1e9
let delay_offset_pos_ns = max(max(beyond_2 - edge_2, beyond_4 - edge_4), beyond_6 - edge_6)*1e9
let delay_offset_ns = max(delay_offset_neg_ns, delay_offset_pos_ns)
echo "delay_offset_ns = $&delay_offset_ns"
echo "delay_offset_neg_ns = $&delay_offset_neg_ns"
echo "delay_offset_pos_ns = $&delay_offset_pos_ns"

* retiming at the falling edges after the first two decisions
meas tran clk_f1 when v(clk_cmp)=$&lmid fall=2
meas tran clk_f2 when v(clk_cmp)=$&lmid fall=3
let wf1 = clk_f1 + 50e-9
let wf2 = clk_f2 + 50e-9
meas tran q_1 when v(q)=$&vmid fall=1 from=$&clk_f1 to=$&wf1
meas tran qb_1 when v(qb)=$&vmid rise=1 from=$&clk_f1 to=$&wf1
meas tran q_2 when v(q)=$&vmid rise=1 from=$&clk_f2 to=$&wf2
meas tran qb_2 when v(qb)=$&vmid fall=1 from=$&clk_f2 to=$&wf2
let retime_ns = max(max(q_1, qb_1) - clk_f1, max(q_2, qb_2) - clk_f2)*1e9
let retime_skew_ns = max(abs(q_1 - qb_1), abs(q_2 - qb_2))*1e9
echo "retime_ns = $&retime_ns"
echo "retime_skew_ns = $&retime_skew_ns"

* level shifter
meas tran bit_1 when v(bit)=$&lmid fall=1 from=$&clk_f1 to=$&wf1
meas tran bit_2 when v(bit)=$&lmid rise=1 from=$&clk_f2 to=$&wf2
let levelshift_ns = max(bit_1 - q_1, bit_2 - q_2)*1e9
echo "levelshift_ns = $&levelshift_ns"

* supply over six toggling cycles, from vdd_sw and from vddl
let ta = t0 + ts
let tb = t0 + 7*ts
meas tran ivdd avg i(Vdd) from=$&ta to=$&tb
let supply_ua = -ivdd*1e6
echo "supply_ua = $&supply_ua"
let tqa = t0 + 4*ts + 300e-9
let tqb = t0 + 4*ts + 380e-9
meas tran ivddl_high avg i(Vddl) from=$&tqa to=$&tqb
let tqa = t0 + 5*ts + 300e-9
let tqb = t0 + 5*ts + 380e-9
meas tran ivddl_low avg i(Vddl) from=$&tqa to=$&tqb
let vddl_static_na = -min(ivddl_high, ivddl_low)*1e9
echo "vddl_static_na = $&vddl_static_na"

* kickback at the edge that decides +0.1 uA
let vdiff = v(inp) - v(inn)
let tk = t0 + 2*ts
let tka = tk - 2e-9
let tkb = tk + 40e-9
meas tran vdiff_pre find vdiff at=$&tka
meas tran vdiff_max max vdiff from=$&tk to=$&tkb
meas tran vdiff_min min vdiff from=$&tk to=$&tkb
meas tran vinp_pre find v(inp) at=$&tka
meas tran vinp_max max v(inp) from=$&tk to=$&tkb
meas tran vinp_min min v(inp) from=$&tk to=$&tkb
let kick_diff_mv = max(vdiff_max-vdiff_pre, vdiff_pre-vdiff_min)*1e3
let kick_inp_mv = max(vinp_max-vinp_pre, vinp_pre-vinp_min)*1e3
let vinp_v = vinp_pre
let vdiff_01_mv = vdiff_pre*1e3
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_inp_mv = $&kick_inp_mv"
echo "vinp_v = $&vinp_v"
echo "vdiff_01_mv = $&vdiff_01_mv"
.endc
.end
