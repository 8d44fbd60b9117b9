* whole-loop fixture on a steady VDDA
.include benches/lib/fixture.spice
Vdda vdda 0 {vdd}
