Curwake integrator 2, unity current-gain frequency and g2 with every load attached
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

* differential servos, dc only, as in the stability bench
Bd1 d1 0 v = v(z1p) - v(z1n)
Lf1 d1 f1 1g
Cf1 f1 0 1
Bs1 inn inp i = 10m*v(f1)
Bd2 d2 0 v = v(z2p) - v(z2n)
Lf2 d2 f2 1g
Cf2 f2 0 1
Bs2 x1n x1p i = 10m*v(f2)

* test current: 1 A ac of i(x1p) - i(x1n) into integrator 2's wells
Itest x1n x1p dc 0 ac 0.5

Xsrc inp inn 0 bench_source
Xint1 inp inn x1p x1n z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Xint2 x1p x1n o2p o2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1p x1n vbn vcn 0 curwake_dac_cell

* output current into the comparator and dac0, comparator clock parked low
Vop x2p o2p 0
Von x2n o2n 0
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
save v(z2p) v(z2n) i(Vop) i(Von)
op
let split_mv = (v(z2p) - v(z2n))*1e3
echo "int2_plate_split_mv = $&split_mv"

ac dec 50 1k 100meg
let gain = i(Vop) - i(Von)
let gain_db = db(gain)
let gain_deg = 180/PI*cph(gain)
meas ac unity when gain_db=0 fall=1
meas ac unity_deg find gain_deg at=unity
meas ac low_db find gain_db at=1k

* a unit of x1 is dac2/k2 of current and a unit of y is dac0/k0, both dacs one unit,
* so dx2/dt = g2 (x1 - k2 v) with time in Ts gives g2 = 2 pi f_u Ts k0/k2
let ts = 1/2.56e6
let g2 = 2*PI*unity*ts*0.3619/0.7810
let unity_khz = unity/1e3
echo "int2_unity_khz = $&unity_khz"
echo "int2_unity_deg = $&unity_deg"
echo "int2_dc_gain_db = $&low_db"
echo "g2 = $&g2"
.endc
.end
