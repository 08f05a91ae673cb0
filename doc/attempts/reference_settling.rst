==================
Reference settling
==================

1 Design
========

After a 10 us ramp of VSTORE the reference starts through its start-up sink
on node B, which is released when the sense device xm_sn (lv NMOS, 1/1 um)
pulls SB low. This happens near A = 0.3 V, while A settles near 0.55 V at
typical. The loop then climbs the rest of the way on its own small currents,
which takes about 15 us at typical. The architecture's budget is 2 % within
10 us, and the specification's own row (startup) allows 50 us to 1 %.

READY releases PGOOD and the TRIM pins. It follows the settling through the
delay node T, which charges only after the start-up has let go.

2 Attempt 1: a later release of the start-up
============================================

The release was moved closer to the final value of A by weakening xm_sn, so
that the sink keeps pulling B down for longer. Two sizes were run with the
refstart bench on the schematic. Both were taken back, and circuits/vref.sp
keeps xm_sn at 1/1 um.

The table below gives the settling time to 1 % from the start of the ramp.

=================  ===============  ======================  ======================  ============================
xm_sn              Release near A   tt                      ss_cold                 ff_hot
=================  ===============  ======================  ======================  ============================
1/1 um (kept)      0.30 V           26.7 us                 36.8 us (CI run)        22.9 us
0.5/4 um           0.37 V           20.1 us                 36.5 us                 sink never released
0.3/10 um          0.42 V           sink never released     29.5 us                 not run
=================  ===============  ======================  ======================  ============================

The runs are in /tmp/h2/refstart_tt0 and /tmp/h2/refstart_ff_hot0 (1/1 um), /tmp/h2/refstart_tt_a2,
/tmp/h2/refstart_ss_a2 and /tmp/h2/a2_refstart_ff_hot (0.5/4 um), and
/tmp/h2/refstart_tt_a1 and /tmp/h2/refstart_ss_a1 (0.3/10 um). The ss_cold
figure of the kept size is from the CI run of 2026-12-25.

A weaker sense device shortens the settling only at typical. Where it holds
the sink on past the final value of A, the reference locks at several
microamperes with READY low (3.3 uA at tt for 0.3/10 um, 4.8 uA at ff_hot for
0.5/4 um), which is the failure that the present size was chosen to avoid.
The release threshold of a single sense device cannot follow A across the
corners closely enough.

3 Attempt 2: READY after a settled reference at a working supply
================================================================

Two faults were met with READY. On a 10 ms ramp at ff_hot READY rose at
VSTORE = 0.43 V, where the TRIM keepers cannot hold against a leaking fuse
bank. On the drawn core at tt, VSTORE raised to 1.10 V in 10 us left PGOOD
high, although VREF was within 0.01 % at READY. The edge of READY coupled
6.8 mV into VTAP through the READY track along the ladder.

READY now needs three things: the start-up released, a supply sense that
holds T clear until two keeper-sized hv NMOS in series with their gates at
VSTORE sink more than a copy of the reference's current, and the delay of T.
READY cuts the sense's pull-up, so a dip of VSTORE after READY does not
restart the delay. READY's pull-up is a copy of the reference's current
(about 11 nA), so that it rises over some 30 us in the drawn core. Six
devices were added, the largest an lv PMOS of 0.5/1 um.

The table below compares READY before and after the change. The slow-ramp
and VREF figures come from short decks of the schematic core and switch
(folder /tmp/h2b/x, runs slow_0, slow_fin, start_0 and start_fin). The
VREF error is taken against its settled value at the end of each run.

===========================================  =========  =========  =========
Figure                                       tt         ss_cold    ff_hot
===========================================  =========  =========  =========
VSTORE at READY, 10 ms ramp, before          0.550 V    0.782 V    0.422 V
VSTORE at READY, 10 ms ramp, after           0.729 V    0.781 V    0.671 V
VREF error at READY, 10 ms ramp, before      -4.5 %     -1.7 %     -13.0 %
VREF error at READY, 10 ms ramp, after       -2.0 %     -1.7 %     -2.4 %
VREF error at READY, 10 us ramp, after       -0.018 %   -0.005 %   -0.046 %
===========================================  =========  =========  =========

On a slow ramp VREF is still low at READY because it rises by about 2 %
between 0.8 and 1.2 V of VSTORE, which no delay removes. At ss_cold the
reference itself starts near 0.78 V, so READY did not move there.

The table below gives the refstart bench on the extracted core before the
change (runs /tmp/h2b/runs/main2_refstart_CORNER, a copy of the main branch
with its layout) and after it (runs /tmp/h2b/runs/r9_refstart_CORNER). On an
earlier layout, where READY's track ran along the ladder, the fast edge of
READY threw VREF out of its 1 % band at ff_hot and set the settling time
there to 65.0 us (run /tmp/h2b/runs/main_refstart_ff_hot).

=================================  =========  =========  =========
Figure                             tt         ss_cold    ff_hot
=================================  =========  =========  =========
Settling to 1 % (startup), before  23.1 us    47.5 us    9.6 us
Settling to 1 % (startup), after   21.2 us    47.5 us    10.7 us
READY at half VSTORE, before       51.0 us    86.2 us    66.6 us
READY at half VSTORE, after        59.3 us    100.1 us   82.7 us
=================================  =========  =========  =========

4 Result
========

READY now rises only above the level at which the keepers hold their pins,
and only after VREF is within 0.06 % on a fast ramp. VSTORE raised to 1.10 V
at code 16 leaves PGOOD low on the extracted core at tt and ss_cold, and the
leaky fuse bank passes again with 100 Mohm on every pin at ff_hot. The
settling itself is unchanged. At ss_cold it takes 47.5 us on the present
layout, close to the specification's 50 us, against 25.5 us on an earlier
layout without the 51 fF between A and B (run
/tmp/h2b/runs/r8_refstart_ss_cold). The architecture's budget of 2 % within
10 us stays unmet. A release that compares A with a replica of its own
settled value, or a start-up current that scales with the loop's deficit,
is the next step for the settling.

5 Attempt 3: node A kept clear of B and TC
==========================================

The design review set a second margin row, startup_margin, at 25 us at
every corner, and a run of 10 mismatch samples at ss_cold against the
specification's 50 us. layout/core.tcl now routes node A first in its
channel and keeps the tracks on either side of it free, which takes A's
coupling to B from 52 fF to 2.2 fF and to TC from 43 fF to nothing.

The table below gives the settling time to 1 % on the extracted core, with
the run folders under build/sim.

=====================================  ==========  =================  ==========
Figure                                 tt          ss_cold            ff_hot
=====================================  ==========  =================  ==========
startup before (CI run of fe8e371)     23.1 us     47.5 us            9.6 us
startup after, nominal                 21.7 us     38.2 us            see below
startup after, 10 mismatch samples     not run     36.1 to 40.1 us    not run
=====================================  ==========  =================  ==========

The nominal runs are refstart_tt_a15 and refstart_ss_a15, the sampled run
is refstart_ss_mc10 (sigma 1.4 us). The ff_hot figure is in
refstart_ff_hot_f.

At ss_cold the start-up sink lets go 12 us into the run with A at 0.47 V,
and the loop then climbs to its final 0.61 V on its own currents over some
25 us. The schematic takes 36.8 us there as well, so the remaining time is
the circuit's and not the layout's. startup_margin stays missed at
ss_cold. A start-up current that scales with the loop's deficit, or a
release that compares A with a replica of its settled value, is still the
next step.
