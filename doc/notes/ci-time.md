# CI time of the loop benches

A clean-clone CI run of the first landing took 46 min on 8 cores, about 370 CPU-minutes, against a budget of 150 CPU-minutes. Almost all of it is loop transients: about 124 runs of the whole loop, each of 30 to 45 us of simulated time, at 4 to 10 s of CPU for each simulated microsecond. The cost per microsecond is set by about 250 kit transistors evaluated four to five times at each of 3,000 to 3,500 time points. Scratch runs of the 0.6 V accuracy case at tt (schematic, build/work, not kept) gave the figures below.

## Attempt 1: coarser numerics (rejected)

| Setting | CPU for 18 us | Mean frequency error | Cycle scatter, peak to peak |
|---|---|---|---|
| reltol 3e-4, step at most 0.5 ns (kept) | 123 s | 0.347 % | 0.14 % |
| step at most 2 ns | 95 s | 0.332 % | 1.33 % |
| step at most 5 ns | 103 s | 0.138 % | 3.95 % |
| step at most 2 ns, trtol 15 | 58 s | 0.027 % | 1.83 % |
| step at most 10 ns, trtol 15 | 39 s | -0.395 % | 9.7 % |
| device bypass | 100 s | 0.397 % | 0.17 % |
| abstol 1e-10, vntol 1e-5 | 118 s | 0.360 % | 0.19 % |

