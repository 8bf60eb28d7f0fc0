.subckt fvc vdd vss hold hold_b phb1 phb2 pha1 pha1_b soft fin vref vctrl vc_init sum vc

* FLIP SWITCHES
* SB1 and SB2 are equal, so the channel charge that SB1 leaves on plate B is largely
* returned by SB2 each cycle. About 0.4 kOhm each, to keep plate B close to sum during the dump.
XSB1 plate_b phb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XSB2 plate_b phb2 sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* The lvt PMOS has its well on vref so that it stays well on passing 1.0 V (3.1 kOhm at slow).
XSA1N plate_a pha1 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XSA1P plate_a pha1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* The soft switch limits the dump current (about 60 uA at fast) so that the op-amp keeps sum
* above -0.1 V. The finish switch then completes the dump well inside the window.
XSA2 plate_a soft vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSA2F plate_a fin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* C_F UNIT ARRAY
* Top plate (c0) is plate A. Eight 62.5 fF units, 5.44 um square with the kit's edge term.
XCF1 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF2 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF3 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF4 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF5 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF6 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF7 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCF8 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* INPUT RESISTOR
* Eight 25 kOhm segments (230 ohm/um plus 278 ohm of heads at tt), 1.41 um wide for matching.
XR1 vctrl r1 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XR8 r7 sum vss sky130_fd_pr__res_high_po w=1.41 l=107.35

* INTEGRATING CAPACITOR
* Twelve 1 pF units. The bottom plate and its substrate capacitance go on vc, which the op-amp drives.
XCI1 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI2 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI3 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI4 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI5 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI6 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI7 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI8 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI9 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI10 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI11 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI12 sum vc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* RESET
* Minimum size on sum to keep its leakage and capacitance small.
XRS sum hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XRVN vc hold vc_init vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XRVP vc hold_b vc_init vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends fvc
