# Core range at the ss_rc_low crossing

At ss with resistors and capacitors low (1.62 V, 0 C) the locked frequency at 1.0 V control is 14.0 MHz, while an I_top of one 5 uA nbias unit clamped the core at 12.35 MHz. The clamp row asks for 1.2 times the locked top, so the core must reach 16.8 MHz there, 1.36 times more than before. The fast corner has the same low passives and needs no more than its 20.3 MHz clamp, so I_top has to differ by at least 1.36 times between ss at 0 C and ff at 85 C. A fixed multiple of ibias gives the same current at both.

## Design

I_top is now the current of an lvt V_GS across a res_high_po resistor, less a fixed 2 uA copied from ibias. An lvt device (Xvgs, 4/2) at 1 uA sets its V_GS on the resistor (Xrvgs, about 64 kOhm) through a follower (Xfollow) that sinks the resulting current from the difference node. A PMOS copy (Xsub_copy) sources the fixed 2 uA back into the same node. The rest of the tails is unchanged, so the V-to-I and |Kv| at a given tail current stay as they were.

The V_GS is 0.52 V at ss and 0 C and 0.45 V at ff and 85 C, and the resistor is 11 % lower at 0 C than at 85 C. V_GS/R alone spreads by about 1.3 times between ss_rc_low and fast. Subtracting the fixed part widens the spread of I_top to about 1.55 times. V_GS/R also falls with high resistors, which follows the locked frequency at slow and at ff_rc_high.

We sized the cell by its DC tail current at vc = 0 against the old tails at all nine corners, with src_a and src_b held at 0.4 V, and then ran core_range. The predicted scaling of the tail current was:

| Corner | Tail current before | Tail current now | Ratio |
|---|---|---|---|
| tt | 21.2 uA | 21.9 uA | 1.03 |
| slow | 20.2 uA | 21.1 uA | 1.05 |
| fast | 22.2 uA | 21.9 uA | 0.99 |
| ss_rc_low | 20.2 uA | 30.9 uA | 1.53 |
| ff_rc_high | 22.2 uA | 14.3 uA | 0.64 |
| sf | 20.5 uA | 19.7 uA | 0.96 |
| fs | 21.9 uA | 24.2 uA | 1.10 |

The core's frequency is not quite proportional to the tail current. At fast the clamp fell 4 % for a 1 % lower current.

Note that the subtraction raises the sensitivity of I_top to the resistor and to Xvgs by about 1.5 times. A 1 % error in V_GS/R moves I_top by about 1.5 %.

Xoff_vgs pulls vgs_x low while run is low, so the V_GS/R branch draws nothing when the tails are off. The 5 uA reference unit runs at all times, as the old I_top unit did.

## Attempt 1 (kept)

One attempt met every target, so no second or third attempt was made. The change is in circuits/tails.spice alone. The multivibrator is unchanged.

Every core_range figure below comes from

```
nice -n 10 signoff sim build/crossings/crossings.toml core_range --corner CORNER --out build/work/tails/a1_CORNER
```

with build/crossings/crossings.toml written by the configuration step of benches/crossings.py. core_range holds the multivibrator and tails alone, so these figures are schematic. Its tt, slow and fast corners are those of signoff/monoloop.toml. The "before" figures at tt, slow, fast and ss_rc_low come from the same command on the unchanged checkout (commit 7c08d7e, folders build/work/tails/base_CORNER). The "before" figures at the other crossings are from the table in doc/notes/crossings.md, which was run on an earlier commit and was not repeated.

| Corner | vc at top (V) | Headroom (V) | Clamp ratio | Clamp (MHz) | \|Kv\| (MHz/V) | Locked top (MHz) |
|---|---|---|---|---|---|---|
| tt, before | 0.638 | 0.721 | 1.325 | 13.27 | 18.2 | 10.02 |
| tt | 0.645 | 0.716 | 1.334 | 13.37 | 18.2 | 10.02 |
| slow, before | 0.653 | 0.484 | 1.262 | 9.86 | 12.9 | 7.81 |
| slow | 0.671 | 0.474 | 1.288 | 10.06 | 13.2 | 7.81 |
| fast, before | 0.658 | 0.920 | 1.551 | 20.28 | 26.0 | 13.08 |
| fast | 0.628 | 0.923 | 1.489 | 19.47 | 24.4 | 13.08 |
| ss_rc_low, before | no vc reaches 14.0 MHz | | | 12.35 | | 13.99 |
| ss_rc_low | 0.700 | 0.391 | 1.279 | 17.89 | 21.1 | 13.99 |
| ss_1v98_0c, before | 0.715 | 0.821 | 1.371 | | | |
| ss_1v98_0c | 0.704 | 0.828 | 1.352 | 10.57 | 13.9 | 7.81 |
| ff_1v62_85c, before | 0.616 | 0.612 | 1.455 | | | |
| ff_1v62_85c | 0.607 | 0.573 | 1.435 | 18.76 | 23.8 | 13.08 |
| ff_rc_high, before | 0.912 | 0.702 | 2.227 | | | |
| ff_rc_high | 0.556 | 1.031 | 1.437 | 10.49 | 14.9 | 7.30 |
| sf, before | 0.655 | 0.770 | 1.426 | | | |
| sf | 0.602 | 0.790 | 1.344 | 13.46 | 19.6 | 10.02 |
| fs, before | 0.630 | 0.680 | 1.254 | | | |
| fs | 0.693 | 0.639 | 1.346 | 13.48 | 17.2 | 10.02 |

