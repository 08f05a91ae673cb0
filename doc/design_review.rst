=====================================
pop-rail design review findings
=====================================

1 Findings of the plan review
=============================

The plan review of the pop-rail architecture found the faults below. The
table gives each finding with the case that fails, its severity, the fix
that the circuits carry and the bench or run that covers it. Figures named
here come from the schematic runs listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - PGOOD measured the detector's delay, not its threshold, when VSTORE
       climbed at 70 mV/us on the array alone.
     - Serious
     - The powerup command first charged a 5 nF bench store behind the bond
       wire from 25 mV below the threshold found at the corner. It now lets
       the carrier charge a 50 nF store through the threshold at about
       0.7 mV/us (case C12 below). The detector latency is printed by hyst.
     - powerup (function_typ, function), hyst.latency_us
   * - R2
     - PGOOD could rise during the reference's start-up, and leakage cannot
       hold it low at every corner.
     - Serious
     - PGOOD is a NOR with an active pull-down gated by READYB, and the
       switch gate is held at VSTORE until PGOOD and READY are both high.
       READY needs the reference's current through an hv cascode that
       conducts above about 0.7 V, a ratioed copy to discharge against and
       about 15 us of delay after the start-up has let go. PGOOD carries a
       40 fF MIM capacitor to VSS.
     - rampup at 0.1 and 10 ms (pgood_low_rising) and 60 ms
       (pgood_low_slow_charge), rampdown (pgood_low_falling), floor
   * - R3
     - The detector's floor sat at the slow corner's own supply.
     - Serious
     - Long-channel lv devices behind hv cascodes in the reference and the
       comparator. refstep steps from the corner's supply toward 1.20 V.
     - floor (detector_floor, at most 0.80 V), refstart, refstep, hyst at
       code 31
   * - R4
     - No trim code was defined at the corners or at power-up.
     - Serious
     - TRIM inputs have keeper pull-downs and 00000 gives the highest
       threshold. powerup, ripple and rampup run the production trim first.
       ripple prints nothing unless PGOOD is high and VLOAD is within 20 mV
       of VSTORE before the enable. rampup also runs at 00000.
     - rampup, ripple, powerup
   * - R5
     - The CI did not fit 30 minutes and the ripple window could not catch a
       toggle.
     - Serious
     - ripple runs 350 ns after the enable and prints margin_mv, the
       comparator's smallest input margin. The long benches are listed first.
     - CI times in the README
   * - R6
     - The trim error budget did not close.
     - Serious
     - A sixth read keeps the nearer of the two bracketing codes. The
       hysteresis is a ratio on the ladder. Probes clear PGOOD at 0.80 V and
       ramp at 0.5 mV/us.
     - trim (threshold_trimmed and its stretch row), tests/test_trim.tcl
   * - R7
     - The hysteresis had no margin at the ends of the range.
     - Serious
     - While PGOOD is high the ladder shorts an 11-unit segment, which
       lowers the falling threshold by VREF times 11/46, about 113 mV at
       every code and flat with temperature.
     - hyst at codes 0, 16 and 31 at every corner, and the comparator fault
   * - R8
     - The Q = 30 coil and corner shifts cost rectifier margin.
     - Minor
     - 36.8 uA at typical against the 17 uA budget. The match was chosen at
       typical and run unchanged at both other corners.
     - rect (delivered_current)
   * - R9
     - Top-stage NMOS on the substrate would see more than 1.32 V.
     - Minor
     - Every rectifier NMOS sits in an isolated p-well tied to its stage,
       with the kit's isolbox junctions in the schematic.
     - rect
   * - R10
     - The load switch leaks near its budget at 1.5 V and 70 C.
     - Minor
     - A 50 nA budget with its own row.
     - lsw (switch_leakage)
   * - R11
     - A 5 ohm ESR at 200 pF needs a gate near 16 um with both sides
       contacted.
     - Minor
     - The array's fingers are 8 um long and contacted on the source side
       only.
     - array_z (array_model)

2 Cases of the second review
============================

