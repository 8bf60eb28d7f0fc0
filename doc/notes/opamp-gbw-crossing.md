# Op-amp GBW at ff_rc_high

At the crossing ff_rc_high (ff transistors, 1.98 V, 85 C, resistors and capacitors high) opamp_gbw was 37.0 MHz against at least 40 MHz. The Miller capacitor is about 15 % high there, and the fast corner's gm is no higher at the same bias. We made three attempts on the compensation and the second stage. Each of them brings GBW to 42.5 MHz at ff_rc_high, but none keeps the dump step (fvc_sum_settled) within 0.25 mV at ff_1v62_85c, where the design as landed gives 0.023 mV. The third attempt is the closest. It meets every op-amp row at tt, slow and fast and opamp_pm and opamp_block at all six crossings, and it fails only fvc_sum_settled at ff_1v62_85c (0.435 mV).

## Attempts

1. **Cc of 20.5 um square.** The MIM capacitor went from 22 x 22 um to 20.5 x 20.5 um (area 0.87 times, both in circuits/opamp.spice and layout/core.py). GBW rose by the area ratio at every corner. The phase margin fell by about 6 deg where capacitors are low, and the dump step failed at fast and ff_1v62_85c.
2. **Cc of 20.5 um and Rz of 5 um.** Rz was lengthened from 4.5 to 5 um to keep the zero's time constant Cc·(Rz − 1/gm2) about where it was with the larger Cc. The margin came back at fast and at the low-capacitor crossings, but ss_1v98_0c lost 6 deg (its crossover rose to 78 MHz on the higher gain floor). The dump step passed at fast and got worse at ff_1v62_85c and ss_rc_low.
3. **Cc of 20.5 um, Rz of 4.5 um, second stage at 80 uA.** Three load fingers were added (Xload14 to Xload16, sixteen in all), which raises gm2 and so the non-dominant pole. The last row of the layout grew to 36.8 um, so the m3 column channel moved from x = 35 to 38 um. The margin is 2 to 3 deg better than attempt 1 everywhere and at least 55.5 deg where capacitors are low. The dump step is better than as landed at fast (0.10 mV) but fails at ff_1v62_85c (0.435 mV). The op-amp draws 15 uA more (151 uA at tt).

Attempt 3 passed `signoff run signoff/core.toml` (DRC, LVS, faults, core_pm 56.4 deg worst, at fast) in its scratch clone. None of the three was adopted, because each trades the GBW miss at ff_rc_high for a dump-step miss at ff_1v62_85c, which costs more accuracy. By the accuracy budget the GBW miss adds about 0.02 % of error at 1.0 V control, while the 0.435 mV dump step of attempt 3 adds about 0.09 % (0.7 mV gave about 0.14 %, doc/notes/crossings.md). The op-amp stays as landed, and the miss stays in signoff/pending (crossing_opamp_gbw) with its best figure.

## Figures

The op-amp is simulated from its extraction in every run. GBW, gain and systematic offset come from opamp_block, PM from opamp_pm, and the settled step from fvc_block. Every command ran from a scratch clone of commit 7c08d7e (2026-12-25) after `make layout`, under `nice -n 10`. The six crossings use build/crossings/crossings.toml, written by `crossings.configuration()` from benches/crossings.py.

| Design | Corner | GBW (MHz) | PM (deg) | Gain (dB) | Offset (mV) | fvc_sum_settled (mV) |
|---|---|---|---|---|---|---|
| as landed | tt | 45.5 | 68.7 | 103.0 | 0.040 | 0.022 |
| as landed | slow | 41.5 | 69.5 | 102.7 | 0.040 | 0.055 |
| as landed | fast | 46.1 | 59.7 | 97.9 | 0.076 | 0.164 |
| as landed | ss_1v98_0c | 44.9 | 63.6 | 106.9 | 0.025 | 0.008 |
| as landed | ff_1v62_85c | 42.6 | 59.2 | 94.8 | 0.099 | 0.023 |
| as landed | ss_rc_low | 50.7 | 59.1 | 101.5 | 0.042 | 0.123 |
| as landed | ff_rc_high | 37.0 | 68.7 | 98.0 | 0.076 | 0.012 |
| as landed | sf | 45.3 | 69.2 | 102.8 | 0.037 | 0.022 |
| as landed | fs | 45.0 | 68.8 | 102.6 | 0.046 | 0.025 |
| attempt 1 | tt | 52.2 | 63.0 | 103.0 | 0.040 | not run |
| attempt 1 | slow | 47.6 | 65.3 | 102.7 | 0.040 | not run |
| attempt 1 | fast | 53.0 | 53.3 | 97.9 | 0.076 | 0.357 |
| attempt 1 | ss_1v98_0c | 51.6 | 60.1 | 106.9 | 0.025 | not run |
| attempt 1 | ff_1v62_85c | 48.9 | 52.9 | 94.8 | 0.099 | 0.408 |
| attempt 1 | ss_rc_low | 58.3 | 52.8 | 101.5 | 0.042 | 0.099 |
| attempt 1 | ff_rc_high | 42.5 | 64.7 | 98.0 | 0.076 | not run |
| attempt 1 | sf | 52.0 | 63.6 | 102.8 | 0.037 | not run |
| attempt 1 | fs | 51.6 | 63.0 | 102.6 | 0.046 | not run |
| attempt 2 | tt | 52.2 | 61.2 | 103.0 | 0.040 | not run |
| attempt 2 | slow | 47.6 | 60.4 | 102.7 | 0.040 | not run |
| attempt 2 | fast | 53.0 | 54.7 | 97.9 | 0.076 | 0.147 |
| attempt 2 | ss_1v98_0c | 51.6 | 53.8 | 106.9 | 0.025 | not run |
| attempt 2 | ff_1v62_85c | 48.9 | 54.6 | 94.8 | 0.099 | 0.653 |
| attempt 2 | ss_rc_low | 58.3 | 54.4 | 101.5 | 0.042 | 0.288 |
| attempt 2 | ff_rc_high | 42.5 | 58.2 | 98.0 | 0.076 | not run |
| attempt 2 | sf | 52.0 | 61.7 | 102.8 | 0.037 | not run |
| attempt 2 | fs | 51.7 | 61.3 | 102.6 | 0.046 | not run |
| attempt 3 | tt | 52.2 | 65.1 | 102.8 | 0.036 | not run |
| attempt 3 | slow | 47.6 | 66.7 | 102.2 | 0.036 | not run |
| attempt 3 | fast | 53.0 | 56.4 | 97.8 | 0.070 | 0.101 |
| attempt 3 | ss_1v98_0c | 51.6 | 61.7 | 106.7 | 0.022 | not run |
| attempt 3 | ff_1v62_85c | 49.0 | 55.9 | 94.6 | 0.090 | 0.435 |
| attempt 3 | ss_rc_low | 58.2 | 55.5 | 101.1 | 0.038 | 0.193 |
| attempt 3 | ff_rc_high | 42.5 | 65.9 | 97.9 | 0.070 | not run |
| attempt 3 | sf | 52.0 | 65.5 | 102.6 | 0.033 | not run |
| attempt 3 | fs | 51.6 | 65.1 | 102.4 | 0.042 | not run |

