.subckt curwake_bias iref pd vddl vdd_sw vss vbn vcn vbp vcp

* power-down inverter on the logic supply
XINVP pdb pd vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel keeps off-state leakage from vddl low
XINVN pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, drives gates only

* reference switch
XSW iref pdb vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate at vddl, about 10 mV drop at 1 uA

* reference diode, low-voltage cascoded so its units see the same drain voltage as every cascoded copy
XNC0A vbn vcn mid_ref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ nmos cascode, one per unit
XNC0B vbn vcn mid_ref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNC0C vbn vcn mid_ref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNU0A mid_ref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ nmos unit, 1/3 uA
XNU0B mid_ref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNU0C mid_ref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58

* nmos cascode gate, fed from vbn alone so that no loop needs a start-up
* the cascode gate lines run at 2/3 uA to charge their loads quickly after pd falls
XNU4A vbp_aux vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNU4B vbp_aux vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPU4A vbp_aux vbp_aux vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ plain diode, its error moves vcn by millivolts only
XPU4B vbp_aux vbp_aux vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XPU2A vcn vbp_aux vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ uncascoded, vcn is above the cascoded pmos range
XPU2B vcn vbp_aux vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XNG2A vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 0.16 to 0.19 V across the nmos unit
XNG2B vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pmos cascode gate
XNU3A vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ uncascoded, vcp is below the cascoded nmos range
XNU3B vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPG3A vcp vcp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ about 0.13 to 0.16 V across the pmos unit
XPG3B vcp vcp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58

* wake-up charge
* vcp is held at vdd_sw until vbn starts to conduct, so this follower charges the large vbn line at
* several uA after pd falls and hands over to iref near 0.35 V. In operation its gate sits at or below vbn.
* XKEN opens the path in power-down, where vcp is clamped high and vbn low.
XKEN vdd_sw pdb kick vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ enable switch, gate at vddl
XKICK kick vcp vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak follower, leaks well under 1 nA into vbn at ff_hot

* power-down clamps
XCLN vbn pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum-size clamps, picoampere leakage when off
XCLC vcn pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCLR vbp_aux pdb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCLQ vcp pdb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vbp parked
* no block takes a pmos unit bias, so vbp stays a port but is held at vdd_sw, which keeps any
* pmos unit on it off
XPARK vbp vss vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, always on
.ends
