=============================
Reference settling, attempt 1
=============================

1 Design
========

After a 10 us ramp of VSTORE the reference starts through its start-up sink
on node B, which is released when the sense device xm_sn (lv NMOS, 1/1 um)
pulls SB low. This happens near A = 0.3 V, while A settles near 0.55 V at
typical. The loop then climbs the rest of the way on its own small currents,
which takes about 15 us at typical. The architecture's budget is 2 % within
10 us, and the specification's own row (startup) allows 50 us to 1 %.

2 Attempt
=========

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

3 Result
========

A weaker sense device shortens the settling only at typical. Where it holds
the sink on past the final value of A, the reference locks at several
microamperes with READY low (3.3 uA at tt for 0.3/10 um, 4.8 uA at ff_hot for
0.5/4 um), which is the failure that the present size was chosen to avoid.
The release threshold of a single sense device cannot follow A across the
corners closely enough. A release that compares A with a replica of its own
settled value, or a start-up current that scales with the loop's deficit, is
the next step. The budget of 2 % within 10 us stays unmet, and the
specification's 50 us is met.
