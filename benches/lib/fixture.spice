* whole-loop fixture around curwake: clock buffer, sequencer, reference and source impedance
* the deck that includes it sets vdda and drives clk0, en, rst_n and the input as a fraction of i(Vimeter)
.include netlist/curwake.spice
.include benches/lib/reference.spice
.include benches/lib/source.spice
.include benches/lib/seq_cosim.spice

.param tclk = {1/2.56meg}
Vddl vddl 0 {vddl}
Xclkbuf clk0 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
Xseq clk en rst_n bit pd rst_int clk_cmp chop valid vddl 0 curwake_seq_cosim
* the input is scaled to the delivered reference (through Vimeter), because full scale is
* defined by iref, and the bench reference's own mismatch is not the macro's error
Xref irefo vdda 0 bench_iref
Vimeter irefo iref 0
Xsrc inp inn 0 bench_source
Xdut inp inn iref bit pd rst_int clk_cmp chop vdda vddl 0 curwake
Cbit bit 0 20f
Cvalid valid 0 20f
