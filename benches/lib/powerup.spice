* whole-loop fixture with VDDA ramped from 0, as after a long power-down
* the deck sets ramp_start and ramp_end
.include benches/lib/fixture.spice
Vdda vdda 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
