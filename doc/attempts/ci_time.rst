==============
CI time
==============

The architecture budgets 150 CPU-min (user and system) for the whole CI.
Two CI runs on clean clones took 219.6 and 255.9 CPU-min, and the model
bench still to come needs about 30 CPU-min of it, so the other benches
must come down to about 120 CPU-min. Four benches take most of it: ripple,
powerup, the 120 trim samples and limit. Each attempt below keeps every
load, edge, corner and sample of the bench and every limit of its rows,
and changes only what is simulated around the figures or how it is
solved.

Every CPU figure below is user plus system time of one `signoff sim` run
(or of one ngspice run, where named), measured with /usr/bin/time on a
machine shared with three other jobs. The same run repeated under that
load differed by up to 30%, so step and Newton iteration counts, which do
not depend on the load, are given beside it. Every figure is from the
extracted core with the other blocks as schematics, as the benches hold
them.

1 Profile
=========

The following table gives where the steps of each bench go in its run at
tt before any change.

========== ============================================== =========== ===========
Bench      Phase                                          Steps       Share
========== ============================================== =========== ===========
trim       three power-ups (27, 0 and 70 C)               1734        23 %
trim       untrimmed threshold, three ramps and clears    1377        18 %
trim       six reads of the search and their clears       2926        39 %
trim       first clear, trimmed threshold at 27, 0, 70 C  1546        20 %
powerup    precharge of the store, 120 us                 521         0.3 %
powerup    carrier, 6.5 us                                about 210k  99.7 %
ripple     precharge to the enable, 85 us                 1885        3 %
ripple     ring, 0.3 us after the enable                  59398       97 %
limit      two passes of 150.3 us, carrier last 0.3 us    25606       (not split)
========== ============================================== =========== ===========

The trim figures are from sample 1 (7583 steps, 32147 Newton iterations).
A PGOOD edge costs 150 to 380 steps, while a quiet microsecond costs two,
because the tester holds the step to 0.5 us. In a rising probe the ramp
went on for up to 30 us after PGOOD had risen, and the untrimmed threshold
took three probes (coarse, medium and slow). The carrier takes about 36
steps a cycle, and the running ring about 200000 steps a microsecond.

Runs: trim, powerup and ripple at tt, 2026-12-25, /tmp/h2/trim_base_tt,
/tmp/h2/powerup_base_tt and /tmp/h2/ripple_base_tt; the limit deck of the
CI run, run by ngspice alone at tt, /tmp/h2/ci/lim.

2 Attempts
==========

Attempt 1: end a rising probe once PGOOD is up
----------------------------------------------

Tried
   Each read and each rising ramp of the tester also stops its paused
   transient when PGOOD passes 0.9 times the lowest level of the probe,
   which PGOOD reaches only once it is above half of VSTORE. The part's
   level is then taken from the forced profile at the time of the pause.
   The untrimmed threshold at code 16 is looked for first with one slow
   ramp 15 mV either side of the trimmed threshold plus one step per code
   between the trimmed code and 16. Only when PGOOD does not rise there are
   the coarse, medium and slow ramps run, as before. The slow ramp's rate
   (0.5 mV/us), the clear levels, the six reads and the 0.5 us step limit
   are unchanged.

Figure
   Steps a sample at tt fell from 7179 to 5454 on average over 40
   samples (sample 1: 7583 to 5767 steps, 32147 to 24885 iterations, 24%
   fewer). Sample 1 run alone, old and new in turn, twice, took 45.0 and
   38.1 s, then 34.8 and 28.3 s. The whole trim bench at tt (40 samples)
   took 1306.9 CPU-s before (eight samples at a time) and 983.9 CPU-s
   after (one at a time). The code and code_margin of every sample are
   unchanged, the three trimmed thresholds agree to their last printed
   digit (10 uV) and error_mv within 0.3 uV. untrimmed_v is 0.54 mV
   lower on average (0 to 0.81 mV), because its slow ramp now starts 15
   mV below the threshold instead of about 5 mV below, after a faster
   approach. Its 3-sigma row (a stretch row with no limit) reads 1.0855
   V against 1.0862 V. Samples 1 to 20 at ss_cold and ff_hot, against
   the same samples of the CI run, kept every code and trimmed
   threshold, error_mv within 0.6 uV, and took 7464 to 5747 and 6574 to
   4962 steps a sample. There untrimmed_v is 1.1 to 2.0 mV lower at
   ss_cold, where the detector is slowest, and 0.02 to 0.18 mV lower at
   ff_hot.

