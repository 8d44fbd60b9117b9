Curwake bias generator alone, its copies against the delivered reference after power-down
.param ts=390.625n tpd=2u

.subckt refsource out vdda
* kit pfet_01v8 cascode source, set to 1 uA by a matched replica with an ideal current
XQ1 q1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XQ2 g1 g2 q1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
IQ g1 0 1u
VSH g1 g2 0.25
XR1 r1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR2 out g2 r1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* supplies: pd falls at tpd, and vdd_sw rises over 0.6 us behind the header
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vsw vdd_sw 0 pwl(0 0 {tpd} 0 {tpd+0.6u} {vdd})
Vpd pd 0 pwl(0 {vddl} {tpd} {vddl} {tpd+1n} 0)

XREF irefsrc vdda refsource
Vimeter irefsrc iref 0
Xdut iref pd vddl vdd_sw 0 vbn vcn vbp vcp curwake_bias

* gate loads of the blocks on each line: about fifteen 5 um by 16 um units on vbn, and the
* cascodes of integrator 1 and the dacs on vcn
Clbn vbn 0 4p
Clcn vcn 0 0.5p

* replicas on the lines, drains held where the blocks hold their own
XRn rn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrn rn 0 0.18
XRcu rcu vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRcc rcd vcn rcu 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vrc rcd 0 0.35
XRp rp vcp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
Erp rpd 0 vcp 0 1
Vrp rp rpd 0

.control
set num_threads=1
* trapezoidal integration rings on the pin current after pd edges, so gear is used
option method=gear
save i(Vimeter) i(Vrn) i(Vrc) i(Vrp)
tran 10n 42u 0 20n

* at the release, 24 clock periods after pd falls, and once settled
let sink_n = -i(Vrn)
let sink_c = -i(Vrc)
let t_rel = 2u + 24*390.625n
let t_rel_end = t_rel + 390.625n
meas tran iref_rel avg i(Vimeter) from=t_rel to=t_rel_end
meas tran unit_rel avg sink_n from=t_rel to=t_rel_end
meas tran casc_rel avg sink_c from=t_rel to=t_rel_end
meas tran vcp_rel avg i(Vrp) from=t_rel to=t_rel_end
meas tran iref_end avg i(Vimeter) from=41u to=41.5u
meas tran unit_end avg sink_n from=41u to=41.5u
meas tran casc_end avg sink_c from=41u to=41.5u

* a reference that never reached the pin counts as a dead bias
let target = iref_rel / 3
if iref_rel < 0.5e-6
  let target = 1
end
let e1 = abs(unit_rel / target - 1) * 100
let e2 = abs(casc_rel / target - 1) * 100
let worst = (e1 + e2 + abs(e1 - e2)) / 2

* vcp only gates the start-up follower, so it is judged alive rather than exact
if vcp_rel < target / 2
  let worst = 100
end
echo "copy_error_pct = $&worst"
echo "unit_error_release_pct = $&e1"
echo "cascode_error_release_pct = $&e2"

let settled = iref_end / 3
let e3 = abs(unit_end / settled - 1) * 100
let e4 = abs(casc_end / settled - 1) * 100
echo "unit_error_settled_pct = $&e3"
echo "cascode_error_settled_pct = $&e4"
.endc
.end
