fvc_block: FVC with the op-amp as integrator, clocked at the corner's top locked frequency

.param fclk=13.8e6 tper={1/fclk}

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 pwl(0 0 50n 0 51n {vdd})
Vref_s vref_s 0 1.0
Rref vref_s vref 1k
* vctrl is set from the replicas in .control before the transient
Vctrl_s vctrl_s 0 1.0
Rctrl vctrl_s vctrl 100
Iibias vdd ibias 5u
Ribias vdd ibias 10meg

* CLOCK
Vclk clk_in 0 pulse({vdd} 0 100n 0.2n 0.2n {tper/2-0.2n} {tper})
Xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
* vc_init is tied to vref as in the product top.
Xphases vdd vss run nbias clk phb1 phb2 pha1 pha1_b soft fin hold hold_b wake fvc_phases
Xfvc vdd vss hold hold_b phb1 phb2 pha1 pha1_b soft fin vref vctrl vref sum vc fvc
Xamp vdd vss run wake ibias nbias vss sum vc opamp

* LOADS
* one unit NMOS gate on nbias, and the tails' gate on vc
Xnbias_load vss nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Cvc_load vc vss 300f
Cw_sum sum vss 10f ; the wire between the drawn fvc and opamp, as in monoloop_analog

* REPLICAS OF R AND C_F
XRR1 rr_top rr1 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR6 rr5 rr6 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR7 rr6 rr7 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
XRR8 rr7 0 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
Vrr rr_top 0 1.0

XRC1 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC2 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC3 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC4 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC5 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC6 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC7 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XRC8 rc 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Vrc rc 0 dc 0 ac 1

XRI rci 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Vrci rci 0 dc 0 ac 1

.control
set num_threads=1
save vdd vc sum vctrl vref xfvc.plate_a xfvc.plate_b phb1 phb2 vrr#branch vrc#branch vrci#branch

* R AND C AT THIS CORNER
op
let r_kohm = -1e-3/i(vrr)
set r_value = "$&r_kohm"
ac lin 1 1meg 1meg
let cf_pf = 1e12*mag(i(vrc))/(2*pi*1e6)
let cint_pf = 12e12*mag(i(vrci))/(2*pi*1e6)
set cf_value = "$&cf_pf"
set cint_value = "$&cint_pf"

* The clock runs at the top locked frequency of this corner, 1.0 V/(R C_F Vref),
* so the integrator balances with vctrl at 1.0 V (13.8 MHz at fast).
let fclk = 1/($r_value*1e3*cf_pf*1e-12)
set fclk_value = "$&fclk"
alterparam fclk = $fclk_value
reset
let vctrl_v = 1.0
set vctrl_value = "$&vctrl_v"

* TRANSIENT
* 40 clock periods after the first edge, measured over the last 8
let ncycles = 8
let per = 1/fclk
let tend = 100n + 40*per
let tstart = tend - ncycles*per
let tstop = tend + per
tran 0.05n $&tstop 0 0.05n

let r_kohm = $r_value
let cf_pf = $cf_value
let cint_pf = $cint_value
let vctrl_v = $vctrl_value
let fclk = $fclk_value
let per = 1/fclk
let ncycles = 8
let tend = 100n + 40*per
let tstart = tend - ncycles*per
let half = 0.5*v(vdd)[0]
let failed = 0

* WHOLE WINDOW
let sum_min = 1e9
let plateb_min = 1e9
let vc_start = 1e9
let vc_end = 1e9
let ctrl_avg = 1e9
let sum_avg = 1e9
meas tran sum_min min v(sum) from=$&tstart to=$&tend
meas tran plateb_min min v(xfvc.plate_b) from=$&tstart to=$&tend
meas tran vc_start find v(vc) at=$&tstart
meas tran vc_end find v(vc) at=$&tend
meas tran ctrl_avg avg v(vctrl) from=$&tstart to=$&tend
meas tran sum_avg avg v(sum) from=$&tstart to=$&tend
if sum_min > 1e8 or plateb_min > 1e8 or vc_start > 1e8 or vc_end > 1e8 or ctrl_avg > 1e8 or sum_avg > 1e8
  let failed = failed + 1
