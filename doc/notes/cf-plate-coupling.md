# C_F plate coupling in the drawn fvc

The first drawing of the C_F array covered each unit's top plate with m4 and joined the units with m4 straps across the gaps, over the shared m3 bottom plate. Magic extracts m4 over m3 as coupling between the two plates, 30 fF against the 500 fF of C_F. That charge flips with plate A and adds to the packet, so the fvc_block bench on the extracted fvc gave charge_err_pct = 5.9 % at tt against 0.15 % on the schematic, which would have moved every locked frequency by about 6 %.

Fix (layout/core.py): each active unit has a single via3 pad facing the middle gap, the plate A trunk runs in that gap over no m3, and the two rows of units have bottom plates of their own, joined on m2 round the end of the trunk. The extracted plate coupling is now 1.6 fF (0.3 %) and fvc_block gives charge_err_pct = 0.44 % at tt (extracted). C_int and the Miller capacitor keep full plates, where Magic adds about 4 % to each. That only scales the integrator gain and the compensation.
