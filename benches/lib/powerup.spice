* whole-loop fixture around curwake with VDDA ramped from 0 (ramp_start to ramp_end), as after a long power-down
* the deck sets ramp_start and ramp_end and drives clk0, en, rst_n and the input as a fraction of i(Vimeter)
.include benches/lib/reference.spice
.include benches/lib/source.spice
.include benches/lib/seq_cosim.spice

.param tclk = {1/2.56meg}
Vdda vdda 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
Vddl vddl 0 {vddl}
Xclkbuf clk0 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
Xseq clk en rst_n pd rst_int clk_cmp chop valid vddl 0 curwake_seq_cosim
Xref irefo vdda 0 bench_iref
Vimeter irefo iref 0
Xsrc inp inn 0 bench_source
Xdut inp inn iref bit pd rst_int clk_cmp chop vdda vddl 0 curwake
Cbit bit 0 20f
Cvalid valid 0 20f
