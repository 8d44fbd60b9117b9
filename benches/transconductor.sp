Curwake integrator 1 output transconductor, DC curve against the capacitor's voltage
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

* the capacitor's voltage forced across the plates, the common mode left to integrator 1's
* own loop; a servo on the pins would fall onto a latched state beyond the plates' headroom
Vzd z1p z1n 0

* integrator 2 held at balance by a dc servo, as in the model bench
Bd2 d2 0 v = v(z2p) - v(z2n)
Lf2 d2 f2 1g
Cf2 f2 0 1
Bs2 x1nm x1pm i = 10m*v(f2)

Xsrc inp inn 0 bench_source
Xcin inp inn 0 curwake_input_cap
Xint1 inp inn x1p x1n z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Vmp x1p x1pm 0
Vmn x1n x1nm 0
Xint2 x1pm x1nm o2p o2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1pm x1nm vbn vcn 0 curwake_dac_cell

* comparator and dac0, comparator clock parked low
Vop x2p o2p 0
Von x2n o2n 0
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
save v(z1p) v(z1n) i(Vmp) i(Vmn)

* the current that the transconductor sinks from integrator 2's wells
dc Vzd -0.24 0.24 0.008
let zd_v = v(z1p) - v(z1n)
let out_na = (i(Vmp) - i(Vmn))*1e9
wrdata model_transconductor.txt zd_v out_na
.endc
.end
