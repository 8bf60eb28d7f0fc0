# Block benches at the crossings of the ranges

The three signed-off corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, hot and low passives. We ran the shortest bench of each block once at the crossings that the specification's ranges also allow, outside CI: `make crossings` (benches/crossings.py, four jobs, 2026-12-24, on the commit that drew the core, 2b020a5). fvc and opamp are simulated from their extracted layouts, every other block from its schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v98_0c | ss | 1.98 V | 0 C | high |
| ff_1v62_85c | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | 0 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## What missed

- **ss_rc_low, core range.** Low R and C_F put the locked frequency at 1.0 V control at 14.0 MHz (13.9 MHz by the fvc bench's replicas), while slow transistors at 1.62 V and 0 C clamp the core at 12.35 MHz. No vc reaches it, so the loop cannot lock over the top 12 % of the control range there. The 0.2 V end (2.8 MHz) is inside the range. Mending it needs about 1.2 times more I_top at slow without raising |Kv| at fast, where the sampled loop's gain per cycle is already near its 0.45 bound. It was listed in signoff/pending until I_top became V_GS/R of an lvt device less a fixed 2 uA (doc/notes/core-range-crossing.md). With that, core_range at ss_rc_low gives vc 0.700 V at the top, 0.39 V of headroom and a clamp of 17.89 MHz, 1.279 times the locked top, and the other crossings hold (`signoff sim build/crossings/crossings.toml core_range --corner CROSSING`, 2026-12-25). The table below is from the earlier run and was not regenerated.
- **ff_1v62_85c and ss_rc_low, FVC settling.** The dump step left on sum at the end of the dump phase is 0.68 and 0.71 mV against 0.25 mV. Both crossings clock the FVC near its highest rate (13.1 and 13.9 MHz) with the op-amp on 1.62 V, where the fast corner runs the same rate on 1.98 V and passes. The op-amp's GBW there is 42.6 and 50.7 MHz, so GBW alone does not explain it, and the low supply is what the two share. The cause is not analysed yet. The budget gives the term 0.09 % at 13.8 MHz. At 0.7 mV it is about 0.14 % at 1.0 V control. Listed in signoff/pending (crossing_fvc_sum_settled).
  After the op-amp's second stage went to 65 uA with Rz of 4.5 um (doc/notes/dump-settling-extracted.md) these crossings were run again for fvc_block and opamp_block alone, with the crossing configuration that `make crossings` writes (`signoff sim build/crossings/crossings.toml fvc_block opamp_block --corner CROSSING`). fvc_sum_settled is now 0.023 mV at ff_1v62_85c, 0.12 mV at ss_rc_low and 0.012 mV at ff_rc_high, all met. opamp_gbw at ff_rc_high is 37.03 MHz, still missed. The table below is from the earlier run and was not regenerated.
- **ff_rc_high, op-amp GBW.** 37.0 MHz against 40 MHz, because high capacitors raise the Miller capacitor by about 15 % while the fast corner's gm is not higher at the same bias. The GBW term of the accuracy budget grows from 0.23 % to about 0.25 % at 1.0 V. Listed (crossing_opamp_gbw).

After each phase delay became one long inverter pair (doc/notes/phase-delay-pairs.md), fvc_block was run again at every crossing (`signoff sim build/crossings/crossings.toml fvc_block --corner CROSSING`, 2026-12-25) and met every row there. The gap runs from 1.27 ns (ff_rc_high) to 2.14 ns (ss_rc_low), the dump step left on sum is at most 0.134 mV (ss_rc_low), and the dump window is at least 46.9 % (ss_rc_low). The table below holds the earlier chains' figures and was not regenerated.

Every other row holds at every crossing, including the start transient (start_sum_low, -0.08 to -0.11 V) and the buffer edges.

## Table

Written by `python3 benches/crossings.py --from-logs` from the logs of that run.

| Bench | Crossing | Row | Verdict | Figure |
|---|---|---|---|---|
| core_range | ss_1v98_0c | core_vc_top | met | 0.7148835 V (at least 0.3) at ss_1v98_0c |
| core_range | ss_1v98_0c | core_headroom | met | 0.8212221 V (at least 0.25) at ss_1v98_0c |
| core_range | ss_1v98_0c | core_clamp | met | 1.371304 (at least 1.2) at ss_1v98_0c |
| core_range | ff_1v62_85c | core_vc_top | met | 0.6156506 V (at least 0.3) at ff_1v62_85c |
| core_range | ff_1v62_85c | core_headroom | met | 0.6120512 V (at least 0.25) at ff_1v62_85c |
| core_range | ff_1v62_85c | core_clamp | met | 1.454967 (at least 1.2) at ff_1v62_85c |
| core_range | ss_rc_low | core_vc_top | not measured | 1 of 1 runs gave no value: at ss_rc_low, ngspice: ERROR: no vc gives the locked frequency for Vctrl = 1.0 V |
| core_range | ss_rc_low | core_headroom | not measured | 1 of 1 runs gave no value: at ss_rc_low, ngspice: ERROR: no vc gives the locked frequency for Vctrl = 1.0 V |
| core_range | ss_rc_low | core_clamp | not measured | 1 of 1 runs gave no value: at ss_rc_low, ngspice: ERROR: no vc gives the locked frequency for Vctrl = 1.0 V |
| core_range | ff_rc_high | core_vc_top | met | 0.9119146 V (at least 0.3) at ff_rc_high |
| core_range | ff_rc_high | core_headroom | met | 0.7018891 V (at least 0.25) at ff_rc_high |
| core_range | ff_rc_high | core_clamp | met | 2.226624 (at least 1.2) at ff_rc_high |
| core_range | sf | core_vc_top | met | 0.6545495 V (at least 0.3) at sf |
| core_range | sf | core_headroom | met | 0.7699112 V (at least 0.25) at sf |
| core_range | sf | core_clamp | met | 1.426172 (at least 1.2) at sf |
| core_range | fs | core_vc_top | met | 0.6298771 V (at least 0.3) at fs |
| core_range | fs | core_headroom | met | 0.6801855 V (at least 0.25) at fs |
| core_range | fs | core_clamp | met | 1.254333 (at least 1.2) at fs |
| opamp_block | ss_1v98_0c | opamp_gain | met | 107.0768 dB (at least 74) at ss_1v98_0c |
| opamp_block | ss_1v98_0c | opamp_gbw | met | 44.896 MHz (at least 40) at ss_1v98_0c |
| opamp_block | ss_1v98_0c | opamp_systematic_offset | met | 0.02834089 mV (at most 0.3) at ss_1v98_0c |
| opamp_block | ff_1v62_85c | opamp_gain | met | 94.9518 dB (at least 74) at ff_1v62_85c |
| opamp_block | ff_1v62_85c | opamp_gbw | met | 42.57413 MHz (at least 40) at ff_1v62_85c |
| opamp_block | ff_1v62_85c | opamp_systematic_offset | met | 0.108871 mV (at most 0.3) at ff_1v62_85c |
| opamp_block | ss_rc_low | opamp_gain | met | 101.8408 dB (at least 74) at ss_rc_low |
| opamp_block | ss_rc_low | opamp_gbw | met | 50.70526 MHz (at least 40) at ss_rc_low |
| opamp_block | ss_rc_low | opamp_systematic_offset | met | 0.04799141 mV (at most 0.3) at ss_rc_low |
| opamp_block | ff_rc_high | opamp_gain | met | 98.0684 dB (at least 74) at ff_rc_high |
| opamp_block | ff_rc_high | opamp_gbw | missed | 36.99233 MHz (at least 40) at ff_rc_high |
| opamp_block | ff_rc_high | opamp_systematic_offset | met | 0.08414399 mV (at most 0.3) at ff_rc_high |
| opamp_block | sf | opamp_gain | met | 102.9598 dB (at least 74) at sf |
| opamp_block | sf | opamp_gbw | met | 45.28038 MHz (at least 40) at sf |
| opamp_block | sf | opamp_systematic_offset | met | 0.0414706 mV (at most 0.3) at sf |
| opamp_block | fs | opamp_gain | met | 102.6966 dB (at least 74) at fs |
| opamp_block | fs | opamp_gbw | met | 44.95177 MHz (at least 40) at fs |
| opamp_block | fs | opamp_systematic_offset | met | 0.05110834 mV (at most 0.3) at fs |
| fvc_block | ss_1v98_0c | fvc_sum_settled | met | 0.010901 mV (at most 0.25) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_sum_low | met | -65.72032 mV (at least -100) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_plate_b_low | met | -84.07431 mV (at least -100) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_plate_a_charge | met | 0.0002 mV (at most 0.1) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_gap_min | met | 1.433 ns (at least 1) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_gap_max | met | 1.434 ns (at most 3) at ss_1v98_0c |
| fvc_block | ss_1v98_0c | fvc_window | met | 48.84564 % (at least 43) at ss_1v98_0c |
| fvc_block | ff_1v62_85c | fvc_sum_settled | missed on the schematic | 0.677539 mV (at most 0.25) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_sum_low | met | -54.6626 mV (at least -100) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_plate_b_low | met | -70.0778 mV (at least -100) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_plate_a_charge | met | 0.0006 mV (at most 0.1) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_gap_min | met | 1.784 ns (at least 1) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_gap_max | met | 1.785 ns (at most 3) at ff_1v62_85c |
| fvc_block | ff_1v62_85c | fvc_window | met | 47.61087 % (at least 43) at ff_1v62_85c |
| fvc_block | ss_rc_low | fvc_sum_settled | missed on the schematic | 0.706858 mV (at most 0.25) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_sum_low | met | -46.64448 mV (at least -100) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_plate_b_low | met | -61.65583 mV (at least -100) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_plate_a_charge | met | 0.0015 mV (at most 0.1) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_gap_min | met | 2.244 ns (at least 1) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_gap_max | met | 2.246 ns (at most 3) at ss_rc_low |
| fvc_block | ss_rc_low | fvc_window | met | 46.78896 % (at least 43) at ss_rc_low |
| fvc_block | ff_rc_high | fvc_sum_settled | met | 0.015383 mV (at most 0.25) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_sum_low | met | -73.51323 mV (at least -100) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_plate_b_low | met | -91.98337 mV (at least -100) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_plate_a_charge | met | 0.0004 mV (at most 0.1) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_gap_min | met | 1.273 ns (at least 1) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_gap_max | met | 1.275 ns (at most 3) at ff_rc_high |
| fvc_block | ff_rc_high | fvc_window | met | 49.03863 % (at least 43) at ff_rc_high |
| fvc_block | sf | fvc_sum_settled | met | 0.015488 mV (at most 0.25) at sf |
| fvc_block | sf | fvc_sum_low | met | -64.85175 mV (at least -100) at sf |
| fvc_block | sf | fvc_plate_b_low | met | -82.30556 mV (at least -100) at sf |
| fvc_block | sf | fvc_plate_a_charge | met | 0.0005 mV (at most 0.1) at sf |
| fvc_block | sf | fvc_gap_min | met | 1.619 ns (at least 1) at sf |
| fvc_block | sf | fvc_gap_max | met | 1.621 ns (at most 3) at sf |
| fvc_block | sf | fvc_window | met | 48.31648 % (at least 43) at sf |
| fvc_block | fs | fvc_sum_settled | met | 0.01909 mV (at most 0.25) at fs |
| fvc_block | fs | fvc_sum_low | met | -58.90596 mV (at least -100) at fs |
| fvc_block | fs | fvc_plate_b_low | met | -75.73693 mV (at least -100) at fs |
| fvc_block | fs | fvc_plate_a_charge | met | 0.0003 mV (at most 0.1) at fs |
| fvc_block | fs | fvc_gap_min | met | 1.547 ns (at least 1) at fs |
| fvc_block | fs | fvc_gap_max | met | 1.547 ns (at most 3) at fs |
| fvc_block | fs | fvc_window | met | 48.41848 % (at least 43) at fs |
| buffer_slow | ss_1v98_0c | buffer_edges | met | 0.2165555 ns (at most 2) at ss_1v98_0c |
| buffer_slow | ff_1v62_85c | buffer_edges | met | 0.2297335 ns (at most 2) at ff_1v62_85c |
| buffer_slow | ss_rc_low | buffer_edges | met | 0.3042422 ns (at most 2) at ss_rc_low |
| buffer_slow | ff_rc_high | buffer_edges | met | 0.1874721 ns (at most 2) at ff_rc_high |
| buffer_slow | sf | buffer_edges | met | 0.2450514 ns (at most 2) at sf |
| buffer_slow | fs | buffer_edges | met | 0.2007825 ns (at most 2) at fs |
| start | ss_1v98_0c | start_sum_low | met | -0.08569046 V (at least -0.3) at ss_1v98_0c |
| start | ff_1v62_85c | start_sum_low | met | -0.09889735 V (at least -0.3) at ff_1v62_85c |
| start | ss_rc_low | start_sum_low | met | -0.1091297 V (at least -0.3) at ss_rc_low |
| start | ff_rc_high | start_sum_low | met | -0.092876 V (at least -0.3) at ff_rc_high |
| start | sf | start_sum_low | met | -0.08030059 V (at least -0.3) at sf |
| start | fs | start_sum_low | met | -0.09720868 V (at least -0.3) at fs |

6 rows not met
