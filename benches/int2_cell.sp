Curwake integrator 2 alone, unity current-gain frequency and g2 with lumped stand-ins for its neighbours

* supplies, reset released
Vdd vdd_sw 0 {vdd}
Vrst rst_int 0 0

* bias stand-ins
Ibn 0 vbn 0.33333u
XMBD vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vcn vcn 0 0.65

* wells: integrator 1's transconductor and DAC2 sink 2/3 uA from each at the loop's balanced
* point, and 15 fF a side stands for their drains and the routing between the blocks
Isp inp 0 0.66667u
Isn inn 0 0.66667u
Cinp inp 0 15f
Cinn inn 0 15f

* differential servo, dc only, as in the g2 bench
Bd d 0 v = v(zp) - v(zn)
Lf d f 1g
Cf f 0 1
Bs inn inp i = 10m*v(f)

* test current: 1 A ac of i(inp) - i(inn)
Itest inn inp dc 0 ac 0.5

* device under test, sense gates on the plates as at the top level
Xint2 inp inn outp outn zp zn zp zn rst_int vbn vcn vdd_sw 0 curwake_integrator2

* comparator inputs: its two diode loads a side, fed by its five 1/3 uA sources less the
* 1/6 uA that DAC0 sinks on average, and 10 fF of gate and routing
Vop outp cp 0
Von outn cn 0
Icp 0 cp 1.5u
Icn 0 cn 1.5u
XMDp1 cp cp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMDp2 cp cp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMDn1 cn cn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMDn2 cn cn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.73 ad=0.73 ps=5.58 pd=5.58
Ccp cp 0 10f
Ccn cn 0 10f

.control
set num_threads=1
save v(vdd_sw) v(zp) v(zn) v(inp) v(inn) i(Vop) i(Von)
op
let split_mv = (v(zp) - v(zn))*1e3
let plate_v = (v(zp) + v(zn))/2
let well_mv = (v(vdd_sw) - (v(inp) + v(inn))/2)*1e3
echo "plate_split_mv = $&split_mv"
echo "plate_level_v = $&plate_v"
echo "well_forward_mv = $&well_mv"

ac dec 50 1k 100meg
let gain = i(Vop) - i(Von)
let gain_db = db(gain)
let gain_deg = 180/PI*cph(gain)
meas ac unity when gain_db=0 fall=1
meas ac unity_deg find gain_deg at=unity
meas ac low_db find gain_db at=1k

* as in the g2 bench, g2 = 2 pi f_u Ts k0/k2
let ts = 1/2.56e6
let g2 = 2*PI*unity*ts*0.3619/0.7810
let unity_khz = unity/1e3
echo "unity_khz = $&unity_khz"
echo "unity_deg = $&unity_deg"
echo "low_gain_db = $&low_db"
echo "g2 = $&g2"
.endc
.end
