# One long inverter pair for each phase delay

The FVC phase generator set plate B's non-overlap gap with three pairs of 0.65 um inverters in each chain and plate A's lag with two more pairs. That is 40 transistors, and about twenty edges in a row after every clock edge, each of which the loop benches resolve in steps of 10 to 100 ps. We replaced each chain by one pair of longer inverters, keeping the widths (0.42 um NMOS, 1.0 um PMOS).

A pair's delay grew with L faster than linearly, so the first length missed. All figures are fvc_block on the schematic phase generator with the extracted core (`signoff sim signoff/monoloop.toml fvc_block --corner C`, scratch copies, 2026-12-25).

| Gap pair L | Lag pair L | Gap tt / slow / fast | fvc_sum_settled at fast | Verdict |
|---|---|---|---|---|
| three pairs of 0.65 um | two pairs of 0.65 um | 1.571 / 2.244 / 1.273 ns | 0.164 mV | before |
| 1.13 um | 0.92 um | 1.025 / 1.450 / 0.845 ns | 0.092 mV | gap under 1 ns at fast |
| 1.95 um | 1.3 um | 2.266 / 3.145 / 1.922 ns | 0.261 mV | gap over 3 ns at slow, dump step over 0.25 mV at fast |
| 1.55 um | 1.3 um | 1.600 / not run / 1.337 ns | 0.186 mV | met |
| 1.5 um | 1.3 um | 1.524 / 2.141 / 1.272 ns | 0.179 mV | met, kept |

The kept pair tracks the old chain within 5 % at every corner. The dump window stays at 48.3 % at fast, and the charge error of the block bench (0.548 % at fast, 0.439 % at tt) is within 0.005 % of the old chain's. The dump step at fast rose from 0.164 to 0.179 mV because the long-channel edges are slower, against a limit of 0.25 mV.

The same bench at the six crossings of doc/notes/crossings.md met every row with the kept pair. The widest gap is 2.14 ns (ss_rc_low) and the narrowest 1.27 ns (ff_rc_high), and the largest dump step is 0.134 mV (ss_rc_low).

A loop run (current bench, tt, 1.0 V, new pad load) took 182 s against 219 s with the old chains, side by side on the same machine.
