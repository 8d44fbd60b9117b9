* estimated wire and well loads of curwake_integrator2, dropped once the block is drawn
Cwxp inp vss 15f
Cwxn inn vss 15f
Cwzp zp vss 5f
Cwzn zn vss 5f
Cwvg vg vss 3f
Cwts ts vss 3f
