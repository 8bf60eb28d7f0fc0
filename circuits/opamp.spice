.subckt opamp vdd vss run wake ibias nbias inp inn out

* ENABLE
Xrun_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrun_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS MASTER
* ibias is the master unit diode itself and reaches nbias through a pass switch while run is high.
Xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass ibias run nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_ibias ibias run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_nbias nbias run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS bias, 5 uA
Xpb_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoff_pbias pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias, a diode of 12 um against 60 um a side for the ratio of 5
Xns_p nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xns_d1 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xns_d2 nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xoff_nsink nsink run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias
* The resistor puts the fold nodes near 0.2 V, which keeps the pair saturated with its gates at 0 V
* and leaves the sinks about 0.1 V above their saturation voltage.
Xnc_p ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnc_d ncas ncas ncas_r vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnc_r ncas_r vss vss sky130_fd_pr__res_high_po w=0.35 l=40
Xoff_ncas ncas run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias
* The resistor keeps about 0.3 V across the mirror devices at slow.
Xpc_r vdd pcas_r vss sky130_fd_pr__res_high_po w=0.35 l=85
Xpc_d pcas pcas pcas_r vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xpc_n pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoff_pcas pcas run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL, 40 uA
Xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail8 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* 160 um^2 a side, because the lvt pfet's matching constant of 10.9 mV*um would give 2 mV of sigma at 60 um^2.
* Weak inversion at 20 uA a side gives the most gm for the current.
Xin_a1 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b1 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a2 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b2 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a3 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b3 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a4 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b4 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a5 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b5 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a6 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b6 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a7 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b7 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_a8 fold_a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_b8 fold_b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FOLDED SINKS, 25 uA a side
* Long and wide, so their mismatch adds little and they stay saturated at 0.2 V.
* Eight 7.5 um fingers a side, drawn in pairs on shared drains.
Xsink_a1 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b1 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a2 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b2 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a3 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b3 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a4 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b4 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a5 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b5 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a6 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b6 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a7 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b7 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_a8 fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xsink_b8 fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* NMOS CASCODES, 5 uA a side
Xcn_a1 md ncas fold_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcn_b1 n1 ncas fold_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcn_a2 md ncas fold_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcn_b2 n1 ncas fold_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODED PMOS MIRROR
* The mirror runs at 5 uA and is short, so that its pole stays well above the crossover and its
* mismatch, the second largest offset term, stays small against the pair's gm.
Xmir_a ma md vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmir_b mb md vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcp_a md pcas ma vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcp_b n1 pcas mb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoff_md md run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n1 high turns the driver off, so the FVC can force out while run is low
Xoff_n1 n1 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While wake is high the driver is diode-connected, so n1 sits at its own operating point when the
* FVC's hold lets go. Without it the first stage rails n1 against the hold and out runs down
* by about 0.4 V at release, taking sum with it.
Xwake_sw n1 wake out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide enough to keep n1 within about 10 mV of out

* SECOND STAGE, 70 uA
* Short driver for gm with little gate charge, because the non-dominant pole sets the phase margin.
* 50 uA left the dump step ringing past the end of the window at fast on the extracted core.
Xdrv1 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdrv2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdrv3 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdrv4 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xload1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload9 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload10 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload11 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload12 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload13 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload14 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER COMPENSATION
* Cc is about 1 pF. Rz puts the zero in the left half plane near the crossover, which buys the margin at fast.
* A longer Rz lifts the gain floor above the zero and pushes the crossover past 75 MHz at slow.
Xcc n1 cc_r sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrz cc_r out vss sky130_fd_pr__res_high_po w=0.35 l=4.5

.ends opamp
