.subckt curwake_input_cap inp inn vss

* differential input capacitor, about 1 pF in two units laid in opposite directions
* it holds the input node's differential state against the wells' 0.17 pF at each
* input chopper edge, so a source of 0.1 pF per pin sees about the node of a 2 pF source
XCa inp inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, half of the pin-to-pin capacitance
XCb inn inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ bottom plate on the other pin, so each pin carries one bottom plate
.ends curwake_input_cap
