.subckt tails vdd vss run nbias vc src_a src_b

* ENABLE
Xrun_inv_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrun_inv_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* V-TO-I ON VC
* Degeneration sets |Kv| near 20 MHz/V at typical. The lvt device keeps vc below vdd - 0.25 V at the
* lowest locked frequency at slow, and still leaves vc above 0.3 V at the top at fast.
Xvi vi vc vdeg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrdeg vdeg vss vss sky130_fd_pr__res_high_po w=0.35 l=92 ; about 93 kOhm

* I_vi is turned around by a PMOS mirror and sourced into the difference node, against I_top sunk
* there. With the V-to-I sinking straight from that node, its degeneration drop would hold the node
* above the tail threshold and leave a floor of 2 to 4 MHz. Here the node rises to vdd once I_vi
* exceeds I_top, and the tail current falls smoothly to the floor below.
Xvi_diode vi vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for headroom at slow
Xvi_copy diff vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP CURRENT
* I_top is V_GS/R of an lvt device less a fixed 2 uA from ibias. V_GS/R rises at ss, cold and with
* low resistors, where the locked top is highest against the core's reach, and the subtraction
* widens its spread to about 1.55 times between ss_rc_low and fast. A fixed multiple of ibias cannot
* tell these corners apart and left the core short of 14 MHz at ss with low resistors and capacitors.
Xunit pref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one 5 uA unit
Xref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_copy vgs_x pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 1 uA keeps vgs near threshold
Xsub_copy diff pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 2 uA subtracted, sets the spread
Xvgs vgs_x vgs_y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.45 to 0.53 V over the corners, area for flicker
Xfollow diff vgs_x vgs_y vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps vgs_x 0.39 V below vdd at slow
Xrvgs vgs_y vss vss sky130_fd_pr__res_high_po w=0.35 l=63 ; about 64 kOhm, clamp 19.5 MHz at fast

* FLOOR
* A fixed 0.1 uA from the reference unit enters the tails' diode past the difference, so the core
* keeps running at 0.2 to 0.9 MHz over the corners once I_vi exceeds I_top. With vctrl at 0 V the
* integrator drives vc to the supply, and without the floor the core stopped there for good.
Xfloor floor_sw pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/48 of the unit
Xfloor_sw ngate run_b floor_sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off while run is low

* DIFFERENCE I_TOP - I_VI
Xdiff_diode diff diff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiff_copy ngate diff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xndiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MATCHED TAILS
* 3.8 times the diode, about 22 uA each at vc = 0 at typical and at fast, 31 uA at ss_rc_low.
* Low current density keeps them saturated with src_a and src_b down at 0.3 V.
Xtail_a src_a ngate_f vss vss sky130_fd_pr__nfet_01v8 w=22.9 l=1 nf=1 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xtail_b src_b ngate_f vss vss sky130_fd_pr__nfet_01v8 w=22.9 l=1 nf=1 ad=6.641 as=6.641 pd=46.38 ps=46.38

* GATE LINE FILTER
* The mirror chain ahead of the tails (the I_top unit, the bias master and the diodes) makes about
* 90 % of the tail noise. A pole near 0.8 MHz removes it between there and 10 MHz, where it sets
* the period jitter, and stays at least six times above the loop bandwidth at every corner.
Xfilt_r ngate ngate_f vss sky130_fd_pr__res_high_po w=0.35 l=99 ; about 100 kOhm
Xfilt_c ngate_f vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; about 1.6 pF, with 0.3 pF of tail gates

* DISABLE
Xoff_p diff run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_n ngate run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_vgs vgs_x run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* src_a and src_b carry theirs in multivibrator.spice. vc and nbias come from the drawn core, whose
* extraction ends at its pins.
Cw_ngate ngate_f vss 10f ; estimated wire load, the gate line runs to the tails on both sides of the core
Cw_vc vc vss 15f ; estimated wire load, about 150 um from the op-amp to the V-to-I
Cw_nbias nbias vss 30f ; estimated wire load, nbias runs to the tails, the core, the buffer and the phase generator

.ends tails
