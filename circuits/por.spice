.subckt por vdd vss por_n

* DELAY RAMP
* A long PMOS charges the ramp from vdd once vdd has passed its threshold, so the ramp lags the
* supply and por_n stays low until vdd is up. Three in series carry tens of nA into 1 pF, which
* holds the ramp under the trigger's threshold through a 10 us supply ramp at fast.
Xcharge1 ramp vss charge1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcharge2 charge1 vss charge2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcharge3 charge2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
* When vdd drops, the ramp discharges into it, so a brown-out resets the logic again.
Xdischarge vdd vdd ramp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SCHMITT TRIGGER
* Hysteresis keeps a slow ramp from making por_n chatter at the threshold.
Xsp1 sp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp2 trip ramp sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp3 sp trip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 sn ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 trip ramp sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn3 sn trip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
Xout_n por_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xout_p por_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.98 ps=3.98
.ends por
