* estimated wire loads of curwake_levelshift, dropped once the cell is drawn
Cwx x vss 0.5f
Cwy y vss 0.5f
