==================================
Time-step stalls at the detector
==================================

Decks that simulate the detector through its edges stop with "timestep too
small", and the run names an isolbox junction diode as the trouble. They
have run with a tightened truncation tolerance (trtol = 1) and, before, with
0.1 us time steps.

Attempt 1: find the device behind the stall
===========================================

Tried
   A detector deck with the tester's profile (power-up, then clears to
   0.77 V and ramps at 20 mV/us and 0.5 mV/us through the threshold) was run
   at tt with the default truncation tolerance and 0.5 us steps, changing
   one thing at a time.

Figure
   The deck as it stands stalled at 531 us. It stalled also with abstol at
   1e-12, with trap in place of gear, without the load switch, with reltol
   at 1e-3, with gmin at 1e-15 and with rshunt = 1e12, and without the
   follower's isolbox (then naming node vstore). It ran to its end (874 us,
   2999 points) when every rhigh of the ladder and the switch was replaced
   by a plain resistor of the same value, and also with a 1 fF cshunt on
   every node (but not with 0.1 fF).

Run
   Copies of the trim testbench's detector deck at tt, 2026-12-25,
   schematic, run by ngspice alone.

Result
   With plain resistors in place of rhigh that deck ran clean, but the
   offset testbench, which holds only the reference and the comparator and
   no rhigh, stalled in 4 of 40 mismatch samples at tt with the default
   tolerance, naming the follower's isolbox. The stall therefore comes from
   more than one device at the comparator's edges, and its cause is not
   isolated. The kit's resistor and junction models must stay. The decks
   keep trtol = 1, and the tester's steps were relaxed from 0.1 us to
   0.5 us, which cut a trim run at tt from about 18000 to 8000 steps.
