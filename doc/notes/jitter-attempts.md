# Jitter: three attempts on the tails

The stretch row asks for period jitter below 0.1 % at 10 MHz. The jitter bench estimates it from .noise on a frozen half cycle. We made three attempts on circuits/tails.spice and kept the third, an RC filter on the tails' gate line. It gives 0.129 % at tt, 0.105 % at slow and 0.175 % at fast, so the row is still missed at every corner.

## Estimate

The first bench read tail_b's current noise at 10 MHz alone and took it as white. That reading misjudges a filter badly, because it sits in the filter's stop band and the spectrum is far from flat (flicker noise reaches past 1 MHz). The bench now integrates the spectrum over the half-period ramp window, sinc²(πfT/2), with the loop's high pass at 1/(2π·2 us) below it, because the loop corrects slower noise. The search for the 10 MHz point now also waits ten cycles, and core_range waits 2 us, to let the filter settle. Without that wait, core_range read the filtered clamp 12 % low.

| Estimate, original tails | tt | slow | fast |
|---|---|---|---|
| 10 MHz level, first bench | 0.179 % | 0.139 % | 0.257 % |
| weighted spectrum, this bench | 0.211 % | 0.167 % | 0.300 % |

In the weighted estimate of the original tails, the I_top unit (Xtop, 32 %), the bias master (31 %) and the tail diode (21 %) make most of the ramp noise, and about half of the first two is flicker. tail_b itself makes 6 %.

## Attempts

1. **Larger bias current, smaller mirror ratio.** I_top became three 5 uA units (15 uA). The V-to-I device, the degeneration (three 93 kOhm resistors in parallel) and the PMOS mirrors were scaled by three, and the tail diode became W = 17 (ratio 1.35, trimmed from 1.27 to hold the clamp). The noise of the devices inside the tails falls by about three against the tail current, but the master's noise is mirrored by the same 3.8 overall and stays. The three branches add 20 uA together at every frequency, about 222 uA at 10 MHz at tt against 300 uA (estimated from the measured 202 uA, not run).
2. **Longer mirror devices.** The PMOS difference mirror went from W/L = 4/1 to 2/4, the tail diode to 6/4, and the tails to 26/4 (ratio 4.33, trimmed from 3.8 because the longer tails lost 11 % of the clamp at tt). The I_top unit must stay the master's copy (W/L = 2/1). A 8/4 copy moved I_top so far that the core ran at 20 MHz at vc = 0.6 V at fast. No current is added.
3. **RC filter on the gate line.** The tails' gates moved to ngate_f behind 100 kOhm of res_high_po (W = 0.35, L = 99) with 1.6 pF of cap_mim_m3_1 (28 x 28 um) to vss. With 0.3 pF of tail gates the pole is near 0.84 MHz at tt and, from the kit's spreads, about 0.6 to 1.2 MHz over corners. That is at least six times the loop bandwidth (80 to 160 kHz) and well below 10 MHz. No current is added. At tt, 50 kOhm and 3.2 pF gave 0.122 %, but the core then needed more than 3 us to reach 10 MHz at slow and fast, because the larger capacitor charges from the diode branch's few uA. 200 kOhm and 0.8 pF gave 0.135 %.

## Results

Jitter from `signoff sim signoff/monoloop.toml jitter --corner X`, the core_range rows from `signoff sim signoff/monoloop.toml core_range --corner X`, all schematic.

| Design | Jitter tt | slow | fast | core_vc_top min | core_headroom min | core_clamp min |
|---|---|---|---|---|---|---|
| original | 0.211 % | 0.167 % | 0.300 % | 0.639 V | 0.483 V | 1.262 |
| attempt 1 | 0.167 % | 0.130 % | 0.247 % | 0.650 V | 0.488 V | 1.262 |
| attempt 2 | 0.171 % | 0.135 % | 0.232 % | 0.605 V | 0.509 V | 1.305 |
| attempt 3, kept | 0.129 % | 0.105 % | 0.175 % | 0.638 V | 0.484 V | 1.262 |

Each core_range column is the lowest of the three corners, against at least 0.3 V, 0.25 V and 1.2. Every attempt meets them at every corner.

With the filter and the start-up fix in place, settle reads 9.9 us at slow (0.35 % ringing) and 5.6 us at fast (0.30 %), with fvc and opamp from their extracted layouts and the rest schematic.

## What is left

At fast after the filter, the flicker noise of the I_top unit and the bias master below the pole makes about half the ramp noise, tail_b about 15 % and the filter resistor about 11 %. tail_b and the threshold noise alone already give 0.081 % at fast. The two unit devices are 2 um² copies of the op-amp's bias master, and every nbias mirror in the IP is built from that unit, so their flicker can't be cut from the tails alone. Moving the pole closer to the loop bandwidth would cut more, at the cost of loop phase.

## After the V_GS/R top current

The top current was later rebuilt for the core's range at ss with low passives (doc/notes/core-range-crossing.md): I_top is now V_GS/R of an lvt device less a fixed 2 uA, and the I_top unit of the table above is gone. The jitter bench then gives 0.0999 % at tt, 0.086 % at slow and 0.123 % at fast (`signoff sim signoff/monoloop.toml jitter --corner X`, scratch clone of commit 7c08d7e with the new tails, schematic). The fixed unit's noise now reaches the node through both the 1 uA bias of the V_GS device and the 2 uA that is subtracted, and the two partly cancel. The row is met at tt and slow and still missed at fast.