Run
   trim at tt, 40 samples, /tmp/h2/trim_base_tt and /tmp/h2/trim_new_tt;
   samples 1 to 20 at ss_cold and ff_hot, /tmp/h2/trim_new_ss_cold and
   /tmp/h2/trim_new_ff_hot; sample 1 alone, /tmp/h2/ci/ab_old_1, ab_new_1,
   ab_old_2 and ab_new_2.

Result
   Kept. The tests of the tester now run its steps on a small stand-in
   part (tests/cases/tester_part.sp).

Attempt 2: change the solver options at a pause
-----------------------------------------------

Tried
   The ripple run needs trtol = 1 through PGOOD's rise in the precharge
   (design faults, entry 1.6), but the running ring would take fewer
   steps with the default. The option was changed with `option trtol=7`
   at a pause before the enable.

Figure
   On a small RC deck, `option trtol=7 reltol=1e-3` at a pause left the
   step count of the resumed part exactly as before (3912 steps), while the
   same options set before `tran` cut the run from 7844 to 1513 steps.

Run
   /tmp/h2/ci/toy, ngspice alone.

Result
   Not used. ngspice copies the options into the transient when it
   starts, so they hold for the whole run.

Attempt 3: ripple with the default truncation tolerance
-------------------------------------------------------

Tried
   The ripple deck without trtol = 1, first with its 0.5 us step limit,
   then with 0.1 us.

Figure
   With 0.5 us steps the run stopped at 73.0 us at tt with "timestep too
   small" in the rectifier's well diode (xdut.xrect.xiso1.xdpwdnw). With
   0.1 us it ran at tt and ss_cold. The ring took 27227 steps at tt
   against 59398, and the run 844.7 CPU-s against 1545.5 CPU-s. vpp_mv
   was 1.0482 against 1.0639 mV at tt and 0.8249 against 0.8372 mV at
   ss_cold, margin_mv 103.18 against 103.18 mV and 103.69 against
   103.70 mV, and pgood_edges and stage_edges stayed 0. At ff_hot the run
   stopped at 74.4 us in the same diode as PGOOD rose in the precharge.
   With trtol = 3 and the 0.5 us limit it stopped there too, at 74.5 us
   (ff_hot), and the run at tt was then stopped after 449.1 CPU-s.

Run
   ripple at tt and ss_cold, /tmp/h2/ripple_new_tt and
   /tmp/h2/ripple_new_ss_cold; ff_hot, /tmp/h2/ripple_new_ff_hot; the
   0.5 us case, /tmp/h2/ci/rip; trtol = 3, /tmp/h2/ripple_t3_ff_hot and
   /tmp/h2/ripple_t3_tt.

Result
   Not kept. The deck keeps trtol = 1 and its 0.5 us limit (design faults,
   entry 7.1). The saving of about 45% of the ripple run waits for the
   stall's cause in the rectifier's wells (design review, C8).

Attempt 4: KLU in the limit deck
--------------------------------

Tried
   `.option klu` in benches/limit.sp, which runs with the default sparse
   solver.

Figure
   The deck before took 482.7 CPU-s at tt (inet_ua -3302.65 uA,
   ileak_na 11.006 nA). With KLU its first of two passes had not ended
   after 450.8 CPU-s, and the run was stopped.

Run
   limit at tt, /tmp/h2/ci/lim (before, ngspice alone on the CI run's
   deck) and /tmp/h2/limit_new_tt.

Result
   Not kept. Why KLU is slower on this deck, which holds the macro and a
   second core, was not found.

Attempt 5: looser tolerance on the carrier
------------------------------------------

Tried
   The powerup deck with reltol = 1e-3 in place of the sign-off's 1e-4,
   run from the end of the precharge through the carrier's first 0.5 us.

Figure
   The carrier took 5243 steps instead of 16210, but VSTORE did not
   rise: it read 1.096767 V at 120.5 us against 1.097153 V with the
   sign-off's tolerance, which has risen 0.36 mV from the start. The
   store's net current of about 36 uA (50 nF at 0.73 mV/us) is a small
   difference of the rectifier's much larger currents at the carrier
   frequency.

Run
   /tmp/h2/ci/pup, ngspice alone on the powerup deck at tt.

Result
   Not kept (design faults, entry 7.2).

Attempt 6: trapezoidal integration on the carrier
-------------------------------------------------

Tried
   The powerup deck with method = trap in place of the sign-off's gear.

