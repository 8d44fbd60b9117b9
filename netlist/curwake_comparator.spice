.subckt curwake_comparator inp inn clk_cmp d vbn vcn vdd_sw vss

* vcn is left open because the reference diode sits near 0.2 V at ss_cold,
* too low for a cascode under the bias unit

* pmos reference, one 1/3 uA bias unit into one source unit
XMB1 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one bias unit, 1/3 uA
XMB2 vbp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ long pmos unit, matches the input sources

* input sources, five units for 5/3 uA a side
XMS1 inp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ w = 8, l = 8 for matching, 1/3 uA each
XMS2 inp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS3 inp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS4 inp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS5 inp vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS6 inn vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS7 inn vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS8 inn vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS9 inn vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMS10 inn vbp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* transimpedance loads, about 20 uS a side at the 1.2 uA mean, two fingers a side for the
* common-centroid layout
XMD1 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ w = 5 a side holds the input at 0.41 to 0.55 V and 40 to 100 kOhm
XMD2 inp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMD3 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMD4 inn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 as=0.725 ad=0.725 ps=5.58 pd=5.58

* latch input pair at eight times the load's w/l, in two devices a side
XMI1 pa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ l = 1 for four times the tail current into the drawn latch nodes, gate area kept for the offset
XMI2 pa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMI3 pb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMI4 pb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* tail switch, driven at vddl levels, in two halves for a symmetric latch
XMT1 tail clk_cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ minimum length, fast tail switch, w = 3 in all
XMT2 tail clk_cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* regeneration, minimum size
XMN1 xa xb pa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum size, low regeneration capacitance
XMN2 xb xa pb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP1 xa xb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shortest pfet_01v8_lvt length
XMP2 xb xa vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset while clk_cmp is low, minimum size
XMR1 xa clk_cmp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size reset
XMR2 xb clk_cmp vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* buffers, so the latch sees the same load whatever d holds
XMF1 ya xa vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, an even load on the latch
XMF2 ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMF3 yb xb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMF4 yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output sr latch
XMA1 na yb vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up of the nor sr latch, one d load
XMA2 d db na vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA3 d yb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size pull-down
XMA4 d db vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMA5 nb ya vdd_sw vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA6 db d nb vdd_sw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMA7 db ya vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMA8 db d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends curwake_comparator
