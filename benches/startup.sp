bias start-up with a slow supply ramp and enable held high
* vdd_sw follows VDDA directly here, and pd stays low the whole time

.include benches/lib/reference.spice

* supplies
VDDA vdda 0 pwl(0 0 1u 0 21u {vdd})
VSW vdd_sw_src 0 pwl(0 0 1u 0 21u {vdd})
VMSW vdd_sw_src vdd_sw 0
VDDL vddl 0 {vddl}
VPD pd 0 0

* reference into the pin
XREF irefsrc vdda 0 bench_iref
VMREF irefsrc iref 0

XBIAS iref pd vddl vdd_sw 0 vbn vcn vbp vcp curwake_bias

* rest of the macro on the bias lines, about 20 unit gates on vbn
CLBN vbn 0 4p
CLCN vcn 0 0.5p
CLBP vbp vdd_sw 2p
CLCP vcp vdd_sw 0.5p

* replicas
* the bare unit's drain sits where the cascodes hold the reference units
XRU1 dn1 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
VRN1 dn1 0 0.18
XRU2 xn2 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRC2 dn2 vcn xn2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
VRN2 dn2 0 0.35
XRU3 xp3 vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRC3 dp3 vcp xp3 vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
VRP3 vdd_sw dp3 0.35

.control
set num_threads=1
* trapezoidal integration rings on the pin current after pd edges, so gear is used
option method=gear
save i(vmref) i(vmsw) i(vrn1) i(vrn2) i(vrp3) v(iref) v(vbn) v(vcn) v(vbp) v(vcp) v(vdd_sw)
tran 20n 62u 0 50n

let iref_a = i(vmref)
let unit_n = -i(vrn1)
let casc_n = -i(vrn2)
let casc_p = -i(vrp3)
meas tran iref_end find iref_a at=60u
meas tran unit_n_end find unit_n at=60u
meas tran casc_n_end find casc_n at=60u
meas tran casc_p_end find casc_p at=60u
meas tran supply_end find i(vmsw) at=60u
meas tran pin_v find v(iref) at=60u
meas tran vcn_v find v(vcn) at=60u
meas tran vcp_v find v(vcp) at=60u
meas tran vbn_v find v(vbn) at=60u
meas tran vbp_v find v(vbp) at=60u

* a reference that never reached the pin counts as a dead bias
let target = iref_end / 3
if iref_end < 0.5e-6
  let target = 1
end
let e1 = abs(unit_n_end / target - 1) * 100
let e2 = abs(casc_n_end / target - 1) * 100
let e3 = abs(casc_p_end / target - 1) * 100
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let worst = (e12 + e3 + abs(e12 - e3)) / 2
echo "bias_error_pct = $&worst"
echo "unit_n_error_pct = $&e1"
echo "cascode_n_error_pct = $&e2"
echo "cascode_p_error_pct = $&e3"

* settling from the start of the ramp, at the last 2% excursion of any replica
let d1 = abs(unit_n / unit_n_end - 1)
let d2 = abs(casc_n / casc_n_end - 1)
let d3 = abs(casc_p / casc_p_end - 1)
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let dev = (d12 + d3 + abs(d12 - d3)) / 2
meas tran settle_at when dev=0.02 fall=last
let settle_us = (settle_at - 1u) * 1e6
echo "settle_us = $&settle_us"

let iref_ua = iref_end * 1e6
let supply_ua = supply_end * 1e6
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
echo "pin_v = $&pin_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
.endc
.end
