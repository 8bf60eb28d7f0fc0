# Period jitter above the stretch row

The jitter bench first estimated 0.18 % at tt, 0.14 % at slow and 0.26 % at fast against the 0.1 % stretch row (jitter, schematic, an estimate from .noise), reading tail_b's noise at 10 MHz alone. The ramp term dominates. At 10 MHz one tail carries 1.8e-22 A^2/Hz, about 33 times the shot noise of its 17 uA. The 5 uA I_top unit, the bias diode and the tail diode each add about a quarter of it, and the 3.8 times mirror multiplies all of them. Because the tail current is the difference I_top - I_vi, the noise of both branches adds while only their difference carries signal.

The bench now weights the whole spectrum over the half-period ramp, which reads 0.21 %, 0.17 % and 0.30 % for these tails. The three attempts on the tails, and the gate-line filter that was kept, are in jitter-attempts.md.
