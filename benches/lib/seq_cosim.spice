.subckt curwake_seq_cosim clk en rst_n bit pd rst_int clk_cmp chop valid vddl vss threshold={vddl/2}

* input bridges
abridge_in [clk rst_n en bit] [clk_d rst_n_d en_d bit_d] seq_input
.model seq_input adc_bridge in_low={threshold} in_high={threshold}

* rtl
* d_cosim takes the module's ports in their order of declaration
adut [clk_d rst_n_d en_d bit_d] [pd_d rst_int_d clk_cmp_d chop_d valid_d] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/curwake_seq.vvp"]

* power-on state
* d_cosim's outputs bridge to 0 at the operating point and until its first event, which would
* start the macro powered with its integrators released, so pd and rst_int are held high for
* the first 200 ns, as the sequencer holds them with en low
Vpor por 0 pwl(0 {vddl} 200n {vddl} 201n 0)
abridge_por [por] [por_d] seq_input
apd_por [pd_d por_d] pd_h seq_or
arst_por [rst_int_d por_d] rst_int_h seq_or
.model seq_or d_or

* output bridges
* the bridges are referred to ground, so vss must be the bench ground
abridge_out [pd_h rst_int_h clk_cmp_d chop_d valid_d] [pd_a rst_int_a clk_cmp_a chop_a valid_a] seq_output
.model seq_output dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* output drivers
xpd pd_a vss vss vddl vddl pd sky130_fd_sc_hd__buf_2
xrst_int rst_int_a vss vss vddl vddl rst_int sky130_fd_sc_hd__buf_2
xclk_cmp clk_cmp_a vss vss vddl vddl clk_cmp sky130_fd_sc_hd__buf_2
xchop chop_a vss vss vddl vddl chop sky130_fd_sc_hd__buf_2
xvalid valid_a vss vss vddl vddl valid sky130_fd_sc_hd__buf_2
.ends
