* jitter: period jitter of the core at 10 MHz, estimated from .noise

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vdd nbias 5u
Rbias vdd nbias 10meg
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE
Ven en_src 0 pwl(0 0 20n 0 21n {vdd})
Xen en_src 0 0 vddb vddb run sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* One ideal source sets vc for the running core and the frozen copy alike, so the loop's own noise
* on vc is left out.
Vvc vc 0 dc 0.6 ac 1

* RUNNING CORE AND ITS LOAD
Xtails vdd 0 run nbias vc src_a src_b tails
Xcore vdd 0 run nbias src_a src_b drn_a drn_b multivibrator
Xbuffer vdd 0 run nbias drn_a drn_b clk clk_pad output_buffer
Xpad clk_pad 0 0 vddb vddb pad_out sky130_fd_sc_hd__clkbuf_4
Cpad clk_pad 0 50f

* FROZEN HALF CYCLE
* ngspice has no periodic noise analysis and its devices make no noise in transient, so the noise
* is taken by .noise on a copy of the core frozen in one half cycle.
* Side a conducts both tail currents, as it does while C_T ramps, and src_b is parked at vdd through
* a noiseless 1 GOhm resistor so pair_b stays off and src_b still follows src_a through C_T.
* Vsense carries tail_b's current alone, and Hsense turns it into a voltage for .noise.
Xfz_tails vdd 0 vdd nbias vc fz_src_a fz_tail_b tails
Vsense fz_src_a fz_tail_b 0
Hsense fz_ib 0 Vsense 1
Xfz_core vdd 0 vdd nbias fz_src_a fz_src_b fz_drn_a fz_drn_b multivibrator
Vpark fz_park 0 {vdd}
Rpark fz_park fz_src_b 1g noisy=0
Xfz_buffer vdd 0 vdd nbias fz_drn_a fz_drn_b fz_clk fz_clk_pad output_buffer
Xfz_pad fz_clk_pad 0 0 vddb vddb fz_pad_out sky130_fd_sc_hd__clkbuf_4
Cfz_pad fz_clk_pad 0 50f

.control
set num_threads=1
option noinit
save vdd clk_pad src_b vsense#branch fz_drn_a fz_drn_b fz_src_a fz_src_b

* BOOKKEEPING
* Declared in the const plot, where they survive each run's plot.
setplot const
let half = 0
let f_target = 10
let vc_now = 0.6
let vc_old = 0
let vc_next = 0
let f_old = 0
let f_now = 0
let step = 0
let done = 0
let slope = 0

op
let half = 0.5*v(vdd)
destroy all

* VC FOR 10 MHZ
* Secant search on the running core, over eight periods after ten settling ones, which cover the
* settling of the tails' gate-line filter. The first step assumes the typical slope of -18 MHz/V. vc stops at 0, where the tails reach their clamp, and a
* corner whose core cannot reach 10 MHz is taken at that top frequency instead. The last run also
* gives the ramp slope on src_b, at the middle of a falling ramp.
while done = 0
  alter vvc dc = $&vc_now
  tran 0.2n 3u 0 0.2n
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(clk_pad)=$&half rise=11
  meas tran t_last when v(clk_pad)=$&half rise=19
  if t_first <= 0
    echo "ERROR: core does not oscillate at vc = $&vc_now"
    quit 1
  end
  if t_last <= t_first
    echo "ERROR: core does not oscillate at vc = $&vc_now"
    quit 1
  end
  let f_now = 8/(t_last - t_first)/1e6
  echo "search: vc $&vc_now V gives $&f_now MHz"
  if abs(f_now - f_target) < 0.02
    let done = 1
  end
  if vc_now <= 0
    if f_now < f_target
      let done = 1
    end
  end

  if done = 1
    let ramp = v(src_b)
    let ramp_top = -1
    let ramp_bottom = -1
    meas tran ramp_top max ramp from=$&t_first to=$&t_last
    meas tran ramp_bottom min ramp from=$&t_first to=$&t_last
    let ramp_mid = 0.5*(ramp_top + ramp_bottom)
    let t_mid = -1
    meas tran t_mid when v(src_b)=$&ramp_mid fall=1 td=$&t_first
    if t_mid <= 0
      echo "ERROR: no falling ramp on src_b"
      quit 1
    end
    let v_early = -1
    let v_late = -1
    meas tran v_early find v(src_b) at=$&t_mid
    let t_late = t_mid + 10n
    meas tran v_late find v(src_b) at=$&t_late
    if v_early <= 0
      echo "ERROR: ramp measure failed"
      quit 1
    end
    if v_late <= 0
      echo "ERROR: ramp measure failed"
      quit 1
    end
    let slope = (v_early - v_late)/10n
  else
    if step = 0
      let vc_next = vc_now + (f_now - f_target)/18
    else
      let vc_next = vc_now + (f_target - f_now)*(vc_now - vc_old)/(f_now - f_old)
    end
    if vc_next < 0
      let vc_next = 0
    end
    let vc_old = vc_now
    let f_old = f_now
    let vc_now = vc_next
    let step = step + 1
    if step > 7
      echo "ERROR: no vc gives 10 MHz within eight runs"
      quit 1
    end
  end
  destroy all