end

* EACH CYCLE
* Levels are read 0.3 ns before the plate B switch gate crosses vdd/2,
* that is just before the switch starts to open.
let sum_end = 0
let sum_step = 0
let platea_err = -1
let platea_res = 0
let gap_min = 1
let gap_max = 0
let window_min = 1
let k = 1
while k <= ncycles
  let b1_fall = -1
  let b2_rise = -1
  let b2_fall = -1
  let b1_rise = -1
  let b1_next = -1
  meas tran b1_fall when v(phb1)=$&half fall=$&k td=$&tstart
  meas tran b2_rise when v(phb2)=$&half rise=1 td=$&b1_fall
  meas tran b2_fall when v(phb2)=$&half fall=1 td=$&b2_rise
  meas tran b1_rise when v(phb1)=$&half rise=1 td=$&b2_fall
  meas tran b1_next when v(phb1)=$&half fall=1 td=$&b1_rise
  if b1_fall < 0 or b2_rise < 0 or b2_fall < 0 or b1_rise < 0 or b1_next < 0
    let failed = failed + 1
  end
  let charge_end = b1_fall - 0.3n
  let dump_end = b2_fall - 0.3n
  let sum_at = 1e9
  let sum_charge_at = 1e9
  let platea_at = 1e9
  let vref_at = 1e9
  let platea_left = 1e9
  meas tran sum_at find v(sum) at=$&dump_end
  meas tran sum_charge_at find v(sum) at=$&charge_end
  meas tran platea_left find v(xfvc.plate_a) at=$&dump_end
  meas tran platea_at find v(xfvc.plate_a) at=$&charge_end
  meas tran vref_at find v(vref) at=$&charge_end
  if sum_at > 1e8 or sum_charge_at > 1e8 or platea_at > 1e8 or vref_at > 1e8 or platea_left > 1e8
    let failed = failed + 1
  end
  let sum_end = max(sum_end, abs(sum_at))
  let sum_step = max(sum_step, abs(sum_at - sum_charge_at))
  let platea_err = max(platea_err, abs(vref_at - platea_at))
  let platea_res = max(platea_res, abs(platea_left))
  let gap_min = min(gap_min, min(b2_rise - b1_fall, b1_rise - b2_fall))
  let gap_max = max(gap_max, max(b2_rise - b1_fall, b1_rise - b2_fall))
  let window_min = min(window_min, min(b2_fall - b2_rise, b1_next - b1_rise))
  let k = k + 1
end

if failed > 0
  echo "fvc_block: $&failed measurements failed"
  quit 1
end

* FIGURES
* charge_err_pct compares the charge taken from sum each cycle with C_F*Vref. It holds
* the sum_end term as well as charge injection and incomplete settling.
let q_cycle = per*(ctrl_avg - sum_avg)/(r_kohm*1e3) + cint_pf*1e-12*(vc_end - vc_start)/ncycles
let charge_err_pct = 100*(q_cycle/(cf_pf*1e-12*1.0) - 1)
let sum_end_mv = 1e3*sum_end
let sum_settle_mv = 1e3*sum_step
let sum_min_mv = 1e3*sum_min
let plateb_min_mv = 1e3*plateb_min
let platea_err_mv = 1e3*platea_err
let platea_res_mv = 1e3*platea_res
let gap_min_ns = 1e9*gap_min
let gap_max_ns = 1e9*gap_max
let window_pct = 100*window_min/per
let fclk_mhz = fclk/1e6
print r_kohm cf_pf cint_pf fclk_mhz
print sum_end_mv sum_settle_mv sum_min_mv plateb_min_mv platea_err_mv platea_res_mv
print gap_min_ns gap_max_ns window_pct charge_err_pct
.endc
.end
