* pair, extracted by Magic
.subckt pair vss a b g h top bot
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 a h top vss sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.5
X4 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bot top 9e-15
Cw1 a b 1.2e-16
Cw2 top vss 3.4e-16
.ends pair
