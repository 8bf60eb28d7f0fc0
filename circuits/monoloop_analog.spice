* monoloop analog loop: multivibrator, tails, fvc with its phase generator, opamp and output buffer

.subckt monoloop_analog vdd vss run vctrl vref ibias vc_init clk_pad
Xopamp vdd vss run wake ibias nbias vss sum vc opamp
Xphases vdd vss run nbias clk phb1 phb2 pha1 pha1_b soft fin hold hold_b wake fvc_phases
Xfvc vdd vss hold hold_b phb1 phb2 pha1 pha1_b soft fin vref vctrl vc_init sum vc fvc
Xtails vdd vss run nbias vc src_a src_b tails
Xcore vdd vss run nbias src_a src_b drn_a drn_b multivibrator
Xbuffer vdd vss run nbias drn_a drn_b clk clk_pad output_buffer

* WIRE LOADS
* fvc and opamp are drawn as separate cells, so the wire between them is estimated.
Cw_sum sum vss 10f ; about 100 um of m2 from the fvc's sum rail to the op-amp's input
.ends monoloop_analog