Figure
   Over the carrier's first 0.5 us it took 10571 steps against 16210 and
   60.9 CPU-s against 99.0 CPU-s, and VSTORE read 1.0971544 V against
   1.0971531 V at 120.5 us. The whole bench: see the table in section 3.

Run
   /tmp/h2/ci/pup; powerup at tt, /tmp/h2/powerup_new_tt.

Result
   Kept. At tt the bench took 725.3 CPU-s against 1142.3 CPU-s. pgood_v
   read 1.09968 V against 1.09963 V, vload_v 1.09115 V against 1.09175
   V, start_v 1.09667 V against 1.09679 V, carrier_us 6.52 us and
   pgood_edges 1 as before. Against the CI run, pgood_v read 1.10330 V
   against 1.10325 V at ss_cold and 1.09949 V against 1.09944 V at
   ff_hot, and vload_v 1.09232 V against 1.09211 V and 1.08179 V against
   1.08309 V. carrier_us and pgood_edges were unchanged there too. The
   start level at the end of the precharge moves by up to 0.12 mV, and
   pgood_v by 0.05 mV at every corner. VLOAD is still rising under the
   soft start at the end of the run, which moves vload_v by up to 1.3
   mV.

Attempt 7: trapezoidal integration in the limit deck
----------------------------------------------------

Tried
   benches/limit.sp with method = trap, as in attempt 6. The limiter's
   halves test (the two halves of the last 100 ns within 2%) is kept.

Figure
   At tt the deck took 315.7 CPU-s against 482.7 CPU-s and 16732 steps
   against 25606 in its two passes. inet_ua read -3301.19 uA against
   -3302.65 uA, inet_m10_ua -3502.8 uA as before and ileak_na 11.006 nA
   as before. At ff_hot it took 330.7 CPU-s and 17885 steps against 24757
   in the CI run, with inet_ua -3299.71 uA against -3301.43 uA and
   ileak_na 13.816 nA as before. At ss_cold it took 350.2 CPU-s, with
   inet_ua -2836.85 uA against -2838.19 uA and ileak_na 6.092 nA as
   before.

Run
   limit at tt and ff_hot, /tmp/h2/limit_trap_tt and
   /tmp/h2/limit_trap_ff_hot; ss_cold, /tmp/h2/limit_trap_ss_cold.

Result
   Kept. The run still takes about five times the 1-minute budget of
   the architecture. Where its steps go was not split further.

Attempt 8: a node shunt or a looser abstol in place of trtol = 1
-----------------------------------------------------------------

Tried
   The ripple deck of the CI run of 4c35d94 at ff_hot, run by ngspice alone
   through the precharge to 92 us without trtol = 1, with abstol = 1e-12 in
   place of the sign-off's 1e-14 (0.1 and 0.5 us step limits), and with
   rshunt = 1e13 ohm and 1e12 ohm on every node.

Figure
   Every variant stopped between 74.27 and 74.45 us with 'timestep too
   small' in the diode dinner of the first stage's isolation box
   (xdut.xrect.xiso1.xdpwdnw), as VLOAD begins to rise under the soft
   start. That diode runs from the stage's p-well at VSS to its rail V1,
   which floats on leakage with the carrier off, and its model has a
   high-injection knee of 100 nA. The deck with trtol = 1 passed the same
   point in 23.6 CPU-s.

Run
   /tmp/m0/rp (variants A to H), 2026-12-25.

Result
   Not kept. The ripple run keeps trtol = 1.

Attempt 9: ripple's option change at a pause, on the bench itself
-----------------------------------------------------------------

Tried
   Attempt 2 on the ripple bench itself: the run paused halfway between the
   precharge switch opening and the ring's enable, took `option trtol=7`
   and resumed, so that the ring would run at the default tolerance while
   the precharge kept trtol = 1.

Figure
   The run at tt took 1623.6 CPU-s (1620.4 s user, 3.2 s system) against
   1545.5 CPU-s before, with vpp_mv 1.0638 against 1.0639 mV and
   margin_mv 103.18 mV as before. A small RC deck again took 186 steps
   with and without the option at the pause, and 91 with trtol = 7 set
   before the run.

Run
   ripple at tt, build/sim/ripple_split_tt, 2026-12-25, and the RC deck
   in /tmp/trt, ngspice alone.

Result
   Not kept, for the reason found in attempt 2. A pre-charge run and a
   separate ring run from its state were not tried, because the array's
   NQS card keeps its channel charge inside the device, where no .ic
   reaches it.

