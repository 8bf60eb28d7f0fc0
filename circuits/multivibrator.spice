.subckt multivibrator vdd vss run nbias src_a src_b drn_a drn_b

* CROSS-COUPLED PAIR
* lvt and wide, so Vgs stays near 0.5 V and the sources stay above 0.3 V at slow, where the tails need headroom
Xpair_a drn_a drn_b src_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpair_b drn_b drn_a src_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TIMING CAPACITOR
Xct src_a src_b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* CLAMPED LOADS
* The clamps are NMOS diodes from vdd, each in its own p-well over deep n-well with the well tied to
* its source. Without body effect the drop is 0.55 to 0.7 V over the corners, where a pfet diode
* would spread from 0.25 to 0.55 V and a grounded-well nfet would need about 0.85 V at slow.
Xclamp_a vdd vdd drn_a drn_a sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; subthreshold at 2I, flat drop
Xclamp_b vdd vdd drn_b drn_b sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Weak cross-coupled pull-ups return the released drain exactly to vdd. Each is off while its own
* side conducts, so none of the 2I is taken from the clamp. A wider pull-up latches the core at fast.
Xpull_a drn_a drn_b pull_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_b drn_b drn_a pull_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP LIMIT
* The pull-ups draw through Xlimit, which passes a fixed share of the clamp current. Without it,
* at a tail current below about 1.3 uA at fast, the pull-up of the side that should take over
* carried that side's whole tail, both sides conducted in steady state, and the core stopped.
* Keep the copies small. A copy conducts backwards once the released drain rises above sense, and
* a wider one holds that drain further below vdd at sf.
Xsense_a sense vdd drn_a drn_a sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a tenth of the clamp, in its well
Xsense_b sense vdd drn_b drn_b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsense_diode sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xlimit pull_top sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; its leakage sets the lowest tail current at fast

* START-UP HOLD
* While run is low, src_b is held at vdd and pair_b is off, so C_T is charged with src_a low and
* pair_a conducts first at enable. Draws no current once the tails are off.
Xhold src_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_drn_a drn_a vss 15f ; estimated wire load, with the clamp's well
Cw_drn_b drn_b vss 15f ; estimated wire load, with the clamp's well
Cw_src_a src_a vss 5f ; estimated wire load
Cw_src_b src_b vss 5f ; estimated wire load
Cw_pull_top pull_top vss 5f ; estimated wire load
Cw_sense sense vss 5f ; estimated wire load

.ends multivibrator
