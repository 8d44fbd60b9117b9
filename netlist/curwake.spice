.subckt curwake inp inn iref bit pd rst_int clk_cmp chop vdda vddl vss
.include netlist/curwake_wires.spice

* power-down header, its slow gate drive and the vdd_sw discharge
Xhead pd vdda vddl vdd_sw vss curwake_header

Xbias iref pd vddl vdd_sw vss vbn vcn vbp vcp curwake_bias

* input pins
Xcin inp inn vss curwake_input_cap

* first integrator with dac1 inside
Xint1 inp inn x1p x1n z1p z1n z1p z1n q qb chop rst_int vbn vcn vddl vdd_sw vss curwake_integrator1

* second integrator with dac2, one unit for k2
Xint2 x1p x1n x2p x2n z2p z2n z2p z2n rst_int vbn vcn vdd_sw vss curwake_integrator2
Xdac2 q qb x1p x1n vbn vcn vss curwake_dac_cell

* comparator with dac0, one unit for g2 k0, same polarity as dac2
Xcmp x2p x2n clk_cmp d vbn vcn vdd_sw vss curwake_comparator
Xdac0 q qb x2p x2n vbn vcn vss curwake_dac_cell

Xretime d clk_cmp q qb vdd_sw vss curwake_retime
Xshift q qb bit vdd_sw vddl vss curwake_levelshift
.ends curwake
