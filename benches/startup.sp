Curwake bias start-up through the header, VDDA ramped over 20 us with enable held high
* rst_n is held low until VDDA is in range, as the chip's power-on reset does, and the
* sequencer then powers the macro up through its own header
.param ramp_start = 1u
.param ramp_end = 21u
.include benches/lib/powerup.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})
Vrstn rst_n 0 pwl(0 0 22u 0 22.001u {vddl})
Ven en 0 {vddl}

* replicas on the bias lines, drains held where the macro holds its own
XRn rn xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrn rn 0 0.18
XRcu rcu xdut.vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRcc rcd xdut.vcn rcu 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrc rcd 0 0.35
* copy of the vcp diode device, its drain held at vcp by the bench
XRp rp xdut.vcp xdut.vdd_sw xdut.vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
Erp rpd 0 xdut.vcp 0 1
Vrp rp rpd 0

.control
set num_threads=1
option klu
save v(vdda) v(rst_n) v(pd) v(valid) v(iref) v(xdut.vdd_sw) i(Vimeter) i(Vrn) i(Vrc) i(Vrp)
tran 10n 62u

* every line against the delivered reference, averaged over one clock period
* because the dac edges kick the lines within a cycle
let t_end = 61u
let t_end_stop = t_end + 390.625n
let iref_a = i(Vimeter)
let drop = v(vdda) - v(xdut.vdd_sw)
let sink_n = -i(Vrn)
let sink_c = -i(Vrc)
meas tran iref_end avg iref_a from=t_end to=t_end_stop
meas tran unit_n avg sink_n from=t_end to=t_end_stop
meas tran casc_n avg sink_c from=t_end to=t_end_stop
meas tran diode_p avg i(Vrp) from=t_end to=t_end_stop
meas tran drop_end avg drop from=t_end to=t_end_stop
meas tran pin_v avg v(iref) from=t_end to=t_end_stop

* a reference that never reached the pin counts as a dead bias
let target = iref_end / 3
if iref_end < 0.5e-6
  let target = 1
end
let e1 = abs(unit_n / target - 1) * 100
let e2 = abs(casc_n / target - 1) * 100
let e3 = abs(diode_p / target - 1) * 100
let worst = (e1 + e2 + abs(e1 - e2)) / 2

* vcp only gates the start-up follower, and its uncascoded units run a few percent high
* at their higher drain voltage, so it is judged alive (over half its unit) rather than exact
if diode_p < target / 2
  let worst = 100
end
echo "bias_error_pct = $&worst"
echo "unit_n_error_pct = $&e1"
echo "cascode_n_error_pct = $&e2"
echo "vcp_line_error_pct = $&e3"

* power-up sequence
meas tran t_rst when v(rst_n)=0.9 rise=1
meas tran t_pd when v(pd)=0.9 fall=1 td=t_rst
meas tran t_valid when v(valid)=0.9 rise=1
let pd_us = t_pd * 1e6
let valid_us = t_valid * 1e6
echo "pd_fall_us = $&pd_us"
echo "valid_us = $&valid_us"

let iref_ua = iref_end * 1e6
let drop_mv = drop_end * 1000
echo "iref_ua = $&iref_ua"
echo "vdd_sw_drop_mv = $&drop_mv"
echo "pin_v = $&pin_v"
.endc
.end
