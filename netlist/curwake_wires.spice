* top-level wire loads of curwake, written by layout/floorplan.py from the floorplan of the drawn
* blocks (doc/floorplan.png); do not edit. A net runs each edge of the rectilinear spanning tree
* of its ports across and then up or down (x1, x2 and q whichever way keeps them further from the
* switching lines), and pd, chop, rst_int and clk_cmp run along the top edge with a drop to each
* port. Ground capacitance on met3 is 86.9 aF/um for a 0.4 um signal
* and 106.7 aF/um for the 2.0 um vdd_sw strap. x1, x2 and q run as pairs, 1.2 um apart and as long as the longer, and
* a switching line couples to x1, x2, q and qb where pieces run parallel within 20 um.
* macro 396.3 x 233.5 um
Cwbit bit vss 7.13f $ 82 um
Cwchop chop vss 8.56f $ 98 um
Cwclk_cmp clk_cmp vss 26.17f $ 301 um
Cwd d vss 2.02f $ 23 um
Cwinn inn vss 13.47f $ 155 um
Cwinp inp vss 15.20f $ 175 um
Cwiref iref vss 23.93f $ 275 um
Cwpd pd vss 43.35f $ 499 um
Cwq q vss 34.99f $ 403 um
Cwqb qb vss 34.99f $ 403 um
Cwrst_int rst_int vss 33.17f $ 382 um
Cwvbn vbn vss 35.01f $ 403 um
Cwvcn vcn vss 41.28f $ 475 um
Cwvdd_sw vdd_sw vss 62.52f $ 586 um
Cwx1n x1n vss 18.77f $ 216 um
Cwx1p x1p vss 18.77f $ 216 um
Cwx2n x2n vss 11.05f $ 127 um
Cwx2p x2p vss 11.05f $ 127 um
Cpx1p x1p x1n 9.98f $ side by side over 216 um
Cpx2p x2p x2n 5.88f $ side by side over 127 um
Cpq q qb 18.62f $ side by side over 403 um
Cxclk_cmp_q clk_cmp q 0.528f $ 4.6 um apart at the closest
Cxclk_cmp_qb clk_cmp qb 0.125f $ 14.7 um apart at the closest
Cxrst_int_x1n rst_int x1n 0.102f $ 14.9 um apart at the closest
Cxrst_int_x1p rst_int x1p 0.131f $ 11.1 um apart at the closest
