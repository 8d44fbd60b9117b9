* estimated wire and well loads of curwake_integrator1, dropped once the block is drawn
* mirror wells to substrate, about 60 um2 of n-well each
Cwxp xp vss 15f
Cwxn xn vss 15f
Cwyp yp vss 3f
Cwyn yn vss 3f
* mim bottom plates on zn, a few percent of 9.4 pF
Cwzp zp vss 50f
Cwzn zn vss 50f
Cwvg vg vss 5f
Cwts ts vss 3f
* dac1 units
Cwsa steer_a vss 1f
Cwsb steer_b vss 1f
Cwsc steer_c vss 1f
* chopper phases, across the block
Cwst straight vss 5f
Cwcr cross vss 5f
