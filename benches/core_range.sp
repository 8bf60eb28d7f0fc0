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
* The loop's own R segments and C_F units, so that the lock points follow the fvc's geometry
.include benches/replica.inc

.control
set num_threads=1
save clk_pad vdd vrrep#branch vcrep#branch

* REPLICA R AND C
* R is taken at each end of the control range, as the loop decks take it at their own control voltage.
alter vrrep dc = 1.0
op
let half = 0.5*v(vdd)
let supply = v(vdd)
let r_hi = -1.0/i(vrrep)
set half = "$&half"
set supply = "$&supply"
set r_hi = "$&r_hi"
alter vrrep dc = 0.2
op
let r_lo = -0.2/i(vrrep)
set r_lo = "$&r_lo"
ac lin 1 1meg 1meg
let c_rep = imag(-i(vcrep))/(2*pi*1e6)
let c_rep_real = real(c_rep)
set c_rep = "$&c_rep_real"
setplot const
let r_kohm = $r_hi/1e3
let r_lo_kohm = $r_lo/1e3
let c_f_pf = $c_rep*1e12
let f_lock_hi = 1.0/($r_hi*$c_rep*1.0)/1e6
let f_lock_lo = 0.2/($r_lo*$c_rep*1.0)/1e6
print r_kohm r_lo_kohm c_f_pf f_lock_hi f_lock_lo
if r_kohm <= 0
  echo "ERROR: replica resistor gave no current"
  quit 1
end
if r_lo_kohm <= 0
  echo "ERROR: replica resistor gave no current"
  quit 1
end
if c_f_pf <= 0
  echo "ERROR: replica capacitor gave no current"
  quit 1
end

* TUNING CURVE
* Ten periods of clk_pad after 2 us, which cover the settling of the tails' gate-line filter. Rising
* edges after the wait are counted first. A point with fewer than 12 in the first 12 us runs again
* for 40 us with an 8 us wait, because near the floor the period is up to 5 us and the gate line
* takes several us to settle at that current. The period is then taken over the edges there are,
* and a point with fewer than 3 is taken as stopped (f = 0). The count keeps meas from failing
* there. The last point is the floor, with vc at the supply, as far as the integrator can drive it.
let vcs = vector(10)
compose vcs values 0 0.3 0.5 0.65 0.8 0.95 1.1 1.25 1.4 0
let npts = length(vcs)
let vcs[npts-1] = $supply
let fmhz = vector(npts)*0
let k = 0
while k < npts
  let vnow = vcs[k]
  alterparam vc_v = $&vnow
  set stop_text = 12u
  set wait_text = 2u
  let tries = 0
  while tries < 2
    reset
    tran 0.5n $stop_text 0 1n
    let above = v(clk_pad) gt $half
    let last = length(above) - 1
    let prior = length(above) - 2
    let now_high = above[1,$&last]
    let was_high = above[0,$&prior]
    let settled = time[1,$&last] gt $wait_text
    let rises = now_high*(1 - was_high)*settled
    let edges = mean(rises)*length(rises)
    let tries = tries + 1
    if edges >= 12
      let tries = 2
    else
      if tries < 2
        destroy all
        set stop_text = 40u
        set wait_text = 8u
      end
    end
  end
  if edges >= 3
    let final = edges
    if edges >= 12
      let final = 11
    end
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(clk_pad)=$half rise=1 td=$wait_text
    meas tran t_stop when v(clk_pad)=$half rise=$&final td=$wait_text
    if t_start <= 0
      echo "ERROR: edge measure failed at vc = $&vnow"
      quit 1
    end
    if t_stop <= t_start
      echo "ERROR: edge measure failed at vc = $&vnow"
      quit 1
    end
    let fmhz[k] = (final - 1)/(t_stop - t_start)/1e6
  end
  let fnow = fmhz[k]
  echo "point vc = $&vnow f_mhz = $&fnow"
  destroy all
  let k = k + 1
end
let floor_mhz = fmhz[npts-1]

* LOCKED POINTS BY INTERPOLATION
* The curve falls with vc, so the first segment that brackets a frequency gives its vc. A segment
* that ends on a stopped point brackets nothing, because the core does not run there.
let vc_hi = -1
let vc_lo = -1
let k = 0
while k < npts - 1
  let fa = fmhz[k]
  let fb = fmhz[k+1]
  if vc_hi < 0
    if fa >= f_lock_hi
      if fb < f_lock_hi
        if fb > 0
          let vc_hi = vcs[k] + (f_lock_hi - fa)*(vcs[k+1] - vcs[k])/(fb - fa)
        end
      end
    end
  end
  if vc_lo < 0
    if fa >= f_lock_lo
      if fb < f_lock_lo
        if fb > 0
          let vc_lo = vcs[k] + (f_lock_lo - fa)*(vcs[k+1] - vcs[k])/(fb - fa)
        end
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
let floor_ratio = floor_mhz/f_lock_lo
print vc_top_v
print headroom_v
print clamp_ratio
print f_clamp_mhz
print kv_mhz_per_v
print floor_mhz
print floor_ratio
.endc

.end
