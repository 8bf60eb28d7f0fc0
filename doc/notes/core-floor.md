# Core floor

The tails now source a fixed floor of about 0.1 uA into their NMOS diode, past the difference I_top less I_vi, so the tail current never falls below about 0.4 uA a side. The multivibrator's cross-coupled pull-ups draw through a limiter that passes a share of the clamp current, so the core also runs at that current. With vc at the supply the core runs at 0.22 to 0.80 MHz over the three corners, between 0.14 and 0.30 times the locked frequency at 0.2 V control.

## The fault

With vctrl at 0 V the loop wants no clock at all, so the integrator drives vc up until I_vi exceeds I_top. The tail current then fell to zero and the core stopped, and with no clock the FVC removed no charge, so vc stayed there. The product top at tt with vctrl at 0 V and en raised at 0.5 us gave 16 rising edges on clk_pad and stopped high at 4.86 us (a run made before this change and not repeated here).

core_range shows the same thing in its shortest form. With the committed tails and multivibrator, the points at vc = 1.25 V, 1.4 V and the supply give no edges at tt, slow and fast (the last of these from the floor run added to the deck below). At slow the locked point for 0.2 V control was found only because the interpolation ran from 2.25 MHz at 1.1 V to the stopped point at 1.25 V.

## Design

### Floor current

Xfloor copies the 5 uA reference unit at 1/48 (lvt PMOS, w = 0.42, l = 5) and sources about 0.1 uA into ngate, the tails' diode, through Xfloor_sw, which is off while run is low. Injected there, the floor adds to whatever the difference node delivers and does not depend on vc. The loop sees it as a small offset in I_diff and moves vc a little higher at the 0.2 V lock.

### Pull-up limit

A floor alone did not work, because the multivibrator did not run at that current. Below 0.30 to 0.35 uA of diode current at fast (about 1.2 uA a tail, 1.3 to 1.5 MHz) the pull-up of the side that should take over carried that side's whole tail from vdd. Its drain stayed high, both sides conducted in steady state, and the core stopped (scratch decks with an ideal current into ngate and vc at the supply). That onset reaches the 1.46 MHz that the loop needs at 0.2 V control at ff_rc_high, so without a change in the multivibrator the floor could not sit below the lowest locked frequency at every corner.