end

* FROZEN OPERATING POINT
* The save list is dropped first, because .noise refuses to run under it.
delete all
op
let i_tail = i(vsense)
let v_gate_off = v(fz_drn_a) - v(fz_src_b)
setplot const
let i_tail = op1.i_tail
if op1.v_gate_off > 0
  echo "ERROR: pair_b is not held off in the frozen copy"
  quit 1
end
destroy all

* TAIL CURRENT NOISE
* The spectrum of tail_b's current is weighted by the half-period ramp, sinc^2(pi f T/2), and by the
* loop's high pass at 1/(2 pi tau), because the loop corrects slower noise. tau is the slowest
* corner's 2 us. The spectrum is far from flat (flicker noise reaches past 1 MHz, and the tails'
* gate line has a pole), so its 10 MHz level, printed for reference, would misjudge a filter on the
* gate line. The summary also shows that the degeneration resistor makes noise, which a silent kit
* resistor would not.
option sparse
noise v(fz_ib) vvc dec 50 10k 1g 1
let rdeg_noise = onoise_total_r.xfz_tails.xrdeg.rbody
setplot noise1
let npts = length(frequency)
let fhz = real(frequency)
let x = pi*fhz/(2e6*const.f_now)
let window = (sin(x)/x)^2
let highpass = fhz^2/(fhz^2 + (1/(2*pi*2e-6))^2)
let weighted = onoise_spectrum^2*window*highpass
let df = fhz[1,npts-1] - fhz[0,npts-2]
let area = mean(0.5*(weighted[1,npts-1] + weighted[0,npts-2])*df)*(npts - 1)
let i_psd_10mhz = onoise_spectrum[150]^2
setplot const
let i_area = noise1.area
let i_psd_10mhz = noise1.i_psd_10mhz
if i_area <= 0
  echo "ERROR: no tail current noise"
  quit 1
end
if noise2.rdeg_noise <= 0
  echo "ERROR: the degeneration resistor makes no noise"
  quit 1
end
destroy all

* THRESHOLD NOISE
* Noise of the off transistor's gate against its source, integrated from 1 kHz to 10 GHz
noise v(fz_drn_a, fz_src_b) vvc dec 20 1k 10g
setplot const
let v_threshold = noise2.onoise_total
destroy all

* PERIOD JITTER
* Each period holds two crossings. A crossing moves by the threshold noise over the ramp slope, and
* by the charge that tail_b's noise puts on C_T over the half-period ramp. Both are taken as
* independent. The figure leaves out the tail noise that the loop corrects, the comparator's and
* the buffer's own noise, and the loop's noise on vc. The threshold noise counts its flicker part
* in full at each crossing, and the frozen operating point ignores how the noise grows as pair_b
* turns on.
let period = 1e-6/f_now
let threshold_var = (v_threshold/slope)^2
let ramp_var = i_area*(period/2)^2/i_tail^2
let sigma = sqrt(2*(threshold_var + ramp_var))

* The ramp capacitance is the frozen tail current over the measured slope, so it holds the
* parasitics on src_b. One far from C_T means the frozen copy does not match the running core.
let c_ramp = i_tail/slope
if c_ramp < 0.8p
  echo "ERROR: ramp slope and frozen tail current disagree"
  quit 1
end
if c_ramp > 1.5p
  echo "ERROR: ramp slope and frozen tail current disagree"
  quit 1
end

let f_mhz = f_now
let vc_v = vc_now
let tail_ua = i_tail*1e6
let ramp_cap_pf = c_ramp*1e12
let tail_noise_pa_rthz = sqrt(i_area*period)*1e12
let tail_noise_10mhz_pa_rthz = sqrt(i_psd_10mhz)*1e12
let threshold_noise_uv = v_threshold*1e6
let threshold_jitter_ps = sqrt(threshold_var)*1e12
let ramp_jitter_ps = sqrt(ramp_var)*1e12
let period_jitter_pct = sigma/period*100
print f_mhz
print vc_v
print tail_ua
print ramp_cap_pf
print tail_noise_pa_rthz
print tail_noise_10mhz_pa_rthz
print threshold_noise_uv
print threshold_jitter_ps
print ramp_jitter_ps
print period_jitter_pct
.endc

.end
