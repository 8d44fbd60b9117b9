Curwake wake-up from enable after a long power-down, zero input
* VDDA starts at 0 and comes up while rst_n holds the macro in power-down, so the
* header, the bias lines and the input pins all start discharged
.param ramp_start = 0.5u
.param ramp_end = 2.5u
.include benches/lib/powerup.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})
Vrstn rst_n 0 pwl(0 0 3u 0 3.001u {vddl})
Ven en 0 pwl(0 0 4u 0 4.001u {vddl})

* bench replicas on the bias lines, drains held where the macro holds its own
XRn rn xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrn rn 0 0.18
XRcu rcu xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRcc rcd xdut.vcn rcu 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrc rcd 0 0.4
XRg rg xdut.xint1.vg xdut.vdd_sw xdut.vdd_sw sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrg rg 0 0.3

.control
set num_threads=1
option klu
save v(clk) v(en) v(pd) v(valid) v(vdda) v(xdut.vdd_sw) v(xdut.xint1.xp) v(xdut.xint1.xn) v(xdut.x1p) v(xdut.x1n) i(Vrn) i(Vrc) i(Vrg)
tran 10n 60u
wrdata wake.txt v(en) v(pd) v(valid) v(vdda) v(xdut.vdd_sw) v(xdut.x1p) v(xdut.x1n)
meas tran t_en when v(en)=0.9 rise=1
meas tran t_valid when v(valid)=0.9 rise=1
let cycles = (t_valid - t_en)*2.56e6
echo "valid_cycles = $&cycles"

* bias lines at valid against 40 us later, each averaged over one clock period
* because the dac edges kick the lines within a cycle
let t_valid_end = t_valid + 390.625n
let t_late = t_valid + 40u
let t_late_end = t_late + 390.625n
meas tran n_valid avg i(Vrn) from=t_valid to=t_valid_end
meas tran n_late avg i(Vrn) from=t_late to=t_late_end
meas tran c_valid avg i(Vrc) from=t_valid to=t_valid_end
meas tran c_late avg i(Vrc) from=t_late to=t_late_end
meas tran g_valid avg i(Vrg) from=t_valid to=t_valid_end
meas tran g_late avg i(Vrg) from=t_late to=t_late_end
let en_ = 100*abs(n_valid/n_late - 1)
let ec_ = 100*abs(c_valid/c_late - 1)
let eg_ = 100*abs(g_valid/g_late - 1)
let e1 = (en_ + ec_ + abs(en_ - ec_))/2
let worst = (e1 + eg_ + abs(e1 - eg_))/2
echo "bias_error_pct = $&worst"

* supply path at power-up and in operation
meas tran t_pd when v(pd)=0.9 fall=1 td=3u
meas tran vsw_pd find v(xdut.vdd_sw) at=t_pd
meas tran vdda_pd find v(vdda) at=t_pd
let vsw_low = 0.1*vdda_pd
let vsw_high = 0.9*vdda_pd
meas tran t_sw_low when v(xdut.vdd_sw)=vsw_low rise=1 td=t_pd
meas tran t_sw_high when v(xdut.vdd_sw)=vsw_high rise=1 td=t_pd
let rise_ns = (t_sw_high - t_sw_low)*1e9
let vsw_pd_mv = 1000*vsw_pd
let drop = v(vdda) - v(xdut.vdd_sw)
meas tran drop_late avg drop from=t_late to=t_late_end
let drop_mv = 1000*drop_late
echo "vdd_sw_at_pd_mv = $&vsw_pd_mv"
echo "vdd_sw_rise_ns = $&rise_ns"
echo "header_drop_mv = $&drop_mv"

* source-to-well forward bias of the bulk-driven mirrors, peak over the run
let f1 = v(xdut.vdd_sw) - v(xdut.xint1.xp)
let f2 = v(xdut.vdd_sw) - v(xdut.xint1.xn)
let f3 = v(xdut.vdd_sw) - v(xdut.x1p)
let f4 = v(xdut.vdd_sw) - v(xdut.x1n)
meas tran p1 max f1
meas tran p2 max f2
meas tran p3 max f3
meas tran p4 max f4
let q1 = (p1 + p2 + abs(p1 - p2))/2
let q2 = (p3 + p4 + abs(p3 - p4))/2
let peak = 1000*(q1 + q2 + abs(q1 - q2))/2
echo "well_forward_mv = $&peak"

* the same over the power-up, from pd falling to 5 us later (release is at 24 cycles)
let t_pd_end = t_pd + 5u
meas tran u1 max f1 from=t_pd to=t_pd_end
meas tran u2 max f2 from=t_pd to=t_pd_end
meas tran u3 max f3 from=t_pd to=t_pd_end
meas tran u4 max f4 from=t_pd to=t_pd_end
let w1 = (u1 + u2 + abs(u1 - u2))/2
let w2 = (u3 + u4 + abs(u3 - u4))/2
let pd_peak = 1000*(w1 + w2 + abs(w1 - w2))/2
echo "well_forward_pd_mv = $&pd_peak"

* the same from valid on, without the release transient
meas tran r1 max f1 from=t_valid
meas tran r2 max f2 from=t_valid
meas tran r3 max f3 from=t_valid
meas tran r4 max f4 from=t_valid
let s1 = (r1 + r2 + abs(r1 - r2))/2
let s2 = (r3 + r4 + abs(r3 - r4))/2
let run_peak = 1000*(s1 + s2 + abs(s1 - s2))/2
echo "well_forward_run_mv = $&run_peak"
.endc
.end
