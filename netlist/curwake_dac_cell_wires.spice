* estimated wire loads of curwake_dac_cell, dropped once the cell is drawn
Cwsteer steer vss 1f
Cwtail tail vss 0.5f
