.subckt por vdd vss por_n
.ends por
