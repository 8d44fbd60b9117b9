Curwake dc bench, +0.5 FS then -0.5 FS, 256 cycles after valid each
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* i(inp) - i(inn) = 2 x the floating source, so +-0.25 iref is +-0.5 FS
* valid rises 30.5 cycles after en at power-up without waiting for a change of bit, about
* 12 us in, so each burst of 115 us leaves about 7 cycles after its 256 valid ones
Vsign sign 0 pwl(0 1 119.5u 1 119.6u -1)
Bsig inn inp i = 0.25*i(Vimeter)*v(sign)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl} 117u {vddl} 117.001u 0 122u 0 122.001u {vddl})

.control
set num_threads=1
option klu
* reltol 2e-3 brings the 23 runs of this bench from about 182 to about 145 CPU minutes
option reltol=2e-3
save v(clk) v(bit) v(valid) v(vdda) i(Vdda) v(inp) v(inn) v(xdut.z1p) v(xdut.z1n)
tran 20n 237u
wrdata stream.txt v(clk) v(bit) v(valid)
wrdata charge.txt v(inp) v(inn) v(xdut.z1p) v(xdut.z1n)
let pdda = -i(Vdda)*v(vdda)
meas tran pavg avg pdda from=20u to=110u
let power = pavg*1e6
echo "power_uw = $&power"
.endc
.end
