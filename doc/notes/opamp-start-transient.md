# Op-amp start transient at enable

When run rises, the FVC's reset hold now stays on until the op-amp's first stage is up, and the op-amp's driver is diode-connected for that time. The loop is released with n1 at its own operating point, so sum stays within the normal dump undershoot (about -0.1 V) from enable on.

## Cause

nbias reaches its level about 50 ns after run rises, and the ten output loads start to sink 50 uA at once. The first stage needs 0.7 to 0.8 us at every corner. 5 uA must charge its sink gates (nsink, about 3 pF), and then the 5 uA left over on each side pulls the fold nodes down from about 1.2 V. Until then n1 stays near vdd, where Xoff_n1 left it, and the driver is off.

The hold used to let go with run, so nothing held vc and sum during that time. The loads pulled vc from 1.0 V down to between 0 and 0.17 V, C_int took sum with it, and the junctions on sum clamped it near -0.65 V until the first stage took over, about 0.8 us later.

## Fix

We hold the loop until the first stage is up, and we keep the op-amp's second stage at its own operating point while it waits.

- **Wake delay** (fvc_phases). ramp (about 1.7 pF of gate) is precharged while run is low and discharged by four 5 uA units in series on nbias, about 1 uA. awake rises when ramp crosses the inverter threshold, 1.48 us after run at slow, 1.60 us at tt and 1.74 us at fast. That is about twice the first stage's wake time at every corner, and both track ibias and the gate oxide.
- **Hold** (fvc_phases). hold (XRS and XRVN) is NAND(run, awake), so it stays on until awake and still comes on at once when run falls. hold_b (XRVP) now follows run alone. With vc_init on vdd, XRVP alone would pull vc up against the diode-connected driver and turn it off.
- **Wake switch** (opamp, one device). wake is high while run is high and awake is not. It closes Xwake_sw (NMOS, W = 2, L = 0.15) from n1 to out, so the driver is diode-connected against its loads and vc sits at the driver's level (0.55 to 1.1 V over corners) rather than being pulled down. At release n1 is within about 50 mV of its operating point in the running loop, where a delay alone left it 0.5 V away at fast.

A delay alone is not enough. While the hold is on, the awake op-amp runs open loop and its first stage rails n1 against the hold. At fast n1 sat at 1.73 V with the driver off, and at release the loads pulled vc and sum down by 0.36 V before the first stage caught up.

| Block | Change |
|---|---|
| fvc_phases | new ports nbias (in) and wake (out); WAKE DELAY section (Xwake_pre, Xwake_s1 to Xwake_s4, Xwake_c, Xwake); Xhold is now a NAND of run and awake, Xhold_b is driven from run_b, new Xwake_out and Cw_wake |
| opamp | new port wake after run; new device Xwake_sw (n1, wake, out) |
| monoloop_analog, fvc_block.sp, opamp_pm.sp | fvc_phases and opamp instances take nbias and wake |
| opamp_block.sp, opamp_offset.sp | wake tied to ground |

The delay and the switch draw no current once the loop runs. ramp sits at 0 V, and the switch is off.

## Results

The start bench (benches/start.sp) runs the whole analog loop from enable at Vctrl = 0.6 V for 4 us and prints the lowest summing node voltage. Its row, start_sum_low, asks for at least -0.3 V at every corner. Command: `signoff sim signoff/monoloop.toml start --corner X`, schematic.

| Corner | sum_min_v before | delay alone | after | vc_min_v after | release_us after |
|---|---|---|---|---|---|
| tt | -0.652 V | -0.121 V | -0.098 V | 0.77 V | 1.60 |
| slow | -0.669 V | -0.119 V | -0.123 V | 0.55 V | 1.48 |
| fast | -0.626 V | -0.361 V | -0.088 V | 0.77 V | 1.74 |

After the fix the lowest point is an ordinary dump or the first vc step at enable, not the release. At Vctrl = 0.2 and 1.0 V (`--at vctrl_v=...`) it stays between -0.087 and -0.123 V at every corner.

Other benches after the fix, schematic:

| Bench | Before | After |
|---|---|---|
| fvc_block, tt | sum_min_mv -61.2, every row met | -61.2, every row met |
| opamp_pm, tt | 74.0 deg | 73.7 deg |
| opamp_block, tt | a0 103.2 dB, gbw 47.7 MHz, offset 0.044 mV | unchanged |
| settle, slow | 10.37 us, ringing 0.27 % | 11.47 us, ringing 0.26 % |

The wait adds about 1.1 us to the settle figure at slow, which leaves 8.5 us of margin. The drawn op-amp already carries the wake switch and its pin, and LVS of fvc and opamp passes against these schematics (`signoff run signoff/core.toml --only lvs`). With the tails' gate-line filter as well and fvc and opamp taken from their extracted layouts, start reads -0.091, -0.116 and -0.083 V at tt, slow and fast, opamp_pm 64.1 deg at tt, and settle 9.94 us at slow and 5.64 us at fast.

## Open points

- With vc_init at vss (the startup bench), vc is held low during the wait, the driver is fully on at release, and sum rises to about +0.68 V at fast before the loop pulls it back. That direction forward-biases no junction on sum. With vc_init at vdd sum stays above -0.12 V.
- The startup bench at slow failed on its 0.05 % window check before (init_vss, halves 0.175 % apart) and after the fix (init_vdd 0.061 % with the extracted core), because its window opened 12 us after enable while the loop was still settling. The loop benches were reworked for CI time in the same change, and the startup bench now runs 30 us after enable and judges its last 10 us (doc/notes/ci-time.md).
