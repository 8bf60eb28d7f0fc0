* core_range: tails and multivibrator tuning range, loaded by the output buffer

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
.param vc_v=0
Vvc vc_src 0 {vc_v}
Rvc vc_src vc 1k

* CORE AND ITS LOAD
Xtails vdd 0 run nbias vc src_a src_b tails
Xcore vdd 0 run nbias src_a src_b drn_a drn_b multivibrator
Xbuffer vdd 0 run nbias drn_a drn_b clk clk_pad output_buffer
Xpad clk_pad 0 0 vddb vddb pad_out sky130_fd_sc_hd__clkbuf_4
Cpad clk_pad 0 50f

* FVC REPLICAS
* R sized for 200 kOhm at typical (w = 1 um until the FVC fixes its geometry), C_F as eight 62.5 fF units
Vres res_top 0 dc 1.0
Xres res_top 0 0 sky130_fd_pr__res_high_po w=1 l=613.6
Vcap cap_top 0 dc 0 ac 1
Xcf1 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf2 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf3 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf4 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf5 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf6 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf7 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
Xcf8 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.control
set num_threads=1
save clk_pad vdd vres#branch vcap#branch

* REPLICA R AND C
op
let half = 0.5*v(vdd)
let supply = v(vdd)
let r_rep = -1.0/i(vres)
set half = "$&half"
set supply = "$&supply"
set r_rep = "$&r_rep"
ac lin 1 1meg 1meg
let c_rep = imag(-i(vcap))/(2*pi*1e6)
let c_rep_real = real(c_rep)
set c_rep = "$&c_rep_real"
setplot const
let r_kohm = $r_rep/1e3
let c_f_pf = $c_rep*1e12
let f_lock_hi = 1.0/($r_rep*$c_rep*1.0)/1e6
let f_lock_lo = 0.2/($r_rep*$c_rep*1.0)/1e6
print r_kohm c_f_pf f_lock_hi f_lock_lo
if r_kohm <= 0
  echo "ERROR: replica resistor gave no current"
  quit 1
end
if c_f_pf <= 0
  echo "ERROR: replica capacitor gave no current"
  quit 1
end

* TUNING CURVE
* Ten periods of clk_pad after 2 us, which cover the settling of the tails' gate-line filter. Rising
* edges after 2 us are counted first, and a point with fewer than 12 in the last 10 us is taken as
* stopped (f = 0), which is expected at the top of the vc range. The count keeps meas from failing
* there.
let vcs = vector(9)
compose vcs values 0 0.3 0.5 0.65 0.8 0.95 1.1 1.25 1.4
let npts = length(vcs)
let fmhz = vector(npts)*0
let k = 0
while k < npts
  let vnow = vcs[k]
  alterparam vc_v = $&vnow
  reset
  tran 0.5n 12u 0 1n
  let above = v(clk_pad) gt $half
  let last = length(above) - 1
  let prior = length(above) - 2
  let now_high = above[1,$&last]
  let was_high = above[0,$&prior]
  let settled = time[1,$&last] gt 2u
  let rises = now_high*(1 - was_high)*settled
  let edges = mean(rises)*length(rises)
  if edges >= 12
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(clk_pad)=$half rise=1 td=2u
    meas tran t_stop when v(clk_pad)=$half rise=11 td=2u
    if t_start <= 0
      echo "ERROR: edge measure failed at vc = $&vnow"
      quit 1
    end
    if t_stop <= t_start
      echo "ERROR: edge measure failed at vc = $&vnow"
      quit 1
    end
    let fmhz[k] = 10/(t_stop - t_start)/1e6
  end
  let fnow = fmhz[k]
  echo "point vc = $&vnow f_mhz = $&fnow"
  destroy all
  let k = k + 1
end

* LOCKED POINTS BY INTERPOLATION
* The curve falls with vc, so the first segment that brackets a frequency gives its vc.
let vc_hi = -1
let vc_lo = -1
let k = 0
while k < npts - 1
  let fa = fmhz[k]
  let fb = fmhz[k+1]
  if vc_hi < 0
    if fa >= f_lock_hi
      if fb < f_lock_hi
        let vc_hi = vcs[k] + (f_lock_hi - fa)*(vcs[k+1] - vcs[k])/(fb - fa)
      end
    end
  end
  if vc_lo < 0
    if fa >= f_lock_lo
      if fb < f_lock_lo
        let vc_lo = vcs[k] + (f_lock_lo - fa)*(vcs[k+1] - vcs[k])/(fb - fa)
      end
    end
  end
  let k = k + 1
end
if vc_hi < 0
  echo "ERROR: no vc gives the locked frequency for Vctrl = 1.0 V"
  quit 1
end
if vc_lo < 0
  echo "ERROR: no vc gives the locked frequency for Vctrl = 0.2 V"
  quit 1
end
if fmhz[0] <= 0
  echo "ERROR: no oscillation at vc = 0"
  quit 1
end

* FIGURES
let vc_top_v = vc_hi
let headroom_v = $supply - vc_lo
let f_clamp_mhz = fmhz[0]
let clamp_ratio = f_clamp_mhz/f_lock_hi
let kv_mhz_per_v = (f_lock_hi - f_lock_lo)/(vc_lo - vc_hi)
print vc_top_v
print headroom_v
print clamp_ratio
print f_clamp_mhz
print kv_mhz_per_v
.endc

.end