The rows core_vc_top (at least 0.3 V), core_headroom (at least 0.25 V) and core_clamp (at least 1.2) are met at all nine corners. The clamp at fast falls from 20.28 to 19.47 MHz and |Kv| at fast from 26.0 to 24.4 MHz/V, because the fast curve now sits 30 mV lower in vc, where it is less steep. The loop gain per cycle at fast falls with |Kv|. The ready count of 512 edges was chosen from the 20.3 MHz clamp, and a lower clamp only makes it last longer.

The lowest margins are ss_rc_low's clamp ratio (1.279) and its headroom (0.39 V). Both come from the 1.53 times larger I_top there, which shifts the whole curve up in vc.

## Other benches

Runs from a scratch clone of commit 7c08d7e with the new tails (2026-12-25), fvc and opamp extracted, the rest schematic. The crossing run used build/crossings/crossings.toml as above, and the loaded machine needed `patience = 4` in the scratch configuration for the two loop runs.

| Bench | Corner | Before | Now | Command |
|---|---|---|---|---|
| jitter, period_jitter_pct | tt | 0.1289 % | 0.0999 % | `signoff sim signoff/monoloop.toml jitter --corner tt` |
| jitter, period_jitter_pct | slow | 0.105 % | 0.086 % | `signoff sim signoff/monoloop.toml jitter --corner slow` |
| jitter, period_jitter_pct | fast | 0.175 % | 0.123 % | `signoff sim signoff/monoloop.toml jitter --corner fast` |
| start, start_sum_low | tt | -0.1066 V | -0.1068 V | `signoff sim signoff/monoloop.toml start --corner tt` |
| start, start_sum_low | the six crossings | -0.08 to -0.11 V | -0.080 to -0.133 V, lowest at ss_rc_low | `signoff sim build/crossings/crossings.toml start --corner ss_1v98_0c,ff_1v62_85c,ss_rc_low,ff_rc_high,sf,fs` |
| opamp_pm | fast | 59.7 deg | 59.66 deg | `signoff sim signoff/monoloop.toml opamp_pm --corner fast` |
| settle, ringing | slow | 9.9 us, 0.35 % | 10.21 us, 0.177 % | `signoff sim signoff/monoloop.toml settle --corner slow` |
| accuracy | ss_rc_low | top of range does not lock | 0.064, -0.035 and -0.079 % at 0.2, 0.6 and 1.0 V | `signoff sim build/crossings/crossings.toml accuracy --corner ss_rc_low` |

The "before" jitter at tt and start were run the same way from an export of commit 7c08d7e. The other "before" figures are those of doc/notes/crossings.md (start at the crossings), doc/notes/jitter-attempts.md (jitter, settle), the README's run of 916f31c (opamp_pm) and the core_range table above. At ss_rc_low the loop now locks at 14.0 MHz with 1.0 V control.

The tail noise density weighted over the ramp falls from 9.40 to 7.03 pA/sqrt(Hz) at tt. We did not break the noise down by device. A likely reason is that the old I_top unit's flicker reached the tails in full, whereas the reference unit's noise now enters both the 1 uA bias of Xvgs and the subtracted 2 uA, which partly cancel. Xrvgs makes noise in .noise (checked at tt and fast with a separate tails-only deck).

## Settling waveform

In the clean-clone run of 982ed3a (settle at slow, extracted core) the cycle frequency after the reset hold runs high and falls without undershoot. At 0.2 V control it is 424 % above the final 1.556 MHz at 2 us, 9 % at 8 us, 0.4 % at 12 us and within 0.02 % from 15 us. At 1.0 V it peaks 8.5 % above the final 7.772 MHz at 3 us and is within 0.1 % from 12 us. This is the shape of the earlier tails, with the settle figure 10.2 us against 9.9 to 10.1 us before.

## Supply current

The tails' own supply current at the 10 MHz point at tt rises from 10.6 to 19.9 uA (DC operating point of the tails alone with vc at the locked top, not the current bench). The added current is the 5 uA reference branch, the 1 uA bias of Xvgs and the 2 uA that is subtracted again at the difference node. The current bench was not run.

## Not run

Outside the whole clean-clone run that follows this change, these were not run:
- core_range at the crossings on the design before the change, other than ss_rc_low (taken from doc/notes/crossings.md).
- start at slow and fast (the whole run checks them), and fvc_block and buffer_slow at the crossings (neither holds the tails).
- the loop benches at the crossings other than accuracy at ss_rc_low.
