Curwake integrator 1, signed DC current gain with every node load
.include benches/lib/reference.spice
.include benches/lib/source.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Xref iref vdda 0 bench_iref
Xbias iref 0 vddl vdda 0 vbn vcn vbp vcp curwake_bias

* input: source impedance and a floating dc current, i(inp) - i(inn) = 2 iin
Xsrc inp inn 0 bench_source
Iin inn inp dc 0

* static loads: chopper parked, dac1 with two units on inp and one on inn, reset released
Vchop chop 0 0
Vrst rst 0 0
Vq q 0 {vdd}
Vqb qb 0 0
Xdac1a q qb inp inn vbn vcn 0 curwake_dac_cell
Xdac1b qb q inp inn vbn vcn 0 curwake_dac_cell
Xdac1c q qb inp inn vbn vcn 0 curwake_dac_cell

Xdut inp inn x1p x1n y1p y1n y1p y1n chop rst vbn vcn vddl vdda 0 curwake_integrator1

* integrator 2, dac2, comparator and dac0 as the real load, clock parked low
Vmp x1p x1pm 0
Vmn x1n x1nm 0
Xint2 x1pm x1nm x2p x2n z2p z2n z2p z2n rst vbn vcn vdda 0 curwake_integrator2
Xdac2 q qb x1pm x1nm vbn vcn 0 curwake_dac_cell
Vclk clk 0 0
Xcmp x2p x2n clk d vbn vcn vdda 0 curwake_comparator
Xdac0 q qb x2p x2n vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
save i(Vmp) i(Vmn)

* coarse sweeps both ways over the whole input range
dc Iin -0.6u 0.6u 5n
let iout = i(Vmp) - i(Vmn)
meas dc up_cross when iout=0 cross=1
set upc = "$&up_cross"
dc Iin 0.6u -0.6u -5n
let iout = i(Vmp) - i(Vmn)
meas dc down_cross when iout=0 cross=1
set downc = "$&down_cross"
let hyst = 2e9*abs($upc - $downc)
echo "hysteresis_na = $&hyst"

* fine sweep around the crossing for the slope
let lo = $upc - 8n
let hi = $upc + 8n
set lo = "$&lo"
set hi = "$&hi"
dc Iin $lo $hi 0.1n
let iout = i(Vmp) - i(Vmn)
let slope = deriv(iout)/2
meas dc smax max slope
meas dc smin min slope
let gain = (abs(smax) ge abs(smin))*smax + (abs(smax) lt abs(smin))*smin
let sign = gain/abs(gain)
let gdb = sign*20*log10(abs(gain))
echo "dc_gain_db = $&gdb"
echo "dc_gain_sign = $&sign"
.endc
.end
