Curwake overload bench, 1.5 FS for 200 cycles after valid, then +0.5 FS
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* i(inp) - i(inn) = 2 x the floating source, so 0.25 iref is 0.5 FS and 0.75 iref is 1.5 FS
* the overload runs from 20 us to 20 us + 200 cycles (98.125 us), edges of 100 ns
Vlevel level 0 pwl(0 0.25 20u 0.25 20.1u 0.75 98.125u 0.75 98.225u 0.25)
Bsig inn inp i = i(Vimeter)*v(level)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl})

.control
set num_threads=1
option klu
save v(clk) v(bit) v(valid)
tran 20n 230u
wrdata stream.txt v(clk) v(bit) v(valid)
.endc
.end
