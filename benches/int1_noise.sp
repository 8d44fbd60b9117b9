Curwake integrator 1 noise by device, chopper at rest, with DAC1 and every load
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

* differential servos, dc only, as in the model bench
Bd1 d1 0 v = v(z1p) - v(z1n)
Lf1 d1 f1 1g
Cf1 f1 0 1
Bs1 pn pp i = 10m*v(f1)
Bd2 d2 0 v = v(z2p) - v(z2n)
Lf2 d2 f2 1g
Cf2 f2 0 1
Bs2 x1nm x1pm i = 10m*v(f2)

Itest pn pp dc 0 ac 0.5
Xsrc pp pn 0 bench_source
Xcin pp pn 0 curwake_input_cap
Vpp pp inp 0
Vpn pn inn 0

Xint1 inp inn x1p x1n z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1
Vmp x1p x1pm 0
Vmn x1n x1nm 0
Xint2 x1pm x1nm o2p o2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1pm x1nm vbn vcn 0 curwake_dac_cell
Vop x2p o2p 0
Von x2n o2n 0
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell
Hop n1p 0 Vmp 1
Hon n1n 0 Vmn 1

* probes at the injection points: the noise of 1 TOhm reads each point's transfer to the output
* q is high, so DAC1 delivers its whole current and noise to inp
Rprobe_inp inp 0 1t
Rprobe_inn inn 0 1t
Rprobe_xp xint1.xp vdda 1t
Rprobe_xn xint1.xn vdda 1t
Rprobe_sxp xint1.sxp 0 1t
Rprobe_sxn xint1.sxn 0 1t
Rprobe_xsp xint1.xp xint1.sxp 1t
Rprobe_xsn xint1.xn xint1.sxn 1t
Rprobe_mp xint1.mp vdda 1t
Rprobe_mn xint1.mn vdda 1t
Rprobe_ymp xint1.yp xint1.mp 1t
Rprobe_ymn xint1.yn xint1.mn 1t
Rprobe_ysp xint1.yp xint1.scp 1t
Rprobe_ysn xint1.yn xint1.scn 1t
Rprobe_scp xint1.scp 0 1t
Rprobe_scn xint1.scn 0 1t
Rprobe_sdp xint1.scp xint1.dcp 1t
Rprobe_sdn xint1.scn xint1.dcn 1t
Rprobe_dcp xint1.dcp 0 1t
Rprobe_dcn xint1.dcn 0 1t
Rprobe_outp x1p xint1.ts 1t
Rprobe_outn x1n xint1.ts 1t
Rprobe_ts xint1.ts 0 1t

.control
set num_threads=1
set filetype=ascii
noise v(n1p, n1n) Itest dec 10 10 1meg 1
setplot noise1
write int1_noise.raw
.endc
.end
