Curwake starts bench, written by benches/starts_deck.py
.include benches/lib/loop.spice

Vclk clk0 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})

* v(level) is the dc input in FS, and the floating source carries half of it
Vlevel level 0 pwl(0u 0.9 44u 0.9 44.01u -0.9 88u -0.9 88.01u 0.45 132u 0.45 132.01u -0.45 176u -0.45 176.01u 0 220u 0 220.01u 1.5 262u 1.5 262.01u -0.7 306u -0.7 306.01u -1.5 348u -1.5 348.01u 0.7 392u 0.7 392.01u 1.5 434u 1.5 434.01u 0.8 478u 0.8 478.01u -1.5 520u -1.5 520.01u -0.25)
Bsig inn inp i = 0.5*i(Vimeter)*v(level)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0u 0 2u 0 2.001u {vddl} 42u {vddl} 42.001u 0 46u 0 46.001u {vddl} 86u {vddl} 86.001u 0 90u 0 90.001u {vddl} 130u {vddl} 130.001u 0 134u 0 134.001u {vddl} 174u {vddl} 174.001u 0 178u 0 178.001u {vddl} 218u {vddl} 218.001u 0 222u 0 222.001u {vddl} 304u {vddl} 304.001u 0 308u 0 308.001u {vddl} 390u {vddl} 390.001u 0 394u 0 394.001u {vddl} 476u {vddl} 476.001u 0 480u 0 480.001u {vddl} 562u {vddl} 562.001u 0)

* forcing of the retiming flip-flop's master and of the comparator's sr latch
* during reset, in place of an .ic that the power-down before each burst would undo
Ifm 0 xdut.xretime.m pwl(0u 0 7u 0 7.001u -2e-05 7.01u -2e-05 7.011u 0 51u 0 51.001u 2e-05 51.01u 2e-05 51.011u 0 95u 0 95.001u 2e-05 95.01u 2e-05 95.011u 0 139u 0 139.001u -2e-05 139.01u -2e-05 139.011u 0 183u 0 183.001u 2e-05 183.01u 2e-05 183.011u 0)
Ifmb 0 xdut.xretime.mb pwl(0u 0 7u 0 7.001u 2e-05 7.01u 2e-05 7.011u 0 51u 0 51.001u -2e-05 51.01u -2e-05 51.011u 0 95u 0 95.001u -2e-05 95.01u -2e-05 95.011u 0 139u 0 139.001u 2e-05 139.01u 2e-05 139.011u 0 183u 0 183.001u -2e-05 183.01u -2e-05 183.011u 0)
Ifd 0 xdut.d pwl(0u 0 7u 0 7.001u -2e-05 7.01u -2e-05 7.011u 0 51u 0 51.001u 2e-05 51.01u 2e-05 51.011u 0 95u 0 95.001u -2e-05 95.01u -2e-05 95.011u 0 139u 0 139.001u 2e-05 139.01u 2e-05 139.011u 0 183u 0 183.001u 2e-05 183.01u 2e-05 183.011u 0)
Ifdb 0 xdut.xcmp.db pwl(0u 0 7u 0 7.001u 2e-05 7.01u 2e-05 7.011u 0 51u 0 51.001u -2e-05 51.01u -2e-05 51.011u 0 95u 0 95.001u 2e-05 95.01u 2e-05 95.011u 0 139u 0 139.001u -2e-05 139.01u -2e-05 139.011u 0 183u 0 183.001u -2e-05 183.01u -2e-05 183.011u 0)

.control
set num_threads=1
option klu
save v(clk) v(bit) v(valid) v(rst_int) v(en) v(level)
tran 20n 564u
wrdata stream.txt v(clk) v(bit) v(valid) v(rst_int) v(en) v(level)
.endc
.end
