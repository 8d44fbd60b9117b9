Curwake integrator 1 alone, input well forward bias and supply current with the chopper and DAC1 running
.include benches/lib/source.spice

.param tclk = {1/2.56meg}
.param trel = 2u

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* bias stand-ins, so that the block is judged alone
Ibn vdda vbn 0.33333u
XMbd vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vcn vcn 0 0.65

* no signal: the source impedance alone, dac1 pattern 1 1 0 0 and the chopper at every update
Xsrc inp inn 0 bench_source
Vchop chop 0 pulse(0 {vddl} {tclk} 1n 1n {tclk - 1n} {2*tclk})
Vq qs 0 pulse(0 {vdd} {tclk} 1n 1n {2*tclk - 1n} {4*tclk})
Vqb qbs 0 pulse({vdd} 0 {tclk} 1n 1n {2*tclk - 1n} {4*tclk})
Rq qs q 5k
Rqb qbs qb 5k
Vrst rst 0 pwl(0 {vddl} {trel} {vddl} {trel + 1n} 0)

* integrator 2's wells stand in as a fixed level 0.3 V under the supply
Vsupply vdda vdut 0
Vload load 0 {vdd - 0.3}
Xdut inp inn load load z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdut 0 curwake_integrator1

.control
set num_threads=1
save v(vdda) v(xdut.xp) v(xdut.xn) i(Vsupply)
tran 5n 22u
let bias_p = v(vdda) - v(xdut.xp)
let bias_n = v(vdda) - v(xdut.xn)
meas tran peak_p max bias_p from=4u to=22u
meas tran peak_n max bias_n from=4u to=22u
meas tran mean_p avg bias_p from=4u to=22u
meas tran mean_n avg bias_n from=4u to=22u
meas tran supply avg i(Vsupply) from=4u to=22u
let peak = 1000*max(peak_p, peak_n)
let mean = 500*(mean_p + mean_n)
let current = 1e6*supply
echo "well_forward_peak_mv = $&peak"
echo "well_forward_mean_mv = $&mean"
echo "supply_ua = $&current"
.endc
.end
