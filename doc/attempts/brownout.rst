========
Brownout
========

1 Design
========

The brownout testbench powers the core and the switch at code 16 with
100 kohm on VLOAD, drops VSTORE from 1.20 V to 0.50 V in 10 us, holds it
there for 50 us and raises it again in 10 us. Its row, pgood_low_brownout,
takes the highest PGOOD or VLOAD as a share of VSTORE from 5 us after the
fall until VSTORE is back at 1.07 V, and allows 10 % at every corner.

The supply sense in circuits/vref.sp raises LOW below the detector's floor,
and LOW pulls READY down, which takes PGOOD and the switch gate with it.
The switch opens only while its driver's hv PMOS still has gate drive, so
READY has to fall while VSTORE is high enough. At tt and ff_hot it does,
and the row is met. At ss_cold it is not.

2 Attempts
==========

Each attempt below was run on the extracted core with the schematic switch.
Run folders are under build/sim.

The table below gives dip_pct and the VSTORE at which READY fell.

=====================================================  ============  ============  ============
Attempt                                                tt            ss_cold       ff_hot
=====================================================  ============  ============  ============
None, before the repair (brown_tt0)                    100 %         not run       not run
1: D sense on a copy of the reference's current        100 %         not run       not run
2: own divider, stack 3/3 um, 0.4 pF hold (a9)         0.44 %        0.59 %        0.48 %
3: own divider, stack 1/1 um, 0.4 pF hold (final)      0.44 %        104 %         0.48 %
=====================================================  ============  ============  ============

Attempt 1 is run brown_tt1. Attempt 2 is runs brown_tt9, brown_ss9 and
brown_ff9. READY fell at 0.91 V at tt and 0.85 V at ss_cold there, but the
large gates of the stack made the tap lag so much that the floor row read
0.848 V at ss_cold (run floor_ss9), above its 0.80 V. Attempt 3 is runs
brownout_tt_f, brownout_ss_cold_f and brownout_ff_hot_f. It keeps the floor
row at 0.76 V at ss_cold, but READY there falls only in the hold.

Between attempts 2 and 3, the sizes that met the floor row at ss_cold
(runs floor_ss_cold_a10 to a13) all left READY high until VSTORE was below
0.72 V on the fast fall at ss_cold, and the switch stayed closed in every
one of them. A run with READY forced low near 0.78 V at ss_cold on the
schematic (run b_k10 of the same session) left VLOAD at 0.46 V in the hold,
so the switch driver, and not only the sense's speed, sets the limit.

3 Result
========

The row is met at tt (0.44 %) and ff_hot (0.48 %) and missed at ss_cold
(104 %). Below about 0.8 V at ss, 0 C, the switch gate follows VSTORE down
and the driver's pull-ups cannot lift it within the fall. Opening the
switch there needs a stronger gate pull-up in the switch driver, or a
READY that falls above 0.82 V on a fast fall while it still stays high
down to 0.80 V on a slow one.
