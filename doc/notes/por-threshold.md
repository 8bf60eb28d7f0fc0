# Power-on reset with a supply threshold

The power-on reset (circuits/por.spice) now compares the supply with itself. A divider of three equal lvt PMOS elements gives vdd/3 at any supply. That node drives the gates of a hvt PMOS, whose source is on vdd, and of an NMOS, whose source is on vss, so the PMOS sees 2vdd/3 and the NMOS vdd/3. As the supply rises the PMOS current gains on the NMOS current, and the comparator output (good) goes high where they cross, near 3(|Vtp| - Vtn). Because the NMOS threshold is the lower of the two, the NMOS wins at every supply below the crossing, so the cell needs no bias current and holds reset from a few hundred millivolts up.

- While good is low, a second NMOS equal to the first is switched in beside it, so the release threshold lies 85 to 115 mV above the falling one.
- About 2 Mohm of NMOS source degeneration (gates on vdd) limits the comparator to 80 nA at 1.98 V and 85 °C.
- good releases a delay ramp: four long PMOS charge 1 pF, a Schmitt trigger reads it and an inverter with a weak pull-up drives por_n. While good is low the ramp is held at vss.
- At 1.0 V the comparator's NMOS carries 10 pA at tt and under 3 pA at slow, too little to pull good down within a 20 us dip. A 0.5 pF capacitor from vdd to the source of a lvt NMOS, whose gate is on vss and whose drain is good, handles fast drops. A drop of 0.4 V or more within a microsecond pulls that source 0.3 to 0.5 V below vss, and the NMOS discharges good at once. A chain of long NMOS restores the node within about 7 us.

por_n clears the control logic and holds run low, so a brown-out below the falling threshold resets the logic and the loop, and both restart once the supply is back above the release threshold and the delay has run.

## Figures

All figures below are schematic. They come from `signoff sim signoff/monoloop.toml por_block --corner CORNER`, which runs four copies of the cell in one transient, each loaded by the logic's input buffer (sky130_fd_sc_hd__clkbuf_4) and its reset net. One run takes about 13 s.

| Figure | tt | slow | fast | Meaning |
|---|---|---|---|---|
| release_pct | 99.999 | 99.999 | 99.999 | supply at release after a 10 us ramp, in % of its final value |
| delay_us | 6.1 | 13.5 | 3.0 | release after the end of the 10 us ramp |
| release_10us_v | 1.800 | 1.620 | 1.980 | supply at release, 10 us ramp from 0 V (V) |
| release_100us_v | 1.665 | 1.620 | 1.513 | same, 100 us ramp |
| release_1ms_v | 1.453 | 1.553 | 1.271 | same, 1 ms ramp |
| fall_v | 1.354 | 1.417 | 1.178 | supply at the fall of por_n, falling at the 1 ms ramp's rate (V) |
| hysteresis_mv | 99 | 136 | 94 | release_1ms_v less fall_v |
| slow_edges | 2 | 2 | 2 | por_n edges over the 1 ms rise and fall, above 0.5 V of supply |
| low_pct | 4.8 | 5.3 | 3.0 | highest por_n before release, in % of the supply, from 0.2 V of supply |
| dip_reset | 1 | 1 | 1 | por_n low through a dip to 1.0 V for 20 us and high again after it |
| dip_release_us | 7.4 | 13.6 | 4.5 | release after the supply is back from the dip |
| idle_na | 52.9 | 14.8 | 130.4 | cell current at the corner's supply, load excluded (nA) |

The deck fails (quit 1) when any measure fails. The supply step is limited to 0.5 us. The 1 ms ramps move the supply by at most 2 mV/us, so the supply read at release is within 1 mV, and the delay of several microseconds after the 10 us ramp is still resolved.

The supply at release includes the delay. On the 1 ms ramp that adds 9 mV (fast) to 22 mV (slow) to the comparator's own threshold, and on the 100 us ramp at slow the delay outlasts the ramp, so por_n rises at the full 1.62 V. The idle current is the divider (0.6 to 51 nA) and the comparator's NMOS side (14 to 79 nA), read from device currents in a scratch deck at the same corners.

## Lowest locking supply