The second review of the plan raised three cases. Each was run or read
against the design as built, and the ones that held are entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - What was found here
     - Fix
     - Covered by
   * - 1
     - A start-up that waits on leakage did fail on the slow charge. An early
       cut of the reference sat in its zero-current state at typical and slow
       corners, and its READY rose at VSTORE 0.45 V on a 60 ms ramp.
     - The start-up senses node A and injects current while it is low, at
       any ramp rate, with no capacitive kick. READY is gated by an hv
       cascode. rampup adds a 60 ms run at every corner, holds 1.20 V after
       each ramp and prints nothing unless PGOOD and VLOAD rise at the
       trimmed code. iq prints nothing unless PGOOD is high.
     - rampup (pgood_low_slow_charge), iq (quiescent_current)
   * - 2
     - The port table did not say where the fuse bank is supplied. A bank
       on VLOAD reads 00000 at every power-up and defeats the trim.
     - The README's port section states, and the datasheet is to state,
       that the fuse bank and its trial-code override run from VSTORE and
       hold TRIM valid before VSTORE reaches 0.9 V, without PGOOD or a
       clock. Every bench drives TRIM through 100 kohm
       from VSTORE or VSS, as a current-limited bank would.
     - rampup, powerup, ripple and the trim procedure
   * - 3
     - The core was planned as three separately drawn blocks joined by ideal
       nets.
     - circuits/core.sp is the one assembled core cell, with estimated wire
       loads on VTAP, VREF, IBIAS, READY, HYST and PGOOD. Every detector
       bench and the macro top use it. It is to be drawn, checked and
       extracted as one cell.
     - Drawn core, DRC, LVS and extraction are not built yet and stand in
       the pending list.

3 Cases of the review of the first circuit
==========================================

The first whole circuit was reviewed from its netlists, testbenches,
sign-off configuration and waveforms. The table gives each case with its
severity, the fix in the design and the testbench or run that covers it.
The figures quoted are from the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - C1
     - Nothing limited VSTORE with the carrier on. At -10 dBm the rectifier
       delivers 35 uA into 1.50 V at tt, more than the 100 kohm load and the
       bias draw, so the store charged past the range.
     - Serious
     - circuits/limit.sp, an hv shunt limiter in the macro. An lv pair
       compares the ladder tap LTAP with VREF on the reference's own bias
       sink ILIM, so its knee, near 1.45 V, follows the trim. READY holds it
       off during start-up.
     - limit (limiter_current, at most 15.0 uA net into a rail held at
       1.50 V at -10 and 0 dBm; limiter_leakage, at most 20 nA at 1.20 V),
       iq (quiescent_current), limitstep (a 50 nF store at 0 dBm, outside
       the sign-off rows)
   * - C2
     - No testbench reported the voltage across the lv devices.
     - Serious
     - A rating testbench reads every sg13_lv device from the netlist that
       the run simulates and records the worst terminal pair over the
       start-up at 1.50 V, a triangle of VSTORE to 1.50 V and the rectifier
       at 0 dBm on a rail held at 1.50 V. No device exceeded 1.32 V, so no
       device was changed. The start-up case of the pending list was not
       reproduced (xm_p2 reaches 1.16 V at most, ff_hot).
     - rating (lv_rating, at most 1.32 V), tests/test_rating.tcl
   * - C3
     - The locked stability row could not fail, because refstep moves VREF
       by 0.4%.
     - Serious
     - The loop testbench breaks the reference's loop at node A by double
       injection and applies a current kick into VREF. The loop gain stays
       below 1 at every frequency (peak about 0.36), so there is no
       crossover and no phase margin to read. The gain margin, the kick's
       overshoot and its settling are rows in its place.
     - loop (reference_loop_gain, at least 6 dB; reference_kick_overshoot,
       at most 20%; reference_kick_settling, at most 10 us), the locked
       stability row unchanged
   * - C4
     - pgood_steady could not fail in its window, because a PGOOD edge
       comes only after the detector's latency.
     - Serious
     - The ripple run prints the smallest VTAP - VREF over the window and
       counts the first stage's decisions (o1 crossing its load diode's
       node e1). The comparator's 3-sigma input offset is 6.2 mV (offset
       testbench, 40 mismatch samples at each corner, make offset), and
       the margin row holds three times that. The detector latency was cut
       from 3.3 to 1.5 us at tt.
     - ripple (comparator_margin, at least 18.5 mV; stage_edges printed),
       hyst (latency16_us, latency31_us)
   * - C5
     - function_typ read the detector's latency as well as its threshold,
       and hyst timed its latency from a threshold read on another ramp.
     - Serious
     - powerup uses a 50 nF store, holds it 50 mV low until the reference
       has settled and starts the carrier 2 mV below the tester's
       threshold, so VSTORE climbs near 0.7 mV/us. hyst times the latency
       from VTAP crossing VREF at codes 16 and 31.
     - powerup (function_typ, function), hyst
   * - C6
     - An open TRIM pin was never simulated. A fuse bank that leaks into
       the pins before the keepers hold makes the code read high.
     - Serious
     - rampup's code-0 run leaves all five pins open. The ladder clears the
       pins until READY with a pull-down on each, which the keepers then
       hold. A leaking bank (1 Gohm from each pin to VSTORE) is run at
       ff_hot.
     - rampup (pgood_low_rising, pgood_low_slow_charge, worse of the
       trimmed and the open run), rampleak (pgood_low_leaky_fuse, ff_hot)
   * - C7
     - The load switch conducted while VSTORE rose fast into a light CMOS
       load, because the pass gate lagged VSTORE.
     - Serious
     - A 0.5 pF MIM from the pass gate to VSTORE makes the gate follow
       VSTORE from 0 V. What remains on VLOAD (6 to 9%) comes through the
       pass device's drain junction, not through its gate.
     - lswramp (pgood_low_light_load, 5 pF and no resistor on VLOAD, 1 and
       20 us ramps), lsw (switch_drop, switch_leakage)
   * - C8
     - Whole-macro and detector transients stalled at the comparator's
       edges, and the decks avoided it with 0.1 us steps and a tightened
       truncation tolerance.
     - Minor
     - The cause was searched one change at a time and not isolated (see
       the attempts on time-step stalls): plain resistors in place of rhigh
       removed it in one deck, but a deck with no rhigh stalled too. The
       tightened tolerance stays, and the tester's steps went from 0.1 to
       0.5 us.
     - Pending (step_stall), every detector testbench
   * - C9
     - The tester cleared PGOOD at 0.80 V, which is not below code 31's
       falling threshold at ff_hot.
     - Minor
     - No single level serves every corner and sample, because the
       comparator stops deciding below about 0.8 to 0.9 V at ss, 27 C,
       while code 31 falls at 0.80 V at ff_hot. The tester lowers VSTORE to
       0.88, 0.80 and 0.76 V in turn until PGOOD reads low, and as a last
       resort cycles the part's power through 0.30 V. It fails when PGOOD
       stays high after all of them.
     - trim, and every testbench that trims first

