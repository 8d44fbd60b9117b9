.subckt curwake_levelshift q qb bit vdd_sw vddl vss

* pull-downs from vdd_sw levels, long to cut drain leakage at 1.95 V
XMN1 x q vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ w = 3 pull-down wins against the long loads at 0.9 V
XMN2 y qb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* cross-coupled loads, long so the pull-downs win at 0.9 V and the off side leaks little
XMP1 x y vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow and 2 um long, weak load, low leakage
XMP2 y x vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output driver for 20 fF, long pmos for low leakage
XMO1 bit x vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um long for low leakage from vddl
XMO2 bit x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, drives 20 fF
.ends curwake_levelshift