We ran scratch copies of benches/supply.sp with its supply list replaced, through `signoff sim` on a scratch configuration that includes signoff/monoloop.toml, at each corner's process, temperature and R/C skew. The frequency is read over the same window, with the same halves check and the same reference Vctrl/(R·C_F·Vref) as in the loop benches. The core (fvc, opamp) is extracted and the rest schematic. Errors are in %.

| Supply | tt, 0.2 V | tt, 1.0 V | slow, 0.2 V | slow, 1.0 V | fast, 0.2 V | fast, 1.0 V |
|---|---|---|---|---|---|---|
| 1.10 V | | | | | -0.36 | +0.25 |
| 1.20 V | -0.29 | -0.86 | +13.5 | -0.17 | -0.20 | +0.63 |
| 1.30 V | -0.08 (1) | -0.93 | -0.16 | -0.68 | -0.07 | -0.94 |
| 1.38 V | | | +0.08 | -0.61 | | |
| 1.40 V | | -0.27 | | | | -0.17 |
| 1.45 V | | | -0.10 | -0.39 | | |
| 1.50 V | | -0.12 | | | | -0.03 |
| 1.52 V | | | -0.04 | -0.18 | | |

(1) The two halves of the window differ by 0.098 %, above the 0.05 % that the loop benches ask for, so this point is not settled by their rule.

The lowest supply at which the loop locks within 1 % at both control voltages is therefore 1.30 V at slow, where 1.20 V fails at 0.2 V, and at most 1.20 V at tt and 1.10 V at fast, the lowest supplies that we tried there. At 1.0 V control the error approaches 1 % between 1.2 and 1.3 V at every corner (-0.86 to -0.94 %), and it stays under 0.7 % from 1.38 V up. The release on the 1 ms ramp lies 253 mV (tt), 253 mV (slow) and 171 mV (fast) above these supplies and 67 mV below 1.62 V at slow. The falling threshold lies 154, 117 and 78 mV above them.

## The previous cell

The previous cell charged its ramp from vdd through long PMOS and had no threshold of its own. With the same bench and load (the cell of d7e8fd1 in place of the new one, same command, schematic) it gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| release_10us_v | 1.800 | 1.620 | 1.980 |
| delay_us | 4.45 | 10.28 | 1.85 |
| release_100us_v | 1.502 | 1.554 | 1.411 |
| release_1ms_v | 1.126 | 1.161 | 1.024 |
| fall_v | none | none | none |
| dip_reset | 0 | 0 | 0 |
| low_pct | 87.7 | 21.9 | 99.0 |
| idle_na | 0.012 | 0.010 | 0.055 |

On the 1 ms ramp it released below the lowest locking supply at every corner. por_n stayed high through the dip and through the slow fall down to 0.6 V, so the deck failed its measures of the fall and of the recovery from the dip.

## Attempts that failed

The figures in this section and under Limits come from scratch decks, run with ngspice on the corner headers that signoff writes or with `signoff sim` on a scratch configuration. All are schematic.

- A bias chain (long PMOS, gates on vss) into an NMOS diode, with a PMOS sense on that node against a mirrored NMOS sink, put the threshold at Vgs_n + |Vgs_p|. On a 0 to 2 V triangle at tt, good went high at 0.82 V and low again at 1.02 V before its real release near 1.8 V. The bias chain turns on later than the NMOS diode, so the reference collapses at low supply and leaves the sense fully on. We dropped the bias current and compare the supply with itself.
- The same cell with an NMOS follower, gated by bad, that held the reference up at low supply released monotonically, but the follower's current set the hysteresis: falling thresholds of 1.32, 1.47 and 0.94 V (tt, slow, fast), the last one below the 1.0 V dip, for a release spread of 1.18 to 1.60 V.
- The divider comparator with a standard PMOS and without degeneration drew 1.1 uA (tt) and 2.4 uA (fast) at 1.98 V with both devices 1 um wide and 1 to 2 um long. With both at 0.42/4 it drew under 100 nA at 1.8 V, but at slow a falling triangle of 5 mV/us reached 0.26 V before good fell. A hvt PMOS makes the crossing steeper, and the degeneration caps the current.
- Without the fast-drop path the dip gave dip_reset = 0 at tt and slow. good took about 12 us to fall at tt after the supply reached 1.0 V, and did not fall within the dip at slow.
- With four restore devices instead of twelve, the fast-drop node only reached -0.30 V at slow and the dip was missed again.
- Ten poly segments (res_high_po 0.35/107, about 1 Mohm) as degeneration gave 198 nA at fast, and twenty gave 137 nA but take 2.1 mm of poly. Twelve NMOS of 0.5/20 with their gates on vdd give 130 nA in a fraction of that area.
- Six charge devices delayed por_n by 10.1 us after the 10 us ramp at tt, which would have left the power-up bench's first clk_out edge about 12 us after the ramp. Four give 6.1 us at tt and still 3.0 us at fast.
- The kit's 0.42/20 bin, of both the pfet and the nfet, has a negative Pclm at ss, which BSIM4's parameter check rejects as fatal. signoff's ngspice setup skips that check, so the previous cell simulated with it silently. Every 20 um device here is 0.5 um wide.

