* estimated wire loads of curwake_retime, dropped once the cell is drawn
Cwclk clk vss 1f
Cwclkb clkb vss 1f
Cwm m vss 0.5f
Cws s vss 0.5f
Cwsb sb vss 0.5f
