Curwake model blocks, DAC currents, integrator 1 response, input admittance and noise
.include benches/lib/reference.spice
.include benches/lib/source.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Xref irefo vdda 0 bench_iref
Vimeter irefo iref 0
Xbias iref 0 vddl vdda 0 vbn vcn vbp vcp curwake_bias
Vq q 0 {vdd}
Vqb qb 0 0
Vchop chop 0 0
Vrst rst 0 0

* differential servos, dc only, as in the g2 bench
Bd1 d1 0 v = v(z1p) - v(z1n)
Lf1 d1 f1 1g
Cf1 f1 0 1
Bs1 pn pp i = 10m*v(f1)
Bd2 d2 0 v = v(z2p) - v(z2n)
Lf2 d2 f2 1g
Cf2 f2 0 1
Bs2 x1nm x1pm i = 10m*v(f2)

* test current: 1 A ac of i(inp) - i(inn), outside the ammeters into the pins
Itest pn pp dc 0 ac 0.5
Xsrc pp pn 0 bench_source
* the macro's input capacitor sits ahead of the wells' ammeters, so it counts with the source
Xcin pp pn 0 curwake_input_cap
Vpp pp inp 0
Vpn pn inn 0

Xint1 inp inn x1p x1n z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Vmp x1p x1pm 0
Vmn x1n x1nm 0
Xint2 x1pm x1nm o2p o2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb d2p d2n vbn vcn 0 curwake_dac_cell
Vd2p x1pm d2p 0
Vd2n x1nm d2n 0

* comparator and dac0, comparator clock parked low
Vop x2p o2p 0
Von x2n o2n 0
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb d0p d0n vbn vcn 0 curwake_dac_cell
Vd0p x2p d0p 0
Vd0n x2n d0n 0
Xret d clk qr qbr vdda 0 curwake_retime
Xls qr qbr bit vdda vddl 0 curwake_levelshift

* integrator 1's output current as a voltage, for .noise
Hop n1p 0 Vmp 1
Hon n1n 0 Vmn 1

* a lone dac cell on a well level, for the flicker of a dac unit
Vwell well 0 {vdd - 0.22}
Xdacn q qb dnp dnn vbn vcn 0 curwake_dac_cell
Vdnp well dnp 0
Vdnn well dnn 0
Hdp ndp 0 Vdnp 1
Hdn ndn 0 Vdnn 1

.control
set num_threads=1
save all

* output noise of integrator 1's current, and of one dac unit
noise v(n1p, n1n) Itest dec 10 10 1meg
setplot noise1
wrdata model_noise.txt onoise_spectrum
noise v(ndp, ndn) Itest dec 10 10 1meg
setplot noise3
wrdata model_dac_noise.txt onoise_spectrum

* dac currents with q high, then low; the servo current moves by twice dac1
op
let reference_na = i(Vimeter)*1e9
let dac2_na = (i(Vd2p) - i(Vd2n))*1e9
let dac0_na = (i(Vd0p) - i(Vd0n))*1e9
let servo_high_na = 10m*v(f1)*1e9
let supply = v(vdda)
echo "reference_na = $&reference_na"
echo "dac2_na = $&dac2_na"
echo "dac0_na = $&dac0_na"
echo "servo_high_na = $&servo_high_na"
alter Vq dc = 0
alter Vqb dc = $&supply
op
let supply = v(vdda)
let servo_low_na = 10m*v(f1)*1e9
let dac2_low_na = (i(Vd2p) - i(Vd2n))*1e9
let dac0_low_na = (i(Vd0p) - i(Vd0n))*1e9
echo "servo_low_na = $&servo_low_na"
echo "dac2_low_na = $&dac2_low_na"
echo "dac0_low_na = $&dac0_low_na"
alter Vq dc = $&supply
alter Vqb dc = 0

* response and admittances, written out for the script
ac dec 20 100 100meg
let gr = real(i(Vmp) - i(Vmn))
let gi = imag(i(Vmp) - i(Vmn))
let vr = real(v(pp) - v(pn))
let vi = imag(v(pp) - v(pn))
let ir = real(i(Vpp) - i(Vpn))
let ii = imag(i(Vpp) - i(Vpn))
wrdata model_ac.txt gr gi vr vi ir ii
.endc
.end