## Limits

- A fast drop resets even when the supply stays above the falling threshold: 0.4 V within 1 us at tt (to 1.4 V) and 0.6 V at fast (to 1.38 V), while 0.3 V (tt) and 0.5 V (fast) do not. Dips to 1.0 V with 2, 5 and 10 us edges all reset at every corner, because slower edges leave the comparator time to respond while the supply passes its falling threshold.
- The release threshold spreads over about 300 mV between fast and slow, so at slow it lies only 67 mV below 1.62 V on the 1 ms ramp. Mismatch was not run.
- por_n now rises 6.1 us after the 10 us ramp at tt, against 4.5 us for the previous cell. The power-up bench of the product top (benches/powerup.sp, 21 us of simulation, first clk_out edge within 10 us of the ramp's end) was not rerun. By the hold of 1.6 us and the eight edges of 0.1 us, its first clk_out edge should now come about 8 us after the ramp.
- por_block runs tt, slow and fast only, not the crossings of the specification's ranges. The skewed corners below were run by hand and are outside the specification's corners.

## Skewed process corners

The comparator's threshold follows about 3(|Vtp| - Vtn) of its hvt PMOS and its NMOS, so it moves most where the two devices are skewed apart. The specification's process corners are typical, slow and fast, so no row covers sf or fs. The figures below come from scratch runs of the cell of 0350b5d. All are schematic. They are copies of por_block's deck from the clean-clone CI run of 0350b5d, run with ngspice, with the fet corner, temperature and supply changed and typical resistors and capacitors:

| Figure | sf, 0 °C, 1.62 V | sf, 0 °C, 1.98 V | sf, 10 °C, 1.62 V | fs, 85 °C, 1.62 V | fs, 85 °C, 1.98 V |
|---|---|---|---|---|---|
| release_1ms_v | none | 1.680 | 1.620 | 1.128 | 1.141 |
| fall_v | none | 1.582 | 1.557 | 0.955 | 0.954 |
| hysteresis_mv | | 97 | 62 | 173 | 187 |
| release_10us_v | none | 1.980 | 1.620 | 1.620 | 1.980 |
| dip_reset | 0 | 1 | 1 | 1 | 1 |

At sf, 0 °C and 1.62 V, por_n stayed below 30 mV through the 10 µs ramp, the 1 ms ramp and its hold, so the deck failed its measures. In the same run, the copy that steps from 1.0 V back to 1.62 V within 1 µs, 72 µs into the run, released at about 84 µs and stayed high. The cell holds whichever state it has there, because 1.62 V lies between its falling and release thresholds (1.58 and 1.68 V at 1.98 V).

At fs and 85 °C both thresholds lie below the lowest supply at which the loop locks. In scratch copies of the supply deck from the same CI run (fvc and opamp extracted, the rest schematic), with the fs corner at 85 °C, typical resistors and capacitors and one control voltage each, the loop was:

| Supply | 0.2 V control | 1.0 V control |
|---|---|---|
| 1.14 V | +0.18 % | +30.6 % (12.64 against 9.68 MHz) |
| 0.96 V | +27 % (2.47 against 1.94 MHz) | stopped: 3 rising edges in 200 µs, then low |

The 0.96 V errors are from the mean period of the last 50 cycles, because the halves of the window differ by 0.051 % and are not settled by the loop benches' rule. At 1.0 V control and 1.14 V the deck's lock preset ended at its cap of 6 points, and the halves differ by 0.058 %.
