=====================
Detector latency
=====================

The architecture budgets 2 us (4 us at ss, 0 C) from VTAP crossing VREF to
PGOOD at half of VSTORE. The hyst testbench measures it at codes 16 and 31
on a 5 mV/us ramp (``signoff sim signoff/pop_rail.toml hyst``). Every figure
below is from the schematic.

Attempt 1: smaller second-stage gate, then twice the first-stage current
========================================================================

Tried
   The first stage's output o1 slews on its half-tail current into the gate
   of the second-stage PMOS. That PMOS was cut from 2/2 um to 1/1 um, which
   keeps its width-to-length ratio at twice that of the load and quarters
   its gate area. The first-stage tail and the second-stage sink were then
   widened from 2 um to 4 um, which doubles both currents.

Figure
   At tt the latency went from 3.30 us (code 31) to 2.55 us after the
   smaller gate and to 1.54 us after the wider tail. At ss_cold it is
   1.85 us. The hysteresis is 122.3 mV at tt (136.1 mV before) and the
   quiescent current at tt rose to 0.346 uA (iq, before the limiter was
   added).

Run
   hyst at tt and ss_cold, iq at tt, floor and refstart at ss_cold,
   rampdown at ff_hot, 2026-12-25, schematic.

Result
   Kept. The budget of 2 us (4 us at ss, 0 C) is met on the schematic at
   both corners run. On the drawn core the wiring adds capacitance to the
   comparator's nodes, and the CI run of 2026-12-25 (hyst, extracted core)
   gives 2.14 us at tt, 2.46 us at ss_cold and 1.76 us at ff_hot, so tt is
   still over the budget.
