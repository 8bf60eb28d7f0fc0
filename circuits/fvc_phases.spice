* GATES
.subckt fvc_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends fvc_inv

.subckt fvc_nor2 a b y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
.ends fvc_nor2

.subckt fvc_nand2 a b y vdd vss
XNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends fvc_nand2

* Long-channel inverter pair. A pair of 1.5 um sets the non-overlap gap (1.3 ns at fast,
* 1.5 ns at tt, 2.1 ns at slow), a pair of 1.3 um the plate A lag. One long pair in place
* of three or two 0.65 um pairs has about the same delay at every corner with 24 fewer
* transistors and fewer edges in a row, which the loop benches pay for at every step.
.subckt fvc_delay a y vdd vss l=1.5
X1 a m vdd vss fvc_inv wn=0.42 wp=1.0 l={l}
X2 m y vdd vss fvc_inv wn=0.42 wp=1.0 l={l}
.ends fvc_delay

.subckt fvc_phases vdd vss run nbias clk phb1 phb2 pha1 pha1_b soft fin hold hold_b wake

* ENABLE
* While run is low the clock is gated low, so the phases rest in phase 1.
Xrun_b run run_b vdd vss fvc_inv
Xclk_n clk run clk_n vdd vss fvc_nand2
Xclk_p clk_n clk_p vdd vss fvc_inv

* PLATE B PHASES
* Each NOR waits for the other phase at the switch gate, so the gap covers the drivers.
Xnor1 clk_p phb2 nb1 vdd vss fvc_nor2
Xgap1 nb1 gb1c vdd vss fvc_delay l=1.5
Xdrv1a gb1c gb1d vdd vss fvc_inv
Xdrv1b gb1d phb1 vdd vss fvc_inv wn=0.84 wp=1.68

Xnor2 clk_n phb1 nb2 vdd vss fvc_nor2
Xgap2 nb2 gb2c vdd vss fvc_delay l=1.5
Xdrv2a gb2c gb2d vdd vss fvc_inv
Xdrv2b gb2d phb2 vdd vss fvc_inv wn=0.84 wp=1.68

* PLATE A PHASES
* Plate B's phases delayed by about 1 ns, so plate B closes and opens first.
Xlag1 phb1 la1b vdd vss fvc_delay l=1.3
Xdrv3a la1b pha1_b vdd vss fvc_inv
Xdrv3b pha1_b pha1 vdd vss fvc_inv wn=0.84 wp=1.68

Xlag2 phb2 la2b vdd vss fvc_delay l=1.3
Xdrv4a la2b pha2_b vdd vss fvc_inv
Xdrv4b pha2_b pha2 vdd vss fvc_inv wn=0.84 wp=1.68

* Plate A goes to vss through a weak switch first (soft), then through a stronger one (fin),
* which takes over 5 to 9 ns after pha2 rises and opens with pha2. The soft switch is already
* open when plate A is released, so its large channel charge never lands on the floating plates.
Xlate_a pha2 late_a vdd vss fvc_inv wn=0.42 wp=0.42 l=4
Xlate_b late_a late vdd vss fvc_inv wn=0.42 wp=0.42 l=4
Xsoft pha2_b late soft vdd vss fvc_nor2
Xfin_n pha2 late fin_b vdd vss fvc_nand2
Xfin_p fin_b fin vdd vss fvc_inv

* WAKE DELAY
* The op-amp's first stage needs about 0.8 us after run rises, because 5 uA charges its sink
* gates and then its fold nodes. ramp is precharged while run is low and discharged by four
* 5 uA units in series (about 1 uA) once nbias is up, so awake rises 1.48 to 1.74 us after run
* at every corner and tracks ibias and the gate oxide as the op-amp does.
Xwake_pre ramp run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; recharges ramp in about 20 ns
Xwake_s1 ramp nbias wake_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; unit copies, as the op-amp's bias
Xwake_s2 wake_s1 nbias wake_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xwake_s3 wake_s2 nbias wake_s3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xwake_s4 wake_s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xwake_c vss ramp vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; gate capacitor, about 1.7 pF
Xwake ramp awake vdd vss fvc_inv l=1 ; long, to limit the crowbar current on the slow ramp

* RESET HOLD
* While run is low, sum is held at vss and vc at vc_init. After run rises, hold stays on until
* awake and wake diode-connects the op-amp's driver, so that the driver waits at its operating
* point instead of railing against the hold. hold_b lets go with run, since its PMOS switch alone
* could hold vc near a vc_init on vdd and turn the driver off.
Xhold run awake hold vdd vss fvc_nand2
Xhold_b run_b hold_b vdd vss fvc_inv wn=0.84 wp=1.68
Xwake_out run_b awake wake vdd vss fvc_nor2

* WIRES
* estimated wire loads, the phase lines run to the switches in the drawn fvc
Cw_phb1 phb1 vss 10f
Cw_phb2 phb2 vss 10f
Cw_pha1 pha1 vss 10f
Cw_pha1_b pha1_b vss 10f
Cw_soft soft vss 10f
Cw_fin fin vss 10f
Cw_hold hold vss 10f
Cw_hold_b hold_b vss 10f
Cw_wake wake vss 10f ; runs to the op-amp
.ends fvc_phases
