Curwake integrator 1, signed DC current gain in operation with every node load
.include benches/lib/reference.spice
.include benches/lib/source.spice

.param tclk = {1/2.56meg}
.param trel = 2u
.param tflip = {trel + 128*tclk}
.param iin = 50n

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Xref iref vdda 0 bench_iref
Xbias iref 0 vddl vdda 0 vbn vcn vbp vcp curwake_bias

* input: source impedance, a floating test current and a slow servo from the output
* i(inp) - i(inn) = 2 iin, stepped from plus to minus. the servo takes back the
* filtered output current, so both levels settle and the net input is the output over the gain
Xsrc inp inn 0 bench_source
Xcin inp inn 0 curwake_input_cap
Vu u 0 pwl(0 {2*iin} {tflip} {2*iin} {tflip + 1n} {-2*iin})
Bsense sense 0 v = 1e6*(i(Vmp) - i(Vmn))
Rfilter sense servo 2meg
Cfilter servo 0 1p
Bin inn inp i = v(u)/2 - 0.5e-6*v(servo)

* chopper at every dac update, dac1 pattern 1 1 0 0, both from a falling clock edge at 1 ns
Vchop chop 0 pulse(0 {vddl} {tclk} 1n 1n {tclk - 1n} {2*tclk})
Vq qs 0 pulse(0 {vdd} {tclk} 1n 1n {2*tclk - 1n} {4*tclk})
Vqb qbs 0 pulse({vdd} 0 {tclk} 1n 1n {2*tclk - 1n} {4*tclk})
Rq qs q 5k
Rqb qbs qb 5k
Vrst rst 0 pwl(0 {vddl} {trel} {vddl} {trel + 1n} 0)

Xdut inp inn x1p x1n z1p z1n z1p z1n q qb chop rst vbn vcn vddl vdda 0 curwake_integrator1

* integrator 2, dac2, comparator and dac0 as the real load, comparator clock parked low
Vmp x1p x1pm 0
Vmn x1n x1nm 0
Xint2 x1pm x1nm x2p x2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1pm x1nm vbn vcn 0 curwake_dac_cell
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
* the sparse solver gives the same figures about 12% sooner
option klu
save i(Vmp) i(Vmn) v(u) v(servo) v(z1p) v(z1n)
tran 5n 102.1u
let iout = i(Vmp) - i(Vmn)
let inet = v(u) - 1e-6*v(servo)
wrdata integrator.txt iout inet
meas tran zd_max max v(z1p)
.endc
.end
