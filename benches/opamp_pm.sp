integrator op-amp phase margin into the fvc, tails and core, both flip phases

* INPUTS, enabled from the start
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vctrl ctrl_src 0 0.6
Rctrl ctrl_src vctrl 100
Vref ref_src 0 1.0
Rref ref_src vref 1k
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Xen vddb 0 0 vddb vddb run sky130_fd_sc_hd__buf_2

* LOOP WITH A PROBE AT THE OP-AMP OUTPUT
Xopamp vdd 0 run wake ibias nbias 0 sum amp_out opamp
Vprobe vc amp_out dc 0 ac 0
Iprobe 0 vc dc 0 ac 0
Xphases vdd 0 run nbias clk phb1 phb2 pha1 pha1_b soft fin hold hold_b wake fvc_phases
Xfvc vdd 0 hold hold_b phb1 phb2 pha1 pha1_b soft fin vref vctrl vref sum vc fvc
Xtails vdd 0 run nbias vc src_a src_b tails
Xcore vdd 0 run nbias src_a src_b drn_a drn_b multivibrator
Xbuffer vdd 0 run nbias drn_a drn_b clk_core clk_pad output_buffer
Xpad vddb 0 clk_pad pad_load
Cw_sum sum 0 10f ; the wire between the drawn fvc and opamp, as in monoloop_analog

* The flip phase is held from a bench clock so that each phase's load is seen.
.param clk_level=0
Vclk clk_src 0 {clk_level*vdd}
Xclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2

* DC servo: holds vc at 0.8 V through an inductor that is open at the crossover.
Lservo vc servo 1e6
Vservo servo sum 0.8

.include benches/pad_load.inc

.control
set num_threads=1
let pm = vector(2)
let fc = vector(2)
let levels = vector(2)
let levels[1] = 1
let k = 0
while k < 2
  let level = levels[k]
  alterparam clk_level = $&level
  reset
  alter Vprobe acmag = 1
  alter Iprobe acmag = 0
  ac dec 20 1k 1g
  let tv = -v(amp_out)/v(vc)
  set voltage_plot = $curplot
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 20 1k 1g
  let back = i(vprobe)
  let ti = back / (1 - back)
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac f_cross when loop_db=0 fall=1
  meas ac phase_cross find loop_deg at=f_cross
  let pm[k] = 180 + phase_cross
  let fc[k] = f_cross
  destroy all
  let k = k + 1
end
let pm_deg = vecmin(pm)
let crossover_mhz = vecmin(fc) / 1e6
print pm_deg crossover_mhz
.endc
.end
