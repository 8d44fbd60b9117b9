dac cell against the reference through the bias block

.subckt refsource out vdda
* kit pfet_01v8 cascode source, set to 1 uA by a matched replica with an ideal current
XQ1 q1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XQ2 g1 g2 q1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
IQ g1 0 1u
VSH g1 g2 0.25
XR1 r1 g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XR2 out g2 r1 vdda sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* supplies
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VPD pd 0 0

XREF irefsrc vdda refsource
VMREF irefsrc iref 0
XBIAS iref pd vddl vdda 0 vbn vcn vbp vcp curwake_bias
CLBN vbn 0 4p
CLCN vcn 0 0.5p

* steering inputs, q high for the first 20 us
VQ qsrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
VQB qbsrc 0 pwl(0 0 20u 0 20.001u {vdd})
RQ qsrc q 5k
RQB qbsrc qb 5k

* each output at the low end of its range, then stepped by 0.2 V to read its output resistance
VOP outp 0 pwl(0 0.35 12u 0.35 13u 0.55)
VON outn 0 pwl(0 {vdd-0.2} 32u {vdd-0.2} 33u {vdd-0.4})

XDAC q qb outp outn vbn vcn 0 curwake_dac_cell

.control
set num_threads=1
* trapezoidal integration rings on the pin current after pd edges, so gear is used
option method=gear
save i(vmref) i(vop) i(von)
tran 20n 40u 0 50n

let ip = -i(vop)
let in = -i(von)
meas tran iref_a find i(vmref) at=11.5u
meas tran p1 find ip at=11.5u
meas tran n1 find in at=11.5u
meas tran p2 find ip at=19.5u
meas tran n2 find in at=19.5u
meas tran p3 find ip at=31.5u
meas tran n3 find in at=31.5u
meas tran p4 find ip at=39.5u
meas tran n4 find in at=39.5u

* a reference that never reached the pin counts as a dead bias
let unit = iref_a / 3
if iref_a < 0.5e-6
  let unit = 1
end
let e1 = abs((p1 - n1) / unit - 1) * 100
let e2 = abs((p2 - n2) / unit - 1) * 100
let e3 = abs((n3 - p3) / unit - 1) * 100
let e4 = abs((n4 - p4) / unit - 1) * 100
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let worst = (e12 + e34 + abs(e12 - e34)) / 2
echo "dac_error_pct = $&worst"
echo "dac_error_q_pct = $&e1"
echo "dac_error_qb_pct = $&e3"

let rp = 0.2 / abs(p2 - p1) / 1e6
let rn = 0.2 / abs(n4 - n3) / 1e6
echo "rout_outp_mohm = $&rp"
echo "rout_outn_mohm = $&rn"
let off_p = abs(p3) * 1e12
let off_n = abs(n1) * 1e12
echo "off_leak_outp_pa = $&off_p"
echo "off_leak_outn_pa = $&off_n"
.endc
.end
