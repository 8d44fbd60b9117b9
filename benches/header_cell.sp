Curwake header alone, vdd_sw rise after pd falls, with the macro as a lumped load
.param tfall=2u

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* pd from the sequencer's vddl buffer, high long enough for vdd_sw to be discharged
Vpd pd_src 0 PWL(0 {vddl} {tfall} {vddl} {tfall+1n} 0)
Rpd pd_src pd 500

* device under test
Xhead pd vdda vddl vdd_sw 0 curwake_header

* the macro on vdd_sw: the top-level wire and the blocks' own supply capacitance, both input
* pins' 2 pF sources held at vdd_sw through the input chopper and the well hold switches, and
* the active current, about 16 uA at 1 V
Cmacro vdd_sw 0 1.2p
Rpinp vdd_sw pinp 5k
Cpinp pinp 0 2p
Rpinn vdd_sw pinn 5k
Cpinn pinn 0 2p
Rload vdd_sw 0 62k

.control
set num_threads=1
save v(pd) v(vdda) v(vdd_sw) v(pinp) v(xhead.hg)
tran 1n 8u 0 2n

let lmid = v(pd)[0]/2
meas tran t_pd when v(pd)=$&lmid fall=1
meas tran vdda_pd find v(vdda) at=t_pd
meas tran vsw_pd find v(vdd_sw) at=t_pd
let vsw_low = 0.1*vdda_pd
let vsw_high = 0.9*vdda_pd
meas tran t_sw_low when v(vdd_sw)=vsw_low rise=1 td=t_pd
meas tran t_sw_high when v(vdd_sw)=vsw_high rise=1 td=t_pd
let rise_ns = (t_sw_high - t_sw_low)*1e9
let on_ns = (t_sw_high - t_pd)*1e9
let vsw_pd_mv = 1000*vsw_pd
echo "rise_ns = $&rise_ns"
echo "on_ns = $&on_ns"
echo "vdd_sw_at_pd_mv = $&vsw_pd_mv"

* the pins' lag behind vdd_sw over the rise, which forward-biases the input wells in the macro
let lag = v(vdd_sw) - v(pinp)
meas tran lag_peak max lag from=t_pd
let pin_lag_mv = 1000*lag_peak
echo "pin_lag_mv = $&pin_lag_mv"

* drop across the header at the active current, once settled
let drop = v(vdda) - v(vdd_sw)
meas tran drop_end avg drop from=7u to=8u
let drop_mv = 1000*drop_end
echo "drop_mv = $&drop_mv"
.endc
.end
