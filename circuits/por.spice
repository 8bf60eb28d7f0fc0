.subckt por vdd vss por_n

* SUPPLY DIVIDER
* Three equal elements give third = vdd/3 at any supply, because each element carries the same
* current. Each element sits in its own n-well tied to its top node, so body effect is equal too.
* lvt and three in series: 0.3 to 11 nA at release, 51 nA at 1.98 V and 85 C.
Xdiv1 div1 two_thirds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2 div2 two_thirds div1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv3 two_thirds two_thirds div2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4 div4 third two_thirds two_thirds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv5 div5 third div4 two_thirds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv6 third third div5 two_thirds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv7 div7 vss third third sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8 div8 vss div7 third sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv9 vss vss div8 third sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUPPLY COMPARATOR
* The PMOS sees 2vdd/3 and the NMOS vdd/3, so the PMOS current gains on the NMOS current as vdd
* rises, and good goes high where they cross, near 3(|Vtp| - Vtn): 1.23 V at fast, 1.42 V at tt
* and 1.53 V at slow. No bias current is needed, and because the NMOS threshold is the lower,
* the NMOS wins at every supply below release, down to a few hundred mV.
Xsense_p good third vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hvt and l=2 set release near 1.45 V at tt
Xsense_n good third degen vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense_h good third held vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; doubles the NMOS side while bad, about 100 mV of hysteresis
Xhold held bad degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Source degeneration, about 2 Mohm with its gates on vdd, limits the NMOS side to 80 nA at
* 1.98 V and 85 C. It drops 25 to 45 mV at release, which the sizes above allow for.
Xdegen1 degen vdd degen1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen2 degen1 vdd degen2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen3 degen2 vdd degen3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen4 degen3 vdd degen4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen5 degen4 vdd degen5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen6 degen5 vdd degen6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen7 degen6 vdd degen7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen8 degen7 vdd degen8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen9 degen8 vdd degen9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen10 degen9 vdd degen10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen11 degen10 vdd degen11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdegen12 degen11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xbad_n bad good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbad_p bad good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FAST DROP
* At 1.0 V the comparator's NMOS carries 10 pA at tt and under 3 pA at slow, too little to pull
* good down within a 20 us dip. A supply drop of 0.4 V (tt) to 0.6 V (fast) within a microsecond
* pulls kick 0.3 to 0.5 V below vss through the capacitor, and Xkick then discharges good at once.
* The restore chain brings kick back to vss within about 7 us.
Xkick_c kick vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF
Xkick good vss kick vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt to conduct at slow with kick at -0.45 V
Xrestore1 kick vdd restore1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore2 restore1 vdd restore2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore3 restore2 vdd restore3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore4 restore3 vdd restore4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore5 restore4 vdd restore5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore6 restore5 vdd restore6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore7 restore6 vdd restore7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore8 restore7 vdd restore8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore9 restore8 vdd restore9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore10 restore9 vdd restore10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore11 restore10 vdd restore11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrestore12 restore11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAY RAMP
* While bad is low, four long PMOS charge 1 pF, so por_n rises 4.5 us (fast) to 14 us (slow)
* after good and 3 to 13.5 us after a 10 us supply ramp. While bad is high, Xclear holds the ramp
* at vss. The devices are 0.5 um wide because the kit's 0.42/20 bin has a negative Pclm at ss.
Xcharge1 charge1 bad vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcharge2 charge2 bad charge1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcharge3 charge3 bad charge2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcharge4 ramp bad charge3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xramp_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
Xclear ramp bad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SCHMITT TRIGGER
Xsp1 sp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp2 trip ramp sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp3 sp trip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 sn ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 trip ramp sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn3 sn trip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* Below 0.5 V of supply the trigger's output sits at only 60 % of the supply, so a weak pull-up
* is needed to keep por_n within 6 % of the supply there.
Xout_n por_n trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_p por_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends por
