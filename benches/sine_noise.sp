Curwake sine bench, -3 dBFS at bin 7 of 4096, with seeded noise sources of integrator 1
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

Vwave wave 0 sin(0 1 4375)
Bsig inn inp i = 0.35355*i(Vimeter)*v(wave)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 2u 0 2.001u {vddl})

* seed of the noise table, read back in the control block
.param noise_seed = 1
Vseed seed 0 {noise_seed}
Rseed seed 0 1k

.include benches/lib/noise_loop.spice

.control
set num_threads=1

* the noise table, from .noise of integrator 1 with its loads on this run's own cells
let seed = @vseed[dc]
shell python3 $ROOT/benches/noisebench.py table_file --seed $&seed

option klu
option reltol=2e-3
save v(clk) v(bit) v(valid)
tran 20n 1620u
wrdata stream.txt v(clk) v(bit) v(valid)
.endc
.end
