Source-to-well junction and vertical pnp of the integrator 1 input devices against forward bias

Vsup vdd 0 {vdd}
Vfwd vdd well 0.3

* one input device, off, its bulk metered
XM drain vdd vdd bulk sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vmbulk well bulk 0
Vmdrain well drain 0

* vertical pnp of the source, p+ over n-well over substrate
XQ 0 base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
Vmbase well base 0
Vmemit vdd emitter 0

.control
set num_threads=1
save i(vmbulk) i(vmbase) i(vmemit)
dc vfwd 0.15 0.45 0.005

* two input devices and one output device share each well
* the kit's pnp is 3.4 um square, scaled here to the 1.45 um2 source
let n_well = 3
let pnp_scale = 1.45/(3.4*3.4)

let junction = -i(vmbulk)
let base = -pnp_scale * i(vmbase)
let collector = pnp_scale * (i(vmemit) + i(vmbase))
let device = junction + base
let well = n_well * device

meas dc junction_na_300 find junction at=0.3
meas dc base_na_300 find base at=0.3
meas dc collector_na_300 find collector at=0.3
meas dc well_na_300 find well at=0.3
meas dc well_na_350 find well at=0.35
meas dc well_na_400 find well at=0.4
meas dc forward_3na when well=3e-9
meas dc forward_1na when well=1e-9

let j300 = junction_na_300*1e9
let b300 = base_na_300*1e9
let c300 = collector_na_300*1e9
let w300 = well_na_300*1e9
let w350 = well_na_350*1e9
let w400 = well_na_400*1e9
let f3 = forward_3na*1000
let f1 = forward_1na*1000
echo "junction_na_at_300mv = $&j300"
echo "pnp_base_na_at_300mv = $&b300"
echo "pnp_collector_na_at_300mv = $&c300"
echo "well_na_at_300mv = $&w300"
echo "well_na_at_350mv = $&w350"
echo "well_na_at_400mv = $&w400"
echo "forward_mv_at_1na = $&f1"
echo "forward_mv_at_3na = $&f3"
.endc
.end