The scatter is in the simulated periods themselves (it shows on the timing capacitor's ramp as well as on the clock), so every coarser step fails the window halves check, and the larger ones move the locked frequency by up to 0.7 %. Device bypass was tried in the first whole run and then dropped with the 22-cycle windows (below), to keep the scatter of the landed decks.

## Attempt 2: less simulated time

- A window of 22 cycles at the reference frequency Vctrl/(R C_F Vref), in place of 26/(Vctrl 7 MHz) seconds (28 cycles at slow, 37 at tt, 51 at fast), failed the window halves check in the first whole run (function at slow, halves 0.089 % apart). Single cycles scatter by about 0.1 % at slow, with neighbours correlated, so halves of 10 cycles disagree by more than 0.05 % too often. The windows went back to 26/(Vctrl 7 MHz) seconds, and device bypass was dropped with them.
- Each run counts after a wait that the deck records in runs.txt: 20 us after enable, 15 us for the mismatch bench at tt alone. The reset hold now lasts about 1.6 us, and 10 tau of the slowest corner follow it.
- The settle bench stops 27 us after enable (was 40 us) and the startup bench 30 us after enable, judged over its last 10 us.
- A first cut with 18 us and 26 us left the startup bench at slow 0.061 % apart on its window halves (init_vdd, window from 16 us): the loop still drifted by 0.07 % between 16 and 20 us after a start from a rail. Both waits were raised to the figures above.
- The clock gate on clk_pad's load is replaced by its CLK pin capacitance. clk_pad still drives the root clock buffer itself.

## Attempt 3: vc_init preset near lock (not kept)

Runs after the first of a deck started with vc_init at the lock of an earlier run (the same control voltage at the other supply or temperature, or interpolated between two control voltages) and counted after 5 us. It did not hold: at enable the loop leaves vc_init before it locks. Before the start-transient repair the op-amp pulled vc to its clamp, and after it the hold lets vc settle at the op-amp's own diode point during the 1.6 us wake, so a preset run at slow and 0.2 V still took 11 us to settle within 1 % and failed the halves check by 9.6 to 10 % (tempco, slow, schematic). The decks were returned to the product's start from vc_init on vref.

## Attempt 4: KLU sparse solver (measured, not adopted yet)

ngspice on this machine is built with KLU, while the decks run with its default sparse solver. We ran the same decks with `.option klu` added and nothing else changed, each pair side by side on the same loaded machine (scratch clones of commit 7c08d7e, tt, not kept):

| Run | Default solver, CPU | KLU, CPU | Figure, default against KLU |
|---|---|---|---|
| current bench, one loop run at 1.0 V, 24 us, extracted core | 310 s | 286 s | 9.99448 against 9.99402 MHz over the counting window, 0.005 % apart; 218.26 against 218.28 uA |
| disable bench, first of its eight phases, product top with kit cells, 4.1 us | 363 s | 318 s | clk_out edges within 18 ps of each other |

KLU takes 8 to 12 % off the CPU time with the same waveforms. That is far from the factor of about five that the budget needs. It is not in the decks of this run, because every figure would have to be made again by a whole run before it lands.

## Attempt 5: cheaper steps and shorter runs (kept)

The clean-clone run of 982ed3a did not finish within CI's 120 minutes, so nothing of it landed. We measured each change below on scratch copies (tt unless named, extracted core, 2026-12-25). Pairs of runs ran side by side on the same machine, so their ratio holds where their seconds do not.

| Change | Measured | Kept |
|---|---|---|
| KLU on a loop run (0.6 V, 10 us) | 92.2 against 92.5 s | no |
| KLU on the product top (function deck, 6 us) | 674 against 770 s, clk_out edges within 70 ps | yes, function, disable and power-up decks |
| step at most 1 ns with KLU (0.6 V, 26.7 us) | 175 against 220 s, cycle scatter 0.068 % against 0.018 % (standard deviation) | no |
| Gear at 1 ns and at 2 ns with KLU | 242 and 266 s against 220 s | no |
| device bypass with KLU, loop run | 163 against 222 s, frequency 0.036 % higher, halves 0.032 % apart | no |
| device bypass with KLU, product top | 537 against 674 s, clk_out edges 9.7 ns early after 6 us | no |
| clock tree of clkbuf_2 (flow) and the same two roots on clk_pad in every loop bench, in place of clkbuf_8 | 103 against 122 s (0.6 V, 10 us); 28 fewer transistors in each loop bench, 112 fewer in the product top; flow slack 0.690 and 0.171 ns | yes |
| one long inverter pair for each phase delay (doc/notes/phase-delay-pairs.md) | 182 against 219 s (current bench) | yes |
| wait after enable by corner: 20 us at slow, 15 us at tt, 12 us at fast | settled within 0.01 % (1 us blocks) by 10 us after enable at tt, by 11 us at fast and 1.0 V, by 9 us at fast and 0 C; halves at fast at most 0.018 % from 12.5 us | yes |
| window of 28 cycles of Vctrl/(R C_F Vref) in place of 26/(Vctrl 7 MHz) seconds | the same length at slow; halves at most 0.025 % (tt, 0.2 V) and 0.018 % (fast) over 28 cycles | yes |
| supply stepped from 1.62 to 1.98 V within one run (slow, 0 C) | relocked within 0.005 % 6 us after the step at 0.2 V and 11 us at 1.0 V; shift 0.031 and 0.035 % against 0.026 % from separate runs | no, about 9 % of the supply bench once the waits are by corner |

The wait comes from the corner's supply parameter, because the lock pairs each process corner with its own supply and a deck is told nothing else about its corner. Runs that set their own supply (supply bench) or temperature (tempco bench) keep their corner's wait. The settle and startup runs keep their fixed lengths, since their rows read the whole settling.

## Lower bound

The locked rows and corners fix how many loop runs a whole run makes, and the loop's own settling and the window halves check fix how long each must be. A whole run makes 142 loop transients from enable: function 3, accuracy 9, linearity 15, mismatch 30, tempco 18, supply 36 (four runs at each of three temperatures at each corner), settle 6, startup 6, current 1, and the model bench's 9 with 9 more for its planted fault. Each simulates 0.5 us before enable, the wait of 15 to 20 us (about 1.6 us of reset hold and 10 loop time constants of up to 2 us) and a window of 26/(Vctrl 7 MHz), 18.6 us at 0.2 V and 3.7 us at 1.0 V. That adds up to about 4,060 us of simulated loop time, with the disable and power-up benches on top.

The run of 916f31c spent about 720 CPU-minutes, almost all of it in those runs, which is about 10 CPU-seconds for each simulated microsecond on that machine. To fit 150 CPU-minutes with the same runs, a simulated microsecond would have to cost at most about 2 CPU-seconds, five times less than now. The numerics that would give that (attempt 1) scatter the periods by 1 to 10 % and fail the halves check, KLU gives about 10 %, and shorter runs (attempts 2 and 3) hit the settling time that the rows themselves measure. So the budget cannot be met with the whole loop on transistors at every locked row and corner, and the row stays listed with the figure of the last clean-clone run.

## Result

The clean-clone run of 2026-12-24 (.ci/run, 8 cores) took 60 min and 459 CPU-minutes. That run also simulates the drawn core from its extraction in every loop run, adds the start bench and plants two faults, so it is not directly comparable with the 370 CPU-minutes of the first landing, which was itself estimated from its wall time. The budget of 150 CPU-minutes is not met, and the row stays in signoff/pending (ci_cpu_time). A run on 2 cores would take about 230 min, past CI's 120-minute limit.

## Run of commit 916f31c

The clean-clone run of 2026-12-24 on commit 916f31c took 127.6 min on 8 cores and 716.8 CPU-minutes. It added the product top with the logic's kit cells to the function bench (about 30 CPU-minutes a corner), the disable bench (about 30 CPU-minutes at tt), the power-up bench (about 14 at tt), the model bench (about 19 a corner) and two planted faults, one of which runs the model bench again at every corner. No new attempt at the budget was made in that session.

## Run of commit 7c08d7e

The clean-clone run of 2026-12-25 on commit 7c08d7e ran beside scratch simulations on the same 8 cores (two helpers' block benches, the KLU pairs above and loop runs of the new tails), up to 16 ngspice runs at once. It took 172.0 min and 794.7 CPU-minutes and ended SIGNOFF FAIL, because accuracy at tt ran past its 18 minutes and linearity at tt and slow past their 30 minutes. No row was missed on its figure, and the core configuration passed. Every other row held, including function at fast (0.0099 %). The minutes of each bench are about twice its time on an otherwise idle machine, so a clean-clone run must not share the machine with other simulations.

## Run of commit 982ed3a

The clean-clone run of 2026-12-25 on commit 982ed3a took 155.5 min and 801.5 CPU-minutes on 8 cores. For its first hour it shared the machine with the end of the run of 7c08d7e (up to 14 ngspice runs at once), so its wall times are long. The table gives the wall time of each bench's ngspice runs, summed over its corners and samples, from the times of its run folders. Each run is one thread, so these are upper bounds on its CPU time.

| Bench | Runs (corners or samples) | Wall minutes, summed |
|---|---|---|
| supply | 9 | 183.9 |
| function | 3 | 136.9 |
| mismatch | 30 | 122.5 |
| tempco | 3 | 96.5 |
| linearity | 3 | 71.9 |
| accuracy | 3 | 45.7 |
| disable | 1 | 40.8 |
| model | 3 | about 35 |
| startup | 3 | 26.9 |
| settle | 3 | 25.2 |
| powerup | 1 | 17.7 |
| every block bench together | | 18.5 |

Several benches came within a minute or two of their minutes in that run (tempco at fast 35.9 of 36, supply 23.8 of 24, accuracy 17.0 of 18). The minutes of every loop and sequence bench were raised after it to about twice its slowest corner there.

## Run of commit 6aea116

The clean-clone run of 2026-12-25 on commit 6aea116, the first with attempt 5, ended SIGNOFF PASS on both configurations with every fault caught. It took 115.0 min and 605.4 CPU-minutes on 8 cores, with no other simulation on the machine. That is still four times the budget, and only 5 minutes inside CI's 120-minute limit.

| Bench | Runs (corners or samples) | Wall minutes, summed | Longest run |
|---|---|---|---|
| supply | 9 | 101.7 | 13.4 |
| function | 3 | 91.5 | 35.5 (slow) |
| mismatch | 30 | 83.5 | 3.2 |
| tempco | 3 | 50.6 | 19.0 |
| linearity | 3 | 41.0 | 16.3 |
| disable | 1 | 36.3 | 36.3 |
| accuracy | 3 | 25.4 | 9.6 |
| startup | 3 | 24.6 | 9.9 |
| settle | 3 | 20.8 | 7.7 |
| powerup | 1 | 15.4 | 15.4 |
| model | 3 | about 30 | 10.6 |
| every block bench together | | 25.8 | |

The wall time is set by the order of the jobs more than by their sum. signoff starts the benches in the order of their rows, the locked rows first, so the disable deck, whose eight runs share one ngspice process, started 61 minutes into the monoloop run and ended at 98 minutes with the machine otherwise idle. The planted faults ran after it for 17 minutes, most of it the model bench again at three corners, whose block decks and loop transients ran one after the other.

The closest window halves in that run were the 0.2 V runs at 1.62 V in the supply bench at the fast and tt corners: 0.047 % at fast and 85 C, 0.044 % at fast and 0 C, 0.036 % at tt and 0 C, against 0.05 %. Those runs take the wait of their corner, whose supply is higher, and the loop is slower at 1.62 V. The supply figure rose from 0.043 to 0.095 % (fast, 0 C) against 0.5 %, part of which is settling left in the 1.62 V windows. Taking the wait from the lower of the corner's supply and the run's own would give those runs 20 us. It was not changed in this session.

## Run of commit af1d77a

The clean-clone run of 2026-12-25 on commit af1d77a has the decks and circuits of 6aea116, with two changes to the order of the work. The sequence benches and their rows moved to signoff/sequence.part.toml, which monoloop.toml includes ahead of the locked limits, and the model bench starts its three loop transients together with its block decks. signoff still started the locked rows' benches first, and the disable deck after them, 52.8 minutes into the monoloop run (61.1 in the run of 6aea116). The planted faults took 527 s (1027 s before). The run ended SIGNOFF PASS on both configurations in 5617 s (93.6 min) and 557.4 CPU-minutes on 8 cores. The budget of 150 CPU-minutes stays unmet (signoff/pending, ci_cpu_time).

## Attempt 6: loop runs that start near lock, lower scatter, shorter windows (kept)

Issue 11 asked for the whole CI within 240 CPU-minutes and 40 minutes on 8 cores with every row, corner, point and sample kept. We measured each lever on scratch copies of the decks of cd708b2 (2026-12-25, extracted core, one ngspice thread a run). Pairs marked side by side ran at the same time on this machine, which was loaded with other simulations, so their ratio holds better than their seconds.

| Lever | Before | After | Single-period scatter | Figures |
|---|---|---|---|---|
| trtol 3 at 1 ns (issue's probe), tt 0.6 V from enable, 20.2 us, side by side | 87.1 CPU-s | 93.1 CPU-s | 0.036 to 0.009 % | error 0.040 to 0.027 % |
| the same at slow 1.0 V, 40 cycles, side by side with trtol 3 at 0.5 ns and trtol 1 at 1 ns | 61.7 CPU-s (trtol 7, 0.5 ns) | 72.2 s (trtol 3, 1 ns), 78.0 s (trtol 3, 0.5 ns, kept), 93.8 s (trtol 1, 1 ns) | 0.044 %; 0.091 %; 0.017 %; 0.042 % | halves of every 22-cycle window at most 0.023, 0.054, 0.007 and 0.036 % |
| trtol 3 at 0.5 ns against a reference (reltol 1e-4, trtol 1, 0.25 ns), fast 1.0 V, 40 cycles, side by side | 63.8 CPU-s (trtol 7) | 70.5 s (trtol 3), 127 s (reference) | 0.051 %; 0.023 %; 0.024 % | error -0.058 % (trtol 7), -0.067 % (trtol 3), -0.068 % (reference) |
| trtol changed from 7 to 3 by `option` during a stopped transient | | | 0.051 %, as trtol 7 | no effect: a running transient keeps its tolerances (not kept) |
| lock preset, 22-cycle window, trtol 3 at 0.5 ns: accuracy bench, three corners, side by side | 874 CPU-s, 340 s wall (slowest corner) | 602 CPU-s, 211 s wall | 0.014 to 0.060 % before, 0.002 to 0.028 % after | worst 0.1011 to 0.0932 % (fast, 0.2 V) |
| the same, supply bench at fast and 0 C (four runs), side by side | 360 CPU-s, 364 s wall | 275 CPU-s, 278 s wall | 0.018 to 0.080 % before, 0.009 to 0.025 % after | 0.0950 to 0.0900 % |
| the same, linearity bench at fast | 364 CPU-s | 274 CPU-s (not side by side, both on the loaded machine) | | 0.0371 to 0.0362 % |
| the same, tempco bench at slow | | 397 CPU-s | | 0.0174 % |
| the same, mismatch, three samples | | 51 CPU-s a sample | | sigma 0.0291 MHz (three samples) |
| disable bench as eight runs of one phase | one ngspice process, 36.3 min (run of af1d77a) | eight runs of 3.9 to 4.3 min, 32 CPU-minutes in all (scratch run at tt) | | the same three pulses after every fall, 100.03 % shortest pulse, phase gap 12.57 % |
| product top at reltol 3e-4 (doc/notes/pad-edge-count.md) | 206 CPU-s (fast, 4.5 us) | 172 CPU-s | | wrong count at fast, not kept; chgtol 1e-15 counted right at 251 s |

Levers that were not kept:

- A step of 1 ns with trtol 3 scattered single periods by 0.09 % near 8 MHz, and 22-cycle windows then came within 0.054 % of halves at slow and 1.0 V. The accuracy bench at slow failed its halves check at 0.071 % on that setting.
- Starting a fine run from the cycle-averaged vc of a locked run, or from the lock of a coarse pre-run, and aiming each charge step at the law all failed (doc/notes/lock-preset.md).
- The product top's logic is about nine tenths of the function, disable and power-up decks' CPU (doc/notes/pad-edge-count.md), so no tolerance change makes those decks much cheaper.

How the figures moved against the run of af1d77a:

- Accuracy at slow and 0.2 V moved from 0.0565 to 0.0353 % (old and new decks side by side), by 0.021 %. In 2 us blocks from 16 us on, the old run wandered between 0.011 and 0.066 % with neighbouring blocks alike, which is the correlated scatter of the default trtol at 1.6 MHz, while the new run came to 0.037 % smoothly. Preset runs of 30 cycles at slow and 0.2 V read +0.0383 % with reltol 1e-4, trtol 1 and 0.25 ns, +0.0404 % with the default trtol and +0.0364 % with trtol 3 (single-period scatter 0.0022, 0.0212 and 0.0055 %), so the old figure sat 0.018 % high inside that wander. At fast and 1.0 V the default trtol read 0.010 % above the same reference, while trtol 3 came within 0.0005 % of it.
- The supply shift at fast, 0 C and 1.0 V moved from 0.095 to 0.074 %, by 0.021 %. The old 1.62 V runs kept the corner's wait of 12 us while the loop is slower at 1.62 V. The thirds of the old 0.2 V window at 1.62 V climbed from 0.032 to 0.066 to 0.090 %, which is the unsettled window that the last run noted, and its halves were 0.0487 % apart against 0.05 %. The new runs take their wait from the loop's own time constant, and their thirds agree within 0.004 %.
- Every other figure measured here moved by less than 0.02 %.

## Run of commit 01aa1ce

The clean-clone run of 2026-12-25 on commit 01aa1ce (`bash .ci/run` with shared/ beside the clone and an empty HOME, the only simulation on the machine) ended SIGNOFF PASS on both configurations with every planted fault caught. It took 3055 s (50.9 min) and 319.8 CPU-minutes on 8 cores, against 93.6 min and 557.4 CPU-minutes for af1d77a. The budget of 150 CPU-minutes and the issue's 240 CPU-minutes and 40 minutes are not met, and ci_cpu_time stays on signoff/pending.

The table gives the wall time of each bench's runs from their run folders, summed over corners, points and samples (each run is one thread), and its longest run.

| Bench | Runs | Wall minutes, summed | Longest run |
|---|---|---|---|
| function | 3 | 58.9 | 22.4 (slow) |
| supply | 9 | 43.3 | 5.1 |
| mismatch | 30 | 34.6 | 3.9 |
| disable | 8 | 33.9 | 4.4 |
| tempco | 3 | 21.5 | 7.4 |
| startup | 3 | 19.6 | 7.2 |
| linearity | 3 | 16.6 | 5.6 |
| model | 3 | 14.5 | 5.1 |
| settle | 3 | 14.2 | 6.2 |
| powerup | 1 | 11.4 | 11.4 |
| accuracy | 3 | 10.7 | 3.7 |
| every block bench and the flow together | | 15.1 | |

The function, settle, startup and power-up decks did not change, yet they took 104 wall-minutes summed here against 152 in the run of 6aea116 (the last run with such a table, with the same decks), so part of the gain between the two whole runs comes from the load on the cores and not from the decks. The side-by-side pairs of attempt 6 are the measure of each lever. The planted faults took 372 s after the rows. Every figure of the run lies within 0.02 % of the run of af1d77a: accuracy 0.0932 % (was 0.1011), linearity 0.0348 % (0.0371), mismatch sigma 0.0289 MHz (0.0290), tempco 0.0467 % (0.0455), supply 0.0877 % (0.0950), current 226.7 uA (226.8), model 0.0642 % (0.0721), and function, settle, ringing, startup and the sequence rows as before to the digit.

The product top's three decks are now about a third of the CPU and hold the critical path (function at slow, 22 min). Their logic's kit cells are about nine tenths of their CPU (doc/notes/pad-edge-count.md), which no tolerance setting removes. On 2 cores this run would take about 160 minutes, past CI's 120.

## The drawn core with its stress dummies

The op-amp now has 48 dummy fingers on the diffusions of its pair, sinks and mirrors (doc/notes/diffusion-edge-stress.md), and Magic extracts each as a transistor whose terminals are all one net. With them as extracted, one loop run of the current bench at tt took 146.9 CPU-s against 124.8 CPU-s for the old layout (scratch runs side by side, extracted core), 18 % more. layout/annotate.py now merges the shorted dummies of each net, bulk and length into one instance with their widths and junctions summed, which changes no node: the same run then took 122.4 CPU-s. The whole CI run of this change is quoted in the README.

The clean-clone CI run of d7e8fd1 (2026-12-26), the first with the drawn core's stress dummies, its own netlists and the fvc_charge row, took 360.6 CPU-minutes and 69.3 min, against 319.8 CPU-minutes and 50.9 min for the run of 01aa1ce. Two causes are known, and neither was measured apart in a run of its own:

- The core configuration now runs fvc_block at three corners at reltol 1e-4 (doc/notes/fvc-charge-row.md), and its two layout faults rerun it, about 4 minutes of its 6.
- The machine ran three other simulation jobs beside CI for most of the run, at a load average of about 10 on 8 cores, which lengthens the wall time and, through shared cores and caches, also the CPU time.

The loop decks themselves did not grow: one loop run of the current bench took 122.4 CPU-s against 124.8 CPU-s on the old layout (above).

## The control and power-on repairs

The clean-clone CI run of c5a58d3 (2026-12-26), alone on the machine, took 411.3 CPU-minutes and 63.1 min. It adds the whole-IP current deck, the vctrl_zero run, the reset's four ramps and the en_late cell, and core_range reruns every point near the core's new floor for 40 us. The summed wall time of each bench's runs, which is close to their CPU because each run is one thread, gives the new parts:

| Bench | Run of d7e8fd1 (min) | Run of c5a58d3 (min) | Cause |
|---|---|---|---|
| current | 3.1 | 13.4 | the logic's kit cells and the reset on vdd, at reltol 1e-4 with KLU |
| vctrl_zero | | 8.7 | new: the product top for 22 us with the control input at 0 V |
| core_range | 5.8 | 7.7 | reruns of 40 us near the floor |
| por_block | 0.1 | 0.8 | four copies, 1 ms ramps |
| en_late_block | | 0.1 | new |
| planted faults (wall) | 8.5 | 10.3 | the faults' reruns of the same rows |

That is about 24 CPU-minutes. The rest of the 50.7 CPU-minutes between the two runs was not traced: the run of d7e8fd1 shared its cores with three other jobs, so the two totals do not compare bench for bench, and the loop decks' own summed wall times fell in this run (supply 72.5 to 58.4 min, function 64.6 to 52.2 min) while CPU rose. The CI budget of 150 CPU-minutes stays unmet (signoff/pending).