Attempt 10: ripple at the default tolerance with the VLOAD hold-down
--------------------------------------------------------------------

Tried
   The load switch now carries a 7 pF MIM and a hold-down NMOS on VLOAD,
   which changes the node at which the stall of attempt 3 began as the
   switch closed in the precharge. The ripple deck was run without
   trtol = 1 at the three corners on the macro with the repaired limiter,
   supply sense and switch.

Figure
   ff_hot passed the precharge and ran the ring for 4.7 CPU-min before it
   was stopped. tt and ss_cold stopped at 71.9 us with "timestep too
   small" in the same well diode (xdut.xrect.xiso1.xdpwdnw), as PGOOD rose
   in the precharge.

Run
   build/sim/ripplet7_tt, build/sim/ripplet7_ss_cold and
   build/sim/ripplet7_ff_hot of the integration checkout, 2026-12-25, a
   copy of the ripple bench without trtol = 1.

Result
   Not kept. The stall moved from ff_hot to tt and ss_cold, so the ripple
   deck keeps trtol = 1.

3 Results
=========

Each figure below is the CPU time in seconds of one `signoff sim` run
alone at the corner, except the two rows of sample 1, which ran the trim
bench's own Tcl on the deck of that sample, and the limit run before,
which ran the CI run's deck in ngspice alone. "not run" marks a corner
whose run before was not repeated here. The CI run's figures of that
corner are then the reference for the bench's figures.

The following table gives the CPU time of each bench run here, before and
after the attempts kept.

====================== ======== =================== ================== ===============================
Bench                  Corner   Before (CPU-s)      After (CPU-s)      Runs in /tmp/h2
====================== ======== =================== ================== ===============================
trim, 40 samples       tt       1306.9 (8 at once)  983.9 (1 at once)  trim_base_tt, trim_new_tt
trim, samples 1 to 20  ss_cold  not run             524.3              trim_new_ss_cold
trim, samples 1 to 20  ff_hot   not run             444.3              trim_new_ff_hot
trim, sample 1, twice  tt       45.0, 34.8          38.1, 28.3         ci/ab_old_1 to ci/ab_new_2
powerup                tt       1142.3              725.3              powerup_base_tt, powerup_new_tt
powerup                ss_cold  not run             1096.9             powerup_new_ss_cold
powerup                ff_hot   not run             569.7              powerup_new_ff_hot
ripple                 tt       1545.5              unchanged          ripple_base_tt
limit                  tt       482.7               315.7              ci/lim, limit_trap_tt
limit                  ss_cold  not run             350.2              limit_trap_ss_cold
limit                  ff_hot   not run             330.7              limit_trap_ff_hot
====================== ======== =================== ================== ===============================

The attempts that were not kept took 844.7, 868.1 and 19.7 CPU-s (ripple
at tt, ss_cold and ff_hot, attempt 3), 13.3 and 449.1 CPU-s (ripple with
trtol = 3 at ff_hot and tt, attempt 3) and 450.8 CPU-s (limit with KLU,
stopped, attempt 4).

4 Estimate for CI
=================

The estimate below scales each bench's time in the CI run of 2026-12-25
(commit 76bb521, all eight cores busy) by the ratio of CPU time after and
before that was measured here. The trim ratio is the mean of the two
sample-1 pairs, the powerup and limit ratios are those at tt, and the
benches not changed keep their time. The trim searches that start
powerup, ripple and rampup also got shorter, which the estimate leaves
out.

=========================== ============= ====== ==============
Benches                     CI run (min)  Ratio  Estimate (min)
=========================== ============= ====== ==============
trim, 120 samples           54.8          0.83   45.5
powerup, 3 runs             57.7          0.635  36.6
ripple, 3 runs              67.3          1      67.3
limit, 3 runs               22.6          0.654  14.8
rampup, 9 runs              5.1           1      5.1
every other bench, 39 runs  12.2          1      12.2
whole of pop_rail.toml      219.7                181.5
=========================== ============= ====== ==============

CI would then take about 182 CPU-min before the model bench and about
212 CPU-min with it (at most 5 CPU-min a corner at three corners, and its
planted fault at three more), against the budget of 150 CPU-min. This is
an estimate from the benches' CPU time, and CI was not run. The ripple
run is now the largest part. Attempt 3 would take about 30 CPU-min off it
once its stall at ff_hot is cured, and the budget would still not be met.
