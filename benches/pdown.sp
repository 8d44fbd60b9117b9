Curwake power-down supply current, enable low from the start and after a burst with the clock stopped
.include benches/lib/loop.spice

* the clock runs until 60 us and then stops low, as en falls
Vclkr clkr 0 pulse(0 {vddl} 100n 1n 1n {tclk/2-1n} {tclk})
Vrun run 0 pwl(0 1 60u 1 60.001u 0)
Bclk clk0 0 v = v(clkr)*v(run)
Bsig inn inp i = 0.25*i(Vimeter)
Vrstn rst_n 0 pwl(0 0 1u 0 1.001u {vddl})
Ven en 0 pwl(0 0 20u 0 20.001u {vddl} 60u {vddl} 60.001u 0)

.control
set num_threads=1
option klu
save v(valid) i(Vdda)
tran 10n 100u
meas tran idle_start avg i(Vdda) from=10u to=19u
meas tran idle_stop avg i(Vdda) from=85u to=100u
meas tran valid_stop find v(valid) at=61u
let a = -1e9*idle_start
let b = -1e9*idle_stop
let worst = (a + b + abs(a - b))/2
echo "supply_start_na = $&a"
echo "supply_stopped_na = $&b"
echo "supply_na = $&worst"
echo "valid_after_stop_v = $&valid_stop"
.endc
.end
