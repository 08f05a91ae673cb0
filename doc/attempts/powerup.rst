=====================
Powerup run time
=====================

The architecture budgets 15 CPU-min for one powerup run. The run must start
the carrier at least 35 mV below the threshold found on the detector alone
with PGOOD low, let the carrier alone charge the 50 nF bench store through
the last 5 mV or more, and read VLOAD a fixed time after PGOOD rises that
covers the soft start at every corner, with the carrier on and 100 kohm on
VLOAD. The carrier costs about 2 CPU-min a microsecond (33 time steps a
cycle, 900 cycles a microsecond, extracted core), and the store climbs at
about 0.74 mV/us on the carrier, so the last 5 mV alone take 7 us and the
latency and the read time add about 10 us more.

Every CPU figure below is user plus system time of one `signoff sim` run,
measured with /usr/bin/time on a machine shared with three other jobs.
Every figure is from the extracted core with the other blocks as
schematics, as the testbench holds them.

Attempt 1: the testbench as it stands
=====================================

Tried
   The bench charger holds the store 90 mV below the found threshold while
   the reference settles, raises it to 40 mV below, where the carrier
   starts at -10 dBm with PGOOD low, lifts it to 7 mV below in 0.5 us with
   the carrier on and opens 1 us after the carrier started. The run goes on in 0.25 us
   steps until PGOOD is above half of VSTORE and then for 8 us more.

Figure
   The following table gives each corner's run. The carrier-off hold
   lasted 80 us at tt and ff_hot and 180 us at ss_cold, where a hold of
   80 us had stopped the first run without a figure after 2494 CPU-s,
   because READY was not yet up (design faults, entry 10.3).

   ======== ======== ========== ========== =========== ======= ========= ========
   Corner   CPU-s    Carrier    Carrier    Slope       Switch  pgood_v   vload_v
                     alone      run        mV/us       closed
   ======== ======== ========== ========== =========== ======= ========= ========
   tt       2275     8.81 mV    21.0 us    0.739       2.54 us 1.1007 V  1.1046 V
   ss_cold  2238     8.71 mV    22.5 us    0.645       4.22 us 1.1034 V  1.1064 V
   ff_hot   1984     9.04 mV    20.0 us    0.839       1.32 us 1.1005 V  1.1050 V
   ======== ======== ========== ========== =========== ======= ========= ========

   "Carrier alone" is the rise of VSTORE from the charger's opening to the
   PGOOD edge, "carrier run" the whole run with the carrier on and "switch
   closed" the time from the PGOOD edge until VLOAD is within 20 mV of
   VSTORE. About 8 us of each run goes to the read time and 11 to 14 us to
   the carrier alone.

Run
   build/sim/powerup1_tt, build/sim/powerup2_ss_cold (build/sim/powerup1_ss_cold
   for the stopped run) and build/sim/powerup1_ff_hot of 2026-12-25,
   `signoff sim signoff/pop_rail.toml powerup`.

Result
   Kept, since every figure that it prints comes from the carrier alone,
   but at 2.2 to 2.5 times the budget.

Attempt 2: a looser truncation tolerance on the carrier
=======================================================

Tried
   The tt deck of attempt 1, with trtol = 20 in place of the default 7,
   run through the first 3 us of the carrier (1 us with the charger, 2 us
   alone), against the same deck unchanged. The relative tolerance stays at
   the sign-off's 1e-4, because 1e-3 loses the store's charge (design
   faults, entry 7.2).

Figure
   The run to 123 us took 52494 time steps and 189.0 CPU-s against 82119
   steps and 267.2 CPU-s, about 29 % less CPU time. VSTORE rose 1.4657 mV
   from 121 to 123 us against 1.4747 mV unchanged, 0.6 % less, and read
   1.0933745 V against 1.0933885 V at 123 us.

Run
   build/scratch/att, tclsh short.tcl on a copy of the tt deck of attempt
   1, ngspice alone, 2026-12-25.

Result
   Not kept. It would bring the tt run to about 27 CPU-min, still over the
   budget, and the whole testbench was not run with it at any corner.

Attempt 3: a shorter read and a looser truncation tolerance
===========================================================

Tried
   The whole testbench with trtol = 20 on the carrier (attempt 2), the
   charger's last level at 6 mV in place of 7 mV below the found threshold,
   and VLOAD read 6 us in place of 8 us after the PGOOD edge, which still
   covers the slowest soft start of attempt 1 (4.22 us at ss_cold).

Figure
   At tt the run took 1287.3 CPU-s (1283.2 s user, 4.1 s system) against
   2275 CPU-s. The carrier alone charged 7.69 mV to the edge, which came at
   1.1004 V against 1.1007 V, and VLOAD read 1.1030 V 5.9 us after it. The
   run then stopped without its figures, because the read fell a few
   nanoseconds past the last point of the written 10 ns grid. The run now
   goes on two grid steps past the read.

Run
   build/sim/powerup_fast_tt of the integration checkout, 2026-12-25,
   `signoff sim signoff/pop_rail.toml powerup`; the figures were read from
   its written waveform.

Result
   Kept. ss_cold and ff_hot were run only in CI.