4 Cases of the review of the drawn core and the model
=====================================================

The macro with its drawn detector core, limiter, model and datasheet was
reviewed from its netlists, testbenches, rows and the ripple waveform of a
CI run. The table gives each case with its severity, the fix in the design
and the testbench or run that covers it. Figures are from the extracted
core with the other blocks as schematics, in the runs named in the README
and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - C10
     - The limiter compared a tap of the trimmed ladder with VREF, so its
       knee moved with the code. With every TRIM pin low the knee at 20 uA
       lay at 1.66 to 1.75 V, and the comparator's lv PMOS saw 1.39 V.
     - Serious
     - The limiter compares TAP, a third of VSTORE on a divider of its own
       (3 Mohm rhigh units, about 41 nA at 1.20 V), with VREF, so no TRIM
       code moves its knee, near 1.41 V at 250 uA. LTAP no longer leaves
       the core.
     - knee (limiter_knee_open, every TRIM pin open, at most 1.50 V) and
       trim (limiter_knee at the trimmed code of 40 samples), limit
       (limiter_quiescent, limiter_leakage), rating
   * - C11
     - The limiter's 1 x 1 um pair and mirror spread the knee by 20.5 mV
       sigma at ff_hot, up to 1.505 V over 10 samples, and its loop was
       shown nowhere.
     - Serious
     - The input pair and mirror are 4/4 um, a 200 fF MIM carries a fast
       rise of the rail across the divider to the pair, and the load on O1
       is a long lv diode at 1/160 of the driver's W/L, which sets the
       loop's gain and pole at every corner.
     - trim (limiter_knee, 40 samples at each corner, at most 1.50 V),
       limitloop (limiter_loop, phase margin at 250 and 30 uA with the
       array, bond wire and 1 uF store, at least 45 degrees), make
       limitstep
   * - C12
     - powerup started 2 mV below the tester's threshold with READY high
       and stopped once VLOAD was up, so function_typ repeated the
       tester's number and function was met by the stop rule. The macro
       never started on its carrier in any run.
     - Serious
     - powerup starts the carrier 40 mV below the threshold found on the
       detector alone, with PGOOD low and READY up. The bench charger lifts
       the store to 6 mV below it with the carrier on and opens, and no
       figure is printed unless the carrier alone has charged at least
       5 mV when PGOOD rises. VLOAD is read 6 us after the PGOOD edge, with
       the carrier on and 100 kohm on VLOAD, which covers the slowest soft
       start (4.2 us at ss_cold). The cold start on the carrier from 0 V is
       a make target outside CI.
     - powerup (function_typ, function) at three corners with the tests of
       its checks, and the cold start (make coldstart, outside CI)
   * - C13
     - A fall of VSTORE from 1.20 to 0.50 V in 10 us left PGOOD at VSTORE
       and VLOAD at 0.475 V through the hold at tt, because the comparator
       has no bias below the floor and a dip did not reset READY.
     - Serious
     - A supply sense of its own in the reference, a five-diode lv divider
       against an hv PMOS with its tap held by 0.4 pF, raises LOW below the
       floor. LOW clears READY's delay node and pulls READY down, which
       takes PGOOD and the switch gate with it. At ss, 0 C the hv devices
       lose their drive below about 0.8 V, so on the 70 mV/us fall LOW does
       not rise and PGOOD and the pass gate follow VSTORE down. The row is
       missed there after three attempts.
     - brownout (pgood_low_brownout, at most 10 %): met at tt and ff_hot,
       missed at ss_cold and pending (brownout_ss_cold)
   * - C14
     - VLOAD floated up behind the open switch into the ring during the
       ripple run's precharge, to 47.7 % of VSTORE at tt and 69.2 % at
       ss_cold.
     - Serious
     - A 7 pF MIM from VLOAD to VSS divides the pass device's 0.3 to 0.4 pF
       of coupling down to about 5 %, and a 2/1 um hv NMOS gated by the
       pass gate drains VLOAD while the switch is open and is off once it
       closes, so it draws nothing with the switch on.
     - ripple (pgood_low_precharge, at most 10 %), lswramp with the idle
       ring's capacitance (pgood_low_light_load)
   * - C15
     - The reference settled in 47.5 us at ss_cold against the
       specification's 50 us, 5 % of margin, for the nominal part only.
     - Minor
     - Node A of the drawn core is routed first with the tracks beside it
       kept free, which cut its coupling to B from 52 to 2.2 fF. Start-up
       at ss_cold went from 47.5 to 38.2 us, which still misses the
       architecture's 25 us after three attempts.
     - refstart (startup; startup_margin, at most 25 us, missed at ss_cold
       and pending; startup_mismatch, 10 samples at ss_cold, at most 50 us)
   * - C16
     - VREF, LTAP and ILIM left the drawn core for the limiter with no
       wire load in the macro top.
     - Minor
     - VREF and ILIM carry 15 fF each in the macro top and the limiter's
       own tap 10 fF inside it, until the limiter is drawn beside the core.
       LTAP no longer leaves the core for any block.
     - limit, knee, limitloop and every whole-macro testbench
   * - C17
     - CI took 175.5 to 189.7 CPU-min against 150, most of it in the
       ripple run's 300 ns of running ring at the tightened truncation
       tolerance.
     - Minor
     - The ripple run keeps trtol = 1, because its time step still stalls
       in the rectifier's well diode without it at some corner (attempts 9
       and 10 on the CI time). powerup's carrier runs at trtol = 20 with
       the VLOAD read 6 us after PGOOD, 21.5 against 37.9 CPU-min at tt.
       The repairs add the carrier-driven powerup and the knee read of
       every trim sample, so CI stays over its budget (282.7 CPU-min in the CI run of cce7a70).
     - The CI run's CPU figure in the README, and ci_time in the pending
       list while it stays over 150 CPU-min
   * - C18
     - On its carrier from 0 V with 1 nF behind the bond wire, the rail
       passed 1.50 V at about 50 us and reached 1.99 V, while READY, PGOOD
       and VLOAD stayed low, because the limiter was held off until READY.
     - Serious
     - A start-up clamp (an hv PMOS switch and an lv PMOS diode from
       VSTORE onto the shunt's gate) limits the rail from 0 V without the
       reference. It is held until READY, squared by two inverters, and
       about 20 us more, so the loop has taken over when it lets go. READY
       comes at most 80 us after VSTORE passes 0.80 V on a 3 us ramp to
       1.45 V.
     - startclamp (start_clamp, at most 1.50 V), refstart (ready_bounded,
       at most 80 us), rating (lv_rating over the same start), and the
       cold start on the carrier at three corners (make coldstart, outside
       CI, recorded in the README)
   * - C19
     - The trim's 50 mV/us clear to 0.88 V drops READY on fs parts, and the
       brown-out miss reaches ss at 27 C. The documents said neither.
     - Minor
     - None in the circuit. The documents state both.
     - pending (sense_fast_dip, pgood_low_brownout)
