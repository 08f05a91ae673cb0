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
     - The powerup command charges a 5 nF bench store behind the bond wire
       from 25 mV below the threshold found at the corner, so VSTORE climbs at
       about 5 mV/us. The detector latency is printed by hyst.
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
