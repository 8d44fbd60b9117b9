Curwake short sine bench, -3 dBFS at bin 3 of 2048, noiseless transient
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* half the record of the sine bench, for runs that compare the harmonics of one
* change at a time; bin 3 of 2048 cycles is 3.75 kHz, and its third harmonic is bin 9 of 16
Vwave wave 0 sin(0 1 3750)
Bsig inn inp i = 0.35355*i(Vimeter)*v(wave)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl})

.control
set num_threads=1
option klu
option reltol=2e-3
save v(clk) v(bit) v(valid)
tran 20n 820u
wrdata stream.txt v(clk) v(bit) v(valid)
.endc
.end
