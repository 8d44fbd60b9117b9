Curwake input capacitor alone, pin-to-pin capacitance and each pin's capacitance to vss
* one copy driven on inp and one on inn, the other pin held at ground through a meter

* supplies
Vdd vdd_sw 0 {vdd}

Vpa pa 0 dc 0 ac 1
Vna na 0 dc 0 ac 0
Xa pa na 0 curwake_input_cap

Vpb pb 0 dc 0 ac 0
Vnb nb 0 dc 0 ac 1
Xb pb nb 0 curwake_input_cap

.control
set num_threads=1
ac lin 1 1meg 1meg

* a driven pin's current is through the capacitor and its own capacitance to vss; the held
* pin's current is through the capacitor alone
let w = 2*pi*1e6
let c_pin_a = abs(imag(i(Vna)))/w
let c_pin_b = abs(imag(i(Vpb)))/w
let c_inp = abs(imag(i(Vpa)))/w - c_pin_a
let c_inn = abs(imag(i(Vnb)))/w - c_pin_b
let pin_to_pin_pf = 1e12*c_pin_a
let inp_to_vss_ff = 1e15*c_inp
let inn_to_vss_ff = 1e15*c_inn
let imbalance_ff = 1e15*abs(c_inp - c_inn)
let pin_to_pin_mismatch_ff = 1e15*abs(c_pin_a - c_pin_b)
echo "pin_to_pin_pf = $&pin_to_pin_pf"
echo "inp_to_vss_ff = $&inp_to_vss_ff"
echo "inn_to_vss_ff = $&inn_to_vss_ff"
echo "imbalance_ff = $&imbalance_ff"
echo "pin_to_pin_mismatch_ff = $&pin_to_pin_mismatch_ff"
.endc
.end