The figures as landed came from one run a corner, with all three benches:

- `signoff sim signoff/monoloop.toml opamp_block opamp_pm fvc_block --corner C -j 2 --out build/work/opamp/base_C` for C in tt, slow and fast
- `signoff sim build/crossings/crossings.toml opamp_block opamp_pm fvc_block --corner C -j 2 --out build/work/opamp/base_C` for each crossing

signoff reported fvc_sum_settled at ss_1v98_0c as not measured, because it took the printed 0.0077 mV for a figure in the wrong unit. The table gives the printed value.

Each attempt (N = 1, 2, 3) was run with:

- `signoff sim signoff/monoloop.toml opamp_block opamp_pm --corner tt,slow,fast -j 2 --out build/work/opamp/aN_locked`
- `signoff sim build/crossings/crossings.toml opamp_block opamp_pm --corner ss_1v98_0c,ff_1v62_85c,ss_rc_low,ff_rc_high,sf,fs -j 2 --out build/work/opamp/aN_crossings`
- `signoff sim signoff/monoloop.toml fvc_block --corner fast --out build/work/opamp/aN_fvc_fast`
- `signoff sim build/crossings/crossings.toml fvc_block --corner ss_rc_low --out build/work/opamp/aN_fvc_ss_rc_low` and the same with ff_1v62_85c

For attempt 3 only:

- `signoff run signoff/core.toml -j 2 --out build/work/opamp/a3_core` passed DRC, LVS, pex, faults and core_pm (56.4 deg at fast, 66.7 deg at slow). The opamp cell is 7706 um².
- `signoff sim signoff/monoloop.toml opamp_offset --corner tt -j 2 --out build/work/opamp/a3_offset` gave opamp_offset_sigma 1.23 mV over 30 samples (at most 1.5 mV). No matched device changed, but the three new load fingers shift the order of the fixed-seed mismatch draws, as they did when the stage went to 65 uA.

## Dump step at ff_1v62_85c

We reran fvc_block at ff_1v62_85c from the run folders as landed and of attempt 3, with `wrdata` added for sum, n1, vc and the fold nodes. Both runs reproduced their figures (0.023 and 0.435 mV). In both runs the dump drives sum more than 10 mV either way and n1 by about 60 mV, and both fold nodes stay between 0.19 and 0.28 V. The difference is in the last ring of the 36 ns dump. With the smaller Cc, sum undershoots to −0.77 mV 27 ns into the dump and is still rebounding, about 0.4 mV above its tracking level, when the dump ends. As landed, the undershoot is −0.17 mV at 29 ns and sum is back at its tracking level by the end. So the miss comes from the loop's damping at this crossing, not from a stage leaving saturation. The 1.62 V supply and fast clock leave the shortest dump window.

Neither a longer Rz (attempt 2) nor more second-stage current (attempt 3) gave back enough damping at ff_1v62_85c. A next attempt could raise gm1 instead of cutting Cc, with more tail and sink fingers at the same 5 uA cascode current, so that the zero stays where it is. That changes the input pair and its sinks, so opamp_offset would have to be rerun.

## Not run

- opamp_offset for attempts 1 and 2, because the input pair and its sinks did not change.
- fvc_block at tt, slow, ss_1v98_0c, ff_rc_high, sf and fs for the attempts.
- The current row (current bench), although the op-amp draws 15 uA more in attempt 3.
- The long loop benches (accuracy, function, settle, model, jitter, startup and the like), start and core_range, and the whole of signoff/monoloop.toml.
