Curwake common-mode loops of both integrators, opened at the sense gates for AC
.include benches/lib/reference.spice
.include benches/lib/source.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Xref iref vdda 0 bench_iref
Xbias iref 0 vddl vdda 0 vbn vcn vbp vcp curwake_bias
Vq q 0 {vdd}
Vqb qb 0 0
Vchop chop 0 0
Vrst rst 0 0

* loop opening: the sense gates follow their nodes at DC through 1 GH and take the
* test signal through 1 F, so the loop is closed for the operating point and open for AC
Vtest test 0 dc 0 ac 1
L1p y1p s1p 1g
L1n y1n s1n 1g
C1p test s1p 1
C1n test s1n 1
L2p z2p s2p 1g
L2n z2n s2n 1g
C2p test s2p 1
C2n test s2n 1

* integrator 1 with its source, dac1 and integrator 2 as loads
Xsrc inp inn 0 bench_source
Xint1 inp inn x1p x1n y1p y1n s1p s1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Xint2 x1p x1n x2p x2n z2p z2n s2p s2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1p x1n vbn vcn 0 curwake_dac_cell

* the comparator and dac0 load integrator 2, clock parked low
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
save v(y1p) v(y1n) v(z2p) v(z2n)
op
ac dec 20 10 1g
let t1 = -(v(y1p) + v(y1n))/2
let t2 = -(v(z2p) + v(z2n))/2
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/PI*cph(t1)
let t2ph = 180/PI*cph(t2)
meas ac f1 when t1db=0 fall=1
meas ac f2 when t2db=0 fall=1
meas ac p1 find t1ph at=f1
meas ac p2 find t2ph at=f2
meas ac g1 find t1db at=10
meas ac g2 find t2db at=10
let pm1 = 180 + p1
let pm2 = 180 + p2
echo "int1_cm_pm_deg = $&pm1"
echo "int2_cm_pm_deg = $&pm2"
let f1m = f1/1e6
let f2m = f2/1e6
echo "int1_cm_unity_mhz = $&f1m"
echo "int2_cm_unity_mhz = $&f2m"
echo "int1_cm_loop_db = $&g1"
echo "int2_cm_loop_db = $&g2"
.endc
.end
