# Dump step on the extracted core

The first whole run with the drawn core missed fvc_sum_settled at fast: the step left on sum at the end of the dump was 0.77 mV against 0.25 mV, where the schematic gave 0.011 mV. The waveforms of sum, n1 and vc over two dumps (fvc_block at fast, scratch copies of the run folder with `wrdata` added) showed the cause. After the dump's first dip the summing node rings at about 40 MHz, and on the extracted core the ring is less damped, so it is still about 0.7 mV off its tracking level when plate B opens.

We swapped the extracted and schematic netlists one block at a time in the same run folder:

| fvc | opamp | sum_settle_mv | charge_err_pct |
|---|---|---|---|
| schematic | schematic | 0.011 | 0.21 |
| extracted | schematic | 0.016 | 0.52 |
| schematic | extracted | 0.31 | 0.26 |
| extracted | extracted | 0.77 | 0.60 |

So the op-amp's own parasitics set the ringing, and the extra load of the extracted fvc on vc and sum makes it worse. The largest new capacitances are on the fold nodes (about 58 fF each) and on n1 (81 fF). The charge error moves with the fvc's extraction, which is the plate coupling of C_F (doc/notes/cf-plate-coupling.md).

## Changes tried

All figures below are from scratch copies of the extracted run folders, fvc_block at fast and opamp_pm at slow and fast, edited by hand.

| Change | sum_settle_mv (fast) | PM slow / fast (deg) | Note |
|---|---|---|---|
| none | 0.77 | 62.4 / 56.7 | as landed |
| Rz 5 to 8 um | 0.18 | | the crossover rises |
| six sinks a side (10 uA cascodes) | 0.041 | 53.2 / 63.6 | offset sigma rose to 1.67 mV at tt, because the mirror runs at 10 uA |
| second stage 50 to 65 uA | 0.11 | | |
| six sinks, Rz 4 um, 65 uA | 0.023 | 74.4 / 65.6 | offset as above |
| five sinks, Rz 4 um, 65 uA | 0.42 | 74.3 / 58.0 | |
| five sinks, Rz 4.5 um, 65 uA (kept) | 0.096 | 70.0 / 59.9 | offset unchanged |

A longer Rz raises the gain floor above the compensation zero. The crossover then climbs (to 119 MHz at slow with 8 um) and the margin falls, so Rz cannot be lengthened far. Raising the cascode current moves the fold pole up but doubles the mirror's share of the offset.

## Kept

Thirteen second-stage load fingers (65 uA) and Rz of 4.5 um, with the sinks as before. The drawn layout now gives, on the extracted core:

- fvc_sum_settled 0.164 mV at fast (`signoff sim signoff/monoloop.toml fvc_block --corner fast`)
- core_pm 69.5 / 68.7 / 59.7 deg at slow, tt and fast (`signoff run signoff/core.toml`)
- opamp_gbw 46.1 MHz at fast, opamp_offset_sigma 1.41 mV at tt (30 samples, against 1.5 mV)

The op-amp draws 15 uA more. The offset sigma moved from 1.28 to 1.41 mV although no matched device changed. The three new load devices shift the order of the fixed-seed mismatch draws, and 30 samples estimate sigma only to about 13 %.
