Curwake sine bench, -3 dBFS at bin 7 of 4096, noiseless transient
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* -3 dBFS is 0.707 of full scale, so 0.354 iref on the floating source; level is half
* the amplitude in FS, for records at other amplitudes
* bin 7 of 4096 cycles at 2.56 MHz is 4.375 kHz, and its harmonics stay in band
.param level = 0.35355
Vwave wave 0 sin(0 1 4375)
Bsig inn inp i = level*i(Vimeter)*v(wave)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl})

.control
set num_threads=1
option klu
* reltol 2e-3 brings the record with every block extracted from about 64 to about 49 CPU minutes
* a charge tolerance of 1e-13 C with a 100 ns step limit takes about a fifth more off at tt
* (64.53 dB before, 65.61 dB with it); at ss_cold and ff_hot such a tolerance made d_cosim
* report time reversals in the other loop benches, which void a run (design note "Solver tolerances")
option reltol=2e-3 chgtol=1e-13
save v(clk) v(bit) v(valid)
tran 20n 1620u 0 100n
wrdata stream.txt v(clk) v(bit) v(valid)
.endc
.end
