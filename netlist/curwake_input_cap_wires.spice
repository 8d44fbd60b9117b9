* estimated wire loads of curwake_input_cap: the bottom plates' capacitance to the substrate
* and the short route to the pins, alike on both pins
Cwinp inp vss 10f
Cwinn inn vss 10f
