* estimated top-level wire loads of curwake, about 0.1 fF per um of route
Cwq q vss 10f
Cwqb qb vss 10f
Cwx1p x1p vss 8f
Cwx1n x1n vss 8f
Cwx2p x2p vss 5f
Cwx2n x2n vss 5f
Cwvbn vbn vss 20f
Cwvcn vcn vss 20f
Cwvdd vdd_sw vss 200f