The pull-ups now share a source node, pull_top, fed by Xlimit (lvt PMOS, w = 40). Xlimit mirrors Xsense_diode (w = 8), which carries the current of two small copies of the clamps (Xsense_a and Xsense_b, w = 2, gate at vdd, source on the drain, in the clamps' wells). The limit therefore scales with the tail current. At high current it passes what the pull-ups need to return the released drain to vdd, and at low current it cannot carry a whole tail. At fast the core now runs down to a diode current between 0.03 and 0.05 uA, and at fs down to 0.03 uA at least, so the 0.1 uA floor has at least twice the current it needs.

## Figures

Every figure below is schematic. core_range holds the tails, the multivibrator, the output buffer and the pad driver's kit cell. The signed-off corners were run with

```
signoff sim signoff/monoloop.toml core_range --corner CORNER
```

and the crossings with the configuration that `make crossings` writes (build/crossings/crossings.toml), `signoff sim build/crossings/crossings.toml core_range --corner CROSSING`. The "before" figures are the committed design and the committed deck, with its old replica resistor.

| Corner | Floor (MHz) | Floor over the 0.2 V lock | vc at top (V) | Headroom (V) | Clamp ratio | Clamp (MHz) | \|Kv\| (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt, before | 0 | 0 | 0.645 | 0.716 | 1.333 | 13.35 | 18.2 |
| tt | 0.346 | 0.173 | 0.666 | 0.694 | 1.368 | 13.68 | 18.2 |
| slow, before | 0 | 0 | 0.671 | 0.474 | 1.288 | 10.07 | 13.2 |
| slow | 0.221 | 0.142 | 0.691 | 0.454 | 1.324 | 10.29 | 13.1 |
| fast, before | 0 | 0 | 0.628 | 0.923 | 1.491 | 19.49 | 24.4 |
| fast | 0.797 | 0.304 | 0.657 | 0.882 | 1.542 | 20.19 | 23.8 |
| ss_1v98_0c, before | 0 | 0 | 0.704 | 0.828 | 1.352 | 10.56 | 13.9 |
| ss_1v98_0c | 0.239 | 0.154 | 0.723 | 0.809 | 1.390 | 10.81 | 13.9 |
| ff_1v62_85c, before | 0 | 0 | 0.607 | 0.573 | 1.435 | 18.76 | 23.8 |
| ff_1v62_85c | 0.870 | 0.332 | 0.637 | 0.532 | 1.487 | 19.47 | 23.3 |
| ss_rc_low, before | 0 | 0 | 0.700 | 0.391 | 1.280 | 17.91 | 21.2 |
| ss_rc_low | 0.277 | 0.100 | 0.720 | 0.380 | 1.320 | 18.37 | 21.4 |
| ff_rc_high, before | 0 | 0 | 0.556 | 1.031 | 1.437 | 10.49 | 14.9 |
| ff_rc_high | 0.580 | 0.396 | 0.598 | 0.930 | 1.521 | 11.13 | 12.9 |
| sf, before | 0 | 0 | 0.602 | 0.790 | 1.345 | 13.47 | 19.6 |
| sf | 0.371 | 0.185 | 0.663 | 0.770 | 1.547 | 15.47 | 21.8 |
| fs, before | 0 | 0 | 0.693 | 0.639 | 1.347 | 13.49 | 17.1 |
| fs | 0.432 | 0.216 | 0.720 | 0.576 | 1.384 | 13.84 | 15.9 |

A "before" floor of 0 means that the committed design stopped at vc = 1.25 V or lower (1.1 V at sf and ff_rc_high, 1.4 V at ss_rc_low), where the committed deck had its last points. At slow, ss_1v98_0c, sf and fs the 0.2 V lock point lay on a segment that ended on a stopped point, and at ff_rc_high the last running point, 1.447 MHz at 0.95 V, was only 1 % below the 1.460 MHz lock.

The rows core_vc_top (at least 0.3 V), core_headroom (at least 0.25 V) and core_clamp (at least 1.2) hold at every corner and crossing. The lowest headroom is still at ss_rc_low (0.380 V), and the highest floor ratio is at ff_rc_high (0.396). The highest clamp is 20.19 MHz at fast, under the 20.3 MHz from which the ready count was chosen. The clamp rises by 2 to 4 % at the signed-off corners because the limited pull-up returns the released drain a little later, which shortens the swing on C_T. At sf it rises by 15 %, where the weak PMOS limit leaves the released drain up to 77 mV below vdd.

### Loop and product top

| Run | Before | Now | CPU before, now |
|---|---|---|---|
| accuracy, tt, error at 0.2, 0.6 and 1.0 V | 0.0427, -0.0172, -0.0789 % | 0.0441, -0.0154, -0.0773 % | 282 s, 269 s |
| product top, tt, vctrl 0 V, en at 0.5 us | 16 rising edges on clk_pad, stopped high at 4.86 us | 23 rising edges in 25 us, last period 2.78 us (0.36 MHz), clk_out passing every edge from the ninth | 465 s |

The accuracy run is the accuracy bench at tt (fvc and opamp extracted). The product top run is a scratch deck built like benches/function.sp, with the committed logic netlist, run to 25 us. There vc rose from 1.0 V to 1.51 V at 25 us and was still climbing at about 16 mV/us, and the clock period approached the tt floor.

## Supply current

The current bench now runs the loop with the logic and the POR on vdd, clocked by clk_pad, and clk_out drives the customer load (a kit clock buffer and 50 fF). The loop's run still comes from the bench, so that the lock preset starts it from the operating point. The logic's enable rises at 10 ns, after an operating point in which every register is held in its clear, and the deck fails when clk_out misses a clock edge of the window. It keeps reltol 1e-4 and KLU, as the other decks with the logic's kit cells do.

| Run (current bench, tt) | idd_ua | CPU |
|---|---|---|
| committed deck and blocks (loop alone, logic's roots on the bench supply) | 233.15 uA | 102 s |
| committed deck, new tails and multivibrator | 232.91 uA | 94 s |
| new deck, with the logic, the POR and clk_out's load | 238.08 uA | 554 s |
| new deck at reltol 3e-4 and trtol 3, without KLU | 238.08 uA | 625 s |

These runs, the accuracy runs and the product top run used a copy of signoff/monoloop.toml whose schematics hold the committed logic netlist (ports clk, en, por_n, run, ready, clk_out, vdd, vss) and POR. CPU is the user time of one ngspice process on a shared machine. The logic, the POR and the clk_out driver add about 5.2 uA at 10 MHz. The logic's kit cells make the run 5.4 times longer, and the looser tolerance did not make it shorter.

## core_range deck

- The lock points now come from benches/replica.inc, the loop's own eight R segments and C_F units, in place of one w = 1, l = 613.6 resistor. R is read at 1.0 V and at 0.2 V across it.
- A point with fewer than 12 rising edges in its first 12 us runs again for 40 us and is read over the edges it has, so that points near the floor are measured rather than taken as stopped.
- A tenth point with vc at the supply gives the floor (floor_mhz) and its ratio to the locked frequency at 0.2 V control (floor_ratio).
- A segment that ends on a stopped point no longer brackets a locked frequency, because the core does not run there.

The replica moved the figures of the committed design by up to 0.5 %:

| Corner | R (kOhm), old replica, loop's replica | vc at top (V) | Headroom (V) | Clamp ratio |
|---|---|---|---|---|
| tt | 199.69, 200.01 | 0.6452, 0.6461 | 0.7156, 0.7155 | 1.3329, 1.3355 |
| slow | 221.99, 223.05 | 0.6711, 0.6744 | 0.4741, 0.4736 | 1.2884, 1.2942 |
| fast | 177.87, 177.56 | 0.6281, 0.6271 | 0.9229, 0.9231 | 1.4908, 1.4864 |

The slow figures with the loop's replica were read with the stopped-point rule turned off, since the committed design stops before its 0.2 V lock point there.

## Attempts that failed

- **Floor current alone.** The onset at fast above (1.3 to 1.5 MHz) reaches ff_rc_high's lowest lock. A floor clear of it would have left about 1.4 times between floor and lock at fast and no lock at 0.2 V at ff_rc_high.
- **Weaker pull-ups.** Pull-ups of w = 1, l = 0.7 (half the strength) ran at fast down to 0.08 uA, but the core sat balanced and did not oscillate at sf at high current, where the pull-ups supply the gain that the clamps take away. w = 0.84, l = 1 failed the same way at sf and w = 0.42, l = 1 even at fast, and a pair of w = 30 or 40 did not restore the gain.
- **Limit with w = 1 copies.** The copies sat at a lower drain-source voltage than the clamps and carried only a fifth to a third of their nominal share. The limit was then too weak at high current, the released drain never reached vdd at ss_rc_low, and the clamp there rose from 17.9 to 21.8 MHz.
- **A wider limit (w = 56).** Its leakage at fast and 85 C carried a 0.2 uA tail on its own, and the core stopped again at 0.05 uA of diode current.
- **A wider sense diode and limit (16 and 80).** At ss_rc_low both drains stayed near 1 V with a small fast ripple, and the core never switched fully.
- **w = 4 copies.** Once the released drain rises past sense, a copy conducts backwards from it. With w = 4 this held the released drain 150 mV below vdd at sf and raised the clamp there to about 19 MHz. The w = 2 copies leave 77 mV.

## Other benches

| Bench | Corner | Committed blocks | Now |
|---|---|---|---|
| jitter, period_jitter_pct (stretch) | tt | 0.0999 % | 0.0999 % |
| jitter, period_jitter_pct (stretch) | fast | 0.1234 % | 0.1246 % |
| start, start_sum_low | tt | -0.1084 V | -0.1084 V |
| opamp_pm | fast | 55.54 deg | 55.54 deg |

All four are schematic apart from the extracted fvc and opamp. The jitter figure at tt before is the one in signoff/pending. The committed blocks give the same 55.5 deg at fast, against 59.7 deg in the last whole run in the README, so that drop came with an earlier commit and not with this change.

## Not run

- The loop benches other than accuracy and current at tt, and the product top's function, disable and power-up benches.
- The floor and the pull-up limit have not been run with mismatch.
- jitter at slow, start at slow and fast, and opamp_pm at tt and slow.
