# Diffusion-edge stress in the drawn op-amp

The kit's BSIM4 cards carry the length-of-diffusion stress model (saref = sbref = 3 um), which shifts a finger's threshold and mobility with its distances sa and sb from the gate to the two edges of its diffusion. Magic writes no sa or sb, and the model is off at sa = sb = 0, so every extracted run used to see each finger as if it sat in the middle of an endless diffusion. layout/core.py now writes a device table with every finger's nets, sa and sb, and layout/annotate.py gives each finger of Magic's netlist its values. Fingers of one class (same model, size, gate and source/drain nets) are in parallel, so they take their class's values in sorted order.

## The input pair as it was

The old pair was drawn AABBBBAAAABBBBAA with its dummies on separate islands, 0.3 um away. Side A (gate inn) had both edge fingers, 0.29 um from the diffusion edge, and the two sides' mean stress terms were 0.560 and 0.269 per um. The folded sinks had the same pattern on a smaller scale.

## The bias mirrors

With sa and sb on every finger, the mirrors turned out worse than the pair. Each reference diode (pbias, the bias master on ibias, and the sinks' diode) was a single finger on an island of its own, 0.29 um from both edges, while its copies sat in longer islands. At tt the tail current fell from 39.9 to 33.4 uA, the sinks rose from 24.0 to 25.8 uA a side, the folded cascodes' current rose from 4.1 to 9.1 uA and the second stage rose from 67.5 to 80.9 uA. The pair's gm fell by 15 %, so the sinks' and the mirror's mismatch weighed more at the input.

## The layout now

- The pair is eight fingers a side, in pairs on shared drains, in the order BAABABBA. The order is mirror-antisymmetric: each finger of A has a finger of B at the mirrored place, with sa and sb swapped, and the model takes them symmetrically. The centroids of A and B coincide. Two dummies tied to tail close each end of the same diffusion, so no active finger is nearer than 2.87 um to an edge.
- The sinks are eight 7.5 um fingers a side in four islands of A B or B A, each island between dummies tied to vss, placed A B, B A over B A, A B. The islands stay within reach of their taps (LU.2), which one 43 um island did not.
- Every current mirror's fingers, its reference's included, sit two to an island between dummies tied to the outer strips, so all of them see the same edges. The sinks' diode is two 6 um fingers in the places of a sink pair. The second stage has fourteen load fingers (seven islands), so it now runs at 70 uA.
- Magic extracts every dummy as a transistor whose terminals are all one net. layout/annotate.py merges those of each net, bulk and length into one instance with their widths and junctions summed, so the 48 dummies cost the simulator 10 instances (doc/notes/ci-time.md).
- tests/test_layout.py draws the core and checks the stress terms from its device table: both sides of the pair and of the sinks alike, and each reference at its copies' value.

## Figures

All at tt with the op-amp and the fvc extracted, from `signoff sim CONFIG opamp_offset --corner tt` (30 samples with `--samples 30`) and `signoff sim CONFIG accuracy --corner tt` in scratch configurations that point at each netlist. "Old layout" is the core of commit 65200ea, simulated with today's wire loads and benches.

| Netlist | Systematic offset | Offset sigma, 30 samples | Accuracy at 0.2, 0.6 and 1.0 V |
|---|---|---|---|
| old layout, Magic's netlist (no sa, sb) | 0.040 mV | 1.41 mV | |
| old layout, own netlist with sa, sb | 5.81 mV | 1.61 mV (samples 2.04 to 8.21 mV) | -3.37, -1.51, -1.20 % |
| new layout, own netlist with sa, sb | 0.040 mV | 1.30 mV (samples -2.54 to 3.42 mV) | +0.043, -0.017, -0.079 % |

So the old layout misses the accuracy row at 0.2 V once the stress model sees it, and the new one keeps the figures of Magic's netlist.

The 30-sample sigma moves by up to about 15 % between netlists whose devices come in another order, because each device's draw follows its place in the netlist. On an intermediate layout (the new pair and sinks, the old mirrors) it was 1.50 mV with sa and sb on the pair alone, 1.67 mV with them on the pbias devices as well and 1.75 mV with them on every device, the same draws each time. That is how the mirrors were found. The pair's own share is about 1.2 to 1.5 mV, so the row's 1.5 mV holds with little margin in expectation.
