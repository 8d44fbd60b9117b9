* top-level wire loads of curwake, written by layout/floorplan.py from the floorplan of the drawn
* blocks (doc/floorplan.png); do not edit. A net runs each edge of the rectilinear spanning tree
* of its ports across and then up or down (x1, x2 and q whichever way keeps them further from the
* switching lines), and pd, chop, rst_int and clk_cmp run along the top edge with a drop to each
* port. Ground capacitance on met3 is 86.9 aF/um for a 0.4 um signal
* and 106.7 aF/um for the 2.0 um vdd_sw strap. x1, x2 and q run as pairs on neighbouring tracks, and
* a switching line couples to x1, x2, q and qb where pieces run parallel within 20 um.
* macro 394.9 x 210.8 um
Cwbit bit vss 8.25f $ 95 um
Cwchop chop vss 8.83f $ 102 um
Cwclk_cmp clk_cmp vss 21.85f $ 251 um
Cwd d vss 3.18f $ 37 um
Cwinn inn vss 13.57f $ 156 um
Cwinp inp vss 15.11f $ 174 um
Cwiref iref vss 9.97f $ 115 um
Cwpd pd vss 53.27f $ 613 um
Cwq q vss 32.31f $ 372 um
Cwqb qb vss 33.28f $ 383 um
Cwrst_int rst_int vss 25.72f $ 296 um
Cwvbn vbn vss 42.25f $ 486 um
Cwvcn vcn vss 39.13f $ 450 um
Cwvdd_sw vdd_sw vss 71.53f $ 670 um
Cwx1n x1n vss 16.32f $ 188 um
Cwx1p x1p vss 21.31f $ 245 um
Cwx2n x2n vss 19.40f $ 223 um
Cwx2p x2p vss 20.62f $ 237 um
Cpx1p x1p x1n 17.37f $ side by side over 188 um
Cpx2p x2p x2n 20.65f $ side by side over 223 um
Cpq q qb 34.38f $ side by side over 372 um
Cxclk_cmp_q clk_cmp q 0.656f $ 4.6 um apart at the closest
Cxclk_cmp_qb clk_cmp qb 0.134f $ 14.7 um apart at the closest
Cxd_q d q 0.009f $ 11.4 um apart at the closest
Cxrst_int_x1n rst_int x1n 0.102f $ 15.2 um apart at the closest
Cxrst_int_x1p rst_int x1p 0.130f $ 11.4 um apart at the closest
