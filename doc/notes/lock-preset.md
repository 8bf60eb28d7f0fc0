# Loop runs that start near lock

The accuracy, linearity, mismatch, tempco, supply and current benches, and the model bench's loop runs, read a settled frequency. They no longer replay the start from enable, which the function, settle, startup, disable and power-up benches show. Each such run starts with run high from the operating point, vc on the reference level (1.0 V, where the product ties vc_init) and the summing node at its virtual ground, and the deck itself moves vc to the loop's lock before it counts. Nothing passes between runs or benches, and no lock value is typed into a deck.

## How the deck finds the lock

The control section steps the transient from one rising edge of the clock to the next with `stop when` and `resume`. It averages vc over whole cycles, so the sawtooth that each charge transfer leaves on vc (C_F·Vref/C_int, about 42 mV) drops out.

- A point is two groups of whole cycles, each at least 0.3 us long. The first point gives Kv as the secant between its groups.
- At each point the deck estimates the loop's own lock from the drift of the averaged vc: vc_lock = vc + tau·dvc/dt, with tau = C_int/(|Kv|·C_F·Vref). The target is the loop's lock and not the law, because a mismatch sample can lock about 1 % away from Vctrl/(R·C_F·Vref).
- It then moves vc to that estimate with a 20 ns current pulse into the summing node, of charge C_int·Δvc, started on a rising clock edge. The integrator takes the charge, and the sawtooth keeps its phase.
- The next point waits 0.6 us after the pulse, three time constants of the tails' gate line filter, because the core's frequency follows vc only through that filter.
- Once a point predicts a step under 0.1 % of the frequency, that step is made too. The window then starts after the time that the loop needs to shrink a quarter of the last step to 0.005 %, and at least two tau later. At most six points and 400 edges are taken.
- The window is 22 cycles of the reference frequency, at trtol 3 and a step of at most 0.5 ns.

C_int is the design value of 12 pF. An error in it only costs one more point.

## Failures on the way

- A fresh start from the cycle-averaged vc of a locked run was 3.3 % off in its first microsecond (tt, 0.6 V, scratch copies), while 10 mV above it was 0.8 % off. The first charge transfer comes about 0.11 us after the start, so an operating point on the average lies half a sawtooth from the trajectory. The charge pulse on a clock edge avoids the question.
- A coarse pre-run (reltol 1e-3, step 5 ns) locked 0.9 % low, so a fine run from its vc still needed nearly the full wait.
- Aiming each step at the law stalled at tt and 1.0 V, where the loop itself locks about 0.1 % away from it.
- Updating Kv by a secant between successive points gave positive slopes and wild steps, so Kv is taken once, from the first point.
- With points of two single cycles, the 1.0 V run of the linearity bench at fast (13 MHz) stopped after three points with the loop still 0.2 % away and counted an unsettled window. Its microsecond blocks read -0.26, -0.12 and -0.08 %, and it was 0.03 % below the settled value. The halves check passed, because 22 cycles last only 1.7 us there. Two cycles at 13 MHz are 77 ns apart, and the drift between them multiplies the noise of the averaged vc by about tau/77 ns. With groups of at least 0.3 us the same run read -0.065, -0.061 and -0.061 % in the thirds of its window, against -0.068 % from a run at reltol 1e-4, trtol 1 and 0.25 ns (linearity 0.0362 %, against 0.0371 % in the run of af1d77a).

- In the first clean-clone run with the preset (commit 36327cc), the planted C_F fault's loop at fast and 0.2 V ended its search after two points and counted a window that was still 1.3 % from its lock, so the model bench stopped on the halves check (0.065 %) and the fault was not caught for its reason. The first group of the second point began before the gate line had settled after the first step, and right after the start the gate line's lag hid the drift of vc while the frequency was still falling from +22 to +13 %. A cycle now counts only if it starts after the settling time, and a point ends the search only if the frequency moved by less than 0.5 % since the last point. The same faulted deck then took four points and read +14.444 % flat from 4.4 us on.

## Checks of the settling

Every run of the accuracy bench at tt and slow and of the linearity bench at fast was split into the microsecond before its window and the three thirds of its window (scratch runs of the committed decks, extracted core). The thirds agree within the single-period scatter, and the microsecond before the window lies within 0.016 % of the window's mean (the most at slow and 0.2 V, where that microsecond holds one or two cycles). The planted C_F fault (seven units) still reaches its own lock and misses the model row by 12.5 % at slow.
