sequencer co-simulation check

.include lib/seq_cosim.spice
.param period=390.625n

vddl vddl 0 {vddl}

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vddl} {period/2} 1n 1n {period/2-1n} {period})
xclk clk_source 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

vrst_n rst_n 0 pwl(0 0 {0.3*period} 0 {0.3*period+1n} {vddl})
ven en 0 pwl(0 0 {1.6*period} 0 {1.6*period+1n} {vddl})

xseq clk en rst_n pd rst_int clk_cmp chop valid vddl 0 curwake_seq_cosim

* switch gate loads
cpd pd 0 5f
crst_int rst_int 0 5f
cclk_cmp clk_cmp 0 5f
cchop chop 0 5f
cvalid valid 0 5f

.control
set num_threads=1
save v(vddl) v(en) v(valid)
tran 1n 15.625u
let half = v(vddl)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran valid_rise when v(valid)=$&half rise=1
let valid_cycles = (valid_rise - en_rise) / 390.625n
echo "valid_cycles = $&valid_cycles"
.endc
.end
