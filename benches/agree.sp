Curwake agree bench, the loop at +0.5 FS for 256 cycles after valid
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* i(inp) - i(inn) = 2 x the floating source, so 0.25 iref is +0.5 FS
Bsig inn inp i = 0.25*i(Vimeter)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl})

* 160 us leaves room for an overload trip and its recovery before the 256 cycles
.control
set num_threads=1
option klu
* the tolerance of the dc bench, whose first burst is this record (design note "Run time")
option reltol=2e-3
save v(clk) v(bit) v(valid)
tran 20n 160u
wrdata stream.txt v(clk) v(bit) v(valid)
.endc
.end
