# Control logic count at fast in the whole circuit

The clean-clone CI run of 2026-12-24 on commit 916f31c missed the function row at fast: clk_out gave only 33 pulses in 26 us, so the counting window held 8 cycles where 20 are needed, and first_clk_out was not measured either. tt (0.014 %, first clk_out edge 1.91 us) and slow (0.009 %, 1.73 us) were met.

Waveforms of a shortened copy of that run (4 us after enable, with the count bits, gate_q and the clock leaves saved) showed the ready count going 0, 1, 1, 1, 2, ... and then 7 to 2 at edge 11, so gate_q opened on edge 9 and closed again two edges later. With Gear integration the count went 3 to 1 instead. At each wrong step, count_0 and count_1 fell before clk_pad had risen, in the same time step as clk_pad's 0.1 ns edge, with the reset net at 1.98 V throughout.

The logic alone at fast, clocked through a kit buffer at 7.9 MHz, counted correctly at reltol 3e-4 with a 0.5 ns step and at 1e-4 with 0.05 ns. The same whole-circuit copy at reltol 1e-4 counted 0, 0, 1, 2, ..., 10 and opened the gate on edge 9. So the wrong counts came from the loop decks' reltol of 3e-4, which lets Newton accept a point where the flip-flops' latches flip at the steep clk_pad edge. It was not a timing fault of the logic, whose flow slack at fast is 0.157 ns.

## Fix

The function deck, which is the only loop deck with the product top at three corners, keeps reltol at 1e-4 (benches/make_decks.py). The run time at fast was about the same in the 4 us copies (4.5 min for each).

The disable and power-up decks, which run the product top at tt, used 3e-4 until 2026-12-25. Their figures there were as designed (three clk_out pulses after every en fall, clk_out opening on edge 9 at power-up), but the hazard is the same, so both decks now use 1e-4 as well. At 1e-4, in the clean-clone run of 982ed3a, clk_out again gave three pulses after every en fall with its shortest high pulse at 100.08 % of clk_pad's, and opened on edge 9 at power-up. The disable bench took 40 minutes and the power-up bench 17. In the same run function at fast gave 0.0107 % with its first clk_out edge 3.58 us after enable.
