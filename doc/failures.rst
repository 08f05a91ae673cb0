======================
pop-rail design faults
======================

1 Faults met in the first circuits
==================================

Each fault below was met while the first circuits were built and simulated
on the schematic. Each entry gives the symptom, the cause and the fix.

1.1 Reference that never started
--------------------------------

Symptom
   The first reference drew about 50 pA and VREF stayed near 0.25 V at
   typical and slow corners after a 10 us ramp.

Cause
   Its start-up was a leakage bleed on node B. At tens of picoamperes the
   loop grows by one e-fold every 30 us or more, so it had not started
   within the run.

Fix
   A sense inverter on node A drives a start-up sink on node B while A is
   low. It works at any ramp rate and its pull-up is cut by READY.

1.2 Start-up that let go too early or too late
----------------------------------------------

Symptom
   With a weak sense pull-up, VREF took 50 to 70 us to settle to 1%. With a
   strong one the start-up stayed on until READY, and VREF was still 10%
   high when READY rose at 1.5 V.

Cause
   The sense pull-up was cut by READY, and READY was charged by a current
   that the start-up itself raised.

Fix
   The sense pull-up is 0.3/1 um and its pull-down 1/1 um, and the READY
   capacitor is held discharged while the start-up is active, so READY
   follows the end of start-up by about 15 us.

1.3 READY on a slow ramp at 0.45 V
----------------------------------

Symptom
   On a 60 ms ramp from 0 V, READY followed VSTORE from about 0.45 V, far
   below the detector's floor.

Cause
   At that ramp rate the leakage of the READY charging path alone fills the
   delay capacitor.

Fix
   An hv PMOS with its gate on VSS sits in the charging path. It conducts
   only once VSTORE is above about 0.7 V. READY then stays under 4% of
   VSTORE below 0.40 V at every corner.

1.4 Time step stalled in the isolated well
------------------------------------------

Symptom
   Trim probes and the hysteresis triangle stopped with "timestep too
   small", naming the junction diodes of the follower's isolbox, at the
   comparator's switching edge.

Cause
   The kit's isolbox diodes carry 500 kohm series resistors and steep
   models. With the default truncation tolerance the step control failed on
   them.

Fix
   The isolating n-well is tied to VREF with the p-well, so the well
   junction sits at zero bias. Decks that simulate the detector set
   trtol = 1. The sign-off options also carry abstol = 1e-14. The rampup
   runs also hold their time step under a 20000th of the ramp (a 2000th
   before); the run that led to this tighter step was not kept, so its
   symptom is not recorded here.

1.5 Array kicked the rail at the start of a run
-----------------------------------------------

Symptom
   Runs that started from an operating point at a charged rail showed
   VSTORE jumping from 1.07 V to near 2.9 V within femtoseconds.

Cause
   The NQS states of the kit's psp103_nqs model are not set by the
   operating point, so the array's channel charge is inconsistent at the
   first step. The same run without the array was clean.

Fix
   powerup and ripple start from 0 V. A bench switch charges the store
   with the carrier off and opens before the carrier starts or the ring is
   enabled.

1.6 Ripple run stalled where the switch closed
----------------------------------------------

Symptom
   The ripple run stopped with "timestep too small" at VLOAD when PGOOD
   closed the switch onto the ring.

Cause
   173 standard cells powered up from 0 V in one step of up to 0.5 us.

Fix
   The ripple deck sets trtol = 1.

1.7 ESR of the array below Z0 at resonance
------------------------------------------

Symptom
   The array's channel resistance is 4.9 ohm at 20 MHz, but its ESR at the
   bond-wire resonance is only 3.5 ohm against Z0 = 5.0 ohm.

Cause
   A finger contacted on one side is a distributed RC line. Near 200 MHz
   it is beyond the frequency at which its resistance is a third of the end
   to end value.

Fix
   None yet. Lengths of 3 to 10 um were swept at typical. 8 um gives the
   lowest rail peak that also keeps a margin to the model's length limit
   (14.9 ohm behind 5 nH and 1 uF). The ripple row judges the result.

1.8 Early rectifier testbench and match
---------------------------------------

Symptom
   The first rect bench printed -0.024 uA, and the first leakage figure was
   29 nA.

Cause
   A 10 nH and 0.3 pF match far from resonance, and stage latches started
   at their midpoint, which charged the coupling capacitors for
   microseconds.

Fix
   A 30 nH, Q = 30 match chosen at typical from a grid, and each latch
   started in its carrier-off state.

1.9 Load switch turn-on
-----------------------

Symptom
   With a 600 kohm gate resistor the switch closed in 0.72 us at typical,
   and the rail dipped by more than the falling-threshold margin allows.

Cause
   The turn-on time spreads by about 4.6 times from ff_hot to ss_cold.

Fix
   A 2 Mohm rhigh gate resistor, which gives 1.0 to 4.8 us.

1.10 Testbench faults
---------------------

Symptom
   Figures printed from failed steps, or no figures at all.

Cause
   In ngspice a failed analysis leaves the previous plot current, a failed
   let keeps its old value, "destroy all" removes the vectors that a loop
   keeps, and "ac lin 2" returns one point.

Fix
   Every value starts invalid and is taken only after its analysis ran,
   values kept across analyses are shell variables, and frequency lists use
   enough points.

1.11 Clear level of the hysteresis triangle
-------------------------------------------

Symptom
   At ff_hot and code 31 PGOOD was still high at the 0.80 V bottom of the
   triangle.

Cause
   The falling threshold of code 31 is 0.798 V there.

Fix
   The triangle and the latency ramp start from 0.70 V.

1.12 Floor criterion
--------------------

Symptom
   The floor bench gave 0.94 V at typical.

Cause
   A 1% band on VREF is narrower than the reference's line regulation
   (1.7% from 1.20 V down to 0.80 V).

Fix
   The floor is where VREF leaves 2% of its value at 1.20 V or READY falls.

1.13 Trim probes stalled in the well's substrate diode
------------------------------------------------------

Symptom
   In the first whole CI run, 4 of the 120 trim samples stopped with
   "timestep too small" in the substrate diode of the follower's isolbox
   (douter of its ddnwpsub), at the comparator's edge during a slow ramp.

Cause
   The kit's substrate diode has a 500 kohm series resistance and no
   junction charge on its inner node. With steps of up to 0.5 us the step
   control collapsed there on a few draws. The same
   probe, run alone from the same deck, finished: only the step sequence
   of a whole session hit it. A largest step of 0.3 us still stalled 4 of
   120 samples (trim bench, all three corners).

Fix
   Every tester probe holds the time step to at most 0.1 us. To pay for
   the longer run, the tester's power-on hold ends at 100 us (READY came
   68 us after the start of a 10 us ramp at ss_cold in the refstart bench,
   schematic, CI run of 2026-12-25), and the trimmed threshold at 0 and
   70 C is read from one slow ramp 30 mV either side of the 27 C figure.

2 Faults met in the rating and loop benches
===========================================

Each fault below was met while the rating and loop benches of the reference
were built, on the schematic.

2.1 Rectifier rated by its own start
------------------------------------

Symptom
   The first rating runs gave 1.56 to 1.60 V from gate to drain on the
   stage-4 devices of the rectifier at 0 dBm, within the first 20 ns. From
   100 ns on the worst pair was 0.76 V at tt.

Cause
   The carrier started at full amplitude against initialised stages, and
   the run started from uic, which leaves the inner plates of the kit's MIM
   capacitors at 0 V, so V3 fell from 1.125 V to 0.27 V in 5 ns.

Fix
   The carrier rises over 20 ns and the run starts from an operating point
   under the .ic lines, as the rect testbench does.

2.2 Loop gain around the wrong operating point
----------------------------------------------

Symptom
   The operating point of the loop bench had READY low and the READY delay
   node T at 0.17 V, while a 2 ms transient keeps T at 1.18 V and READY
   high. A .nodeset did not move it.

Cause
   Node T has a second DC solution that ngspice's operating point finds.

Fix
   T is led to VSTORE through 100 Mohm in the testbench, which then draws
   0.17 nA at tt, and the bench stops when that current passes 1 nA or READY
   is low.

2.3 Overshoot read from the next kick
-------------------------------------

Symptom
   The first loop run printed 83 % overshoot for a response that returned
   without crossing its level.

Cause
   The window after the upward kick ran on into the downward kick.

Fix
   Each kick is judged only until the next one starts.

2.4 Start-up that held on
-------------------------

Symptom
   With a weaker sense device xm_sn (0.3/10 um at tt, 0.5/4 um at ff_hot)
   the reference locked at 3 to 5 uA with READY low.

Cause
   The sense released the start-up sink only above the settled level of A.

Fix
   xm_sn stays at 1/1 um. The settling attempt is recorded with its
   figures in its own document.

2.5 Loop bench without its subcircuit
-------------------------------------

Symptom
   On the drawn core the loop bench stopped with "the netlist defines no
   subcircuit 'vref'".

Cause
   The core is extracted flat, so node A is the net xvref_a of subcircuit
   core, and the devices are renumbered with drain and source in either
   order.

Fix
   The bench finds node A by its net in the netlist that the run
   simulates, and a device with its drain or its source on A stays on the
   driving side as the diode. Every capacitor on A moves to the cut with
   the gates, because the 51 fF of wiring from A to B would otherwise close
   a loop around the cut. At tt the peak loop gain is 0.3566 either way.

2.6 Loop operating point at ff_hot
----------------------------------

Symptom
   On the extracted core at ff_hot, gmin and source stepping failed and
   ngspice fell back to a transient operating point, which the bench
   refuses. A shunt of 1e15 ohm at every node helped on one layout and not
   on the next.

Cause
   Not found. The singular-matrix notes named ladder nodes.

Fix
   The bench powers the same deck up for 150 us and starts the operating
   point from the node voltages at its end (.nodeset), from which it
   converges at once. The hold current is then 0.32 nA, against 1.7 nA in
   the transient operating point.

2.7 READY at 0.43 V on a slow ramp
----------------------------------

Symptom
   On a 10 ms ramp of VSTORE at ff_hot (rampleak bench, schematic core)
   READY rose at 0.43 V with VREF 11 % low. With every TRIM pin leaking
   through 100 Mohm to VSTORE the code read 31 and PGOOD rose at 0.92 V.

Cause
   READY needed only the reference's current and the delay. At ff_hot the
   reference runs from about 0.4 V, where a TRIM keeper (hv NMOS 0.3/10 um,
   gate at VSTORE) sinks less than the leakage when the pins are released.

Fix
   A supply sense holds T clear until two keeper-sized hv NMOS in series,
   gates at VSTORE, sink more than a copy of the reference's current. READY
   cuts the sense's pull-up, so the tester's clears at 0.80 and 0.76 V do
   not restart the delay. The first pull-ups on B (2/4 um and 1/4 um)
   kicked VREF down by 0.19 % at READY at ff_hot, because their channel
   charge moved as their drains swung. At 0.5/1 um and 0.3/1 um the kick is
   0.05 %, as before.

2.8 PGOOD high at 1.10 V on the drawn core
------------------------------------------

Symptom
   VSTORE raised from 0 to 1.10 V in 10 us at code 16, 8 mV under the
   rising threshold, left PGOOD high on the extracted core at tt. The
   refstart bench on the extracted core gave 65.0 us at ff_hot against the
   startup row's 50 us, the moment at which READY rose.

Cause
   VREF was within 0.01 % of its final value at READY. The READY track
   runs along the ladder (18.5 fF to xladder_n2 and about 10 fF to ladder
   units), and its 0.5 us edge lifted VTAP by 6.8 mV, while VTAP stood
   2.2 mV under VREF, at the moment READY released PGOOD. PGOOD rose, HYST
   moved the ladder to the falling threshold, and PGOOD stayed high. With
   READY's couplings to the ladder taken out of the extracted netlist,
   PGOOD stayed low.

Fix
   READY's pull-up is a copy of the reference's current (about 11 nA), so
   READY rises over 29 us (10 to 90 %) in the drawn core and lifts VTAP by
   less than 0.1 mV. PGOOD stays low in that run at tt and ss_cold. At
   ff_hot the untrimmed threshold at code 16 lies under 1.10 V. refstart
   gives 18.4 us at ff_hot.

2.9 READY along node B
----------------------

Symptom
   After the core's tracks were rerouted, VSTORE raised to 1.10 V at code
   16 left PGOOD high on the extracted core at tt with the slow READY,
   while the fast one of the main branch passed. VREF fell by 0.5 % while
   READY rose.

Cause
   The copies of xm_p1 for the supply sense and READY's slew sat at the end
   of the reference, so B's track ran beside READY's (69 fF), and READY's
   slow edge fed about 3 nA into B for 30 us.

Fix
   The copies sit beside the multiplier, and B no longer runs beside READY.
   VREF now rises by up to 0.12 % while READY rises, and PGOOD stays low in
   that run at tt and ss_cold (decks n5 in /tmp/h2b/x).

2.10 Quiescent current run stalled in the rectifier
---------------------------------------------------

Symptom
   With the new READY on one intermediate layout, iq at tt stopped with
   "timestep too small" in the rectifier's isolated-well diode at 12.2 us.

Cause
   A time-step accident in the known substrate-diode stall. The circuit's
   current was unchanged (0.342 uA) in the same deck with trtol=1, or with
   the largest step at 0.2 us.

Fix
   None in the circuit. The deck passes on the final layout (0.342 uA).

3 Faults met in the drawn core
==============================

Each fault below was met while layout/core.tcl was brought up against the
kit's DRC deck and Magic's LVS (signoff run signoff/core.toml, runs of
2026-12-25 in build/signoff/core).

3.1 Resistors that were no devices
----------------------------------

Symptom
   LVS reported that the rhigh at (189.02, 25.73) had no EXTBlock, and once
   EXTBlock was added the deck reported Rhi.a and Rhi.f at both ends of all
   127 units.

Cause
   Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). Its body is on
   PolyRes (128/0) only, not on GatPoly, so layers grown from GatPoly covered
   the heads and left the body bare.

Fix
   layout/finish.py grows the union of the heads and the PolyRes body by
   0.18 um for nSD and EXTBlock, as the kit's own rhigh cell draws them.

3.2 Pins read at twice their distance
-------------------------------------

Symptom
   LVS shorted VSTORE to the substrate and to almost every port.

Cause
   The generated cells are written either in lambda (0.01 um) or, with the
   line 'magscale 1 2', in half-lambda units. The script read every label
   in half-lambda, so most pins landed on the wrong shapes.

Fix
   The script reads each .mag file's own scale. LVS then matched.

3.3 Isolated well ring too narrow
---------------------------------

Symptom
   nmosi.d at four places around the follower xm_f.

Cause
   The kit's deep n-well routine draws a 0.79 um ring, but Magic shrinks the
   buried layer by 0.26 um on output, so the ring overlaps it by only
   0.1 um against 0.62 um.

Fix
   The ring is widened inwards to 0.95 um.

3.4 Metal1 spacing and area at small devices
--------------------------------------------

Symptom
   354 M1.b and 69 M1.d errors, at the via pads of devices narrower than
   about 0.6 um and at their gate contacts.

Cause
   The generator places no via on such devices. An upright Via1 pad on the
   gate or body contact row came within 0.135 um of the ring or of the
   other gate contact. On strips of 0.3 um and less the pad and strip held
   under 0.09 um2 of Metal1, and a gate contact of a 0.5 um gate held
   0.074 um2. Halves of 0.25 um (xm_il) left no room for a pad at all.

Fix
   Gate and body pads lie across their contact rows, the body pad bulges
   out of the ring, every gate contact is widened to 0.58 um, and a narrow
   strip gets a Metal1 bar beside the gate contacts inside the ring. Devices
   narrower than 2 um are no longer split. DRC is clean.

3.5 Extracted core slow and high at code 16, stuck at code 31
-------------------------------------------------------------

Symptom
   On the extracted core, hyst at tt gave a rising threshold of 1.1273 V at
   code 16 against 1.1134 V on the schematic, and at code 31 PGOOD was still
   high at 0.70 V (signoff sim signoff/core.toml hyst --corner tt).

Cause
   Two causes, found with short decks that printed VSTORE at the VTAP = VREF
   crossing and at the PGOOD edge. The ladder and its switches were right.
   First, xm_a and xm_fs were split into 0.5 um halves, whose narrow-width
   threshold raised VREF by 2.8 mV (0.6%). The same split in the schematic
   gave the extracted VREF to 0.1 mV. Second, every upper track ran above
   the 50 um ladder units, so each comparator pin had a 55 um riser, and the
   comparator's nodes carried 40 to 80 fF (o2 to x alone 22 fF). The
   latency on the 1 mV/us triangle grew from 6.2 us to 13.4 us, which
   raised the rising and lowered the falling threshold, and the 10 mV/us
   fall to 0.70 V at code 31 outran it.

Fix
   Devices narrower than 2 um stay whole, each upper track runs just above
   the devices under it, and the comparator is placed in signal order. On
   the extracted core, hyst at tt now gives rising thresholds 3.0 to 3.6 mV
   above the schematic's and falling thresholds 4.0 to 4.6 mV below them at
   codes 0, 16 and 31, and a latency of 4.25 us against 3.15 us. The rest
   is the wiring capacitance of the comparator's nodes (12 to 42 fF each).

3.6 VREF carried 0.5 pF of track
--------------------------------

Symptom
   The extracted VREF had 0.6 pF to ground, and PGOOD came up high when
   VSTORE was raised to 1.10 V in 10 us at code 16.

Cause
   Every net with pins above and below the row crossed at the row's left
   end, so both VREF tracks ran the full 1000 um.

Fix
   A crossing now uses the free gap nearest the net's lower pins. VREF fell
   to 0.22 pF. PGOOD still comes up high in that run, because 1.10 V lies
   inside the hysteresis window, 8 mV under the rising threshold.

3.7 Time step stalled at a trim inverter
----------------------------------------

Symptom
   hystcore on the extracted core stopped with "timestep too small" at
   xladder_trimb0 at the PGOOD edge, at both codes.

Cause
   Long parallel trim tracks couple trimb0 to TRIM4 and trimb1 with about
   20 fF each.

Fix
   The bench tightens the truncation tolerance (trtol=1), as hyst does.

3.8 PGOOD chattered at the threshold on the tester's ramp
---------------------------------------------------------

Symptom
   On the extracted core, the trim search at tt saw PGOOD rise and fall five
   times between 1.0986 and 1.1000 V on the 0.5 mV/us ramp of its last
   probe. The schematic rose once. The chatter testbench at tt gave 5 edges
   at code 16 and 3 at code 31. The trim search at tt took 38 s of CPU.

Cause
   HYST's upper track ran beside the ladder's tracks over the whole resistor
   row, and its riser rose beside those of n5 and n6 at the hysteresis
   switch. This gave 35 fF from HYST to n6, 22 fF to n8 and 10 fF to n5,
   all megohm nodes. When PGOOD rose, the falling HYST pulled VTAP down
   before the switch had closed, so the comparator decided again. With
   these capacitors taken out of the extracted netlist the chatter
   testbench gave one edge. Taking out the 20 fF from the comparator's
   full-swing nets onto nbias, nbc, IBIAS and the first stage instead
   changed nothing.

Fix
   The comparator's full-swing nets and HYST take the lowest tracks over
   the comparator, under a VSS shield, and HYST rises to the switch only
   beside it. The bias mirror is placed beside the reference, and the
   ladder now lies in a row of its own above the comparator, so no
   full-swing track runs beside a ladder track. HYST couples 0.92 fF to n6
   and 0.89 fF to n5, and no full-swing net couples more than 0.53 fF (o1
   to d2) onto nbias, nbc, IBIAS or the first stage. The chatter
   testbench gives one edge at both codes at tt, ss_cold and ff_hot
   (signoff run signoff/core.toml), and the trim search at tt takes 26 s.

3.9 Layout built from a stale GDS
---------------------------------

Symptom
   After an edit that broke layout/core.tcl, make layout passed and the
   checks ran on the previous drawing.

Cause
   Magic reports a script error but exits with status 0, and finish.py
   read the GDS that the last good run had left.

Fix
   The script deletes its GDS before drawing, so a failed run leaves none
   and finish.py stops make.

3.10 Risers of both rows met between them
-----------------------------------------

Symptom
   Once the ladder was drawn as a row above the comparator, LVS joined VTAP
   to VREF, and DRC found one M2.b and one V2.b error on the VSS track
   between the rows.

Cause
   The channel between the rows holds Metal2 risers from both rows. A
   riser that comes down from a ladder unit to a low track, such as VTAP's,
   met a riser of the lower row that rose past it at the same place.

Fix
   A net with pins in that channel from both rows joins its upper-row pins
   on Metal4, and no Metal4 crossing of a row is placed within 1 um of such
   a pin. Nets of the upper row alone take the tracks nearest that row.

4 Faults met in the limiter
===========================

Each fault below was met while the shunt limiter was built and simulated on
the schematic.

4.1 Relaxation oscillation on a small store
-------------------------------------------

Symptom
   With 220 uA into 5 nF behind the bond wire, VSTORE swung between 1.24
   and 1.61 V and never settled (current source in place of the
   rectifier, tt).

Cause
   LTAP lags VSTORE by about 1.5 us, because the ladder's megohms drive the
   comparator's large input gate on VTAP. The pair's output O1 then has to
   slew about 0.5 V on a few nA, so the shunt opened late and fully.

Fix
   O1 carries a 150 fF capacitor to VSS, so a fast rise of VSTORE opens the
   lv driver directly. The loop then settles to within 20 mV in about
   30 us, but the first rise still overshoots to 1.75 V in the same test.
   The overshoot is closed by the change in 2.4.

4.2 Limiter on during start-up
------------------------------

Symptom
   With the O1 capacitor in place, the shunt drew 100 uA from the bench
   charger below the knee.

Cause
   The capacitor starts at 0 V, so the driver opens as soon as VSTORE passes
   its threshold, before the reference can pull O1 up.

Fix
   An hv PMOS holds O1 at VSTORE while READY is low.

4.3 Limiter bench stalls at ff_hot
----------------------------------

Symptom
   The limit bench stops with "timestep too small" within the first 2 ns
   at ff_hot, naming VSTORE or a source branch. tt and ss_cold finish.
   Tightening the truncation tolerance and delaying the ramps by 1 us did
   not help.

Cause
   The bench set the rectifier's stage nodes by .ic to their levels at a
   1.50 V rail, while uic starts VSTORE at 0 V. At the first step the top
   stage's PMOS drains and isolated wells are forward biased by up to
   1.5 V against the rail, and at the fast, hot corner the junction
   currents collapse the step. The same deck without the .ic lines runs.
   After main's comparator and ladder changes the deck with the .ic lines
   happened to pass at ff_hot, so the hazard depends on the step sequence.

Fix
   The stages start from the rail's own leakage state. The carrier settles
   them within 0.2 us. At tt the figures are the same to 0.1 uA with and
   without the .ic lines. At ff_hot the net current at -10 dBm stays at
   -431.2 uA from 0.2 to 4.1 us after the carrier starts, while the start
   from the .ic lines read -469.6 uA. The limitstep bench starts its stages
   the same way.

4.4 Overshoot and relaxation on a 50 nF store
---------------------------------------------

Symptom
   With 220 uA into a 50 nF store behind the bond wire, starting from
   1.42 V with READY up, VSTORE peaked at 1.549 V at tt and then swung by
   28 mV peak-to-peak with a period near 60 us (current source in place of
   the rectifier, schematic).

Cause
   Below the knee the mirror output pulled O1 up to VSTORE, about 0.35 V
   above the level where the driver conducts. The pair moved O1 down on at
   most 9 nA into 150 fF, so the shunt opened about 20 us after the knee,
   fully, with its gate at VSTORE. The 5 um shunt then carried at most
   0.44 mA, so it ran in saturation and the loop had no proportional range.
   A smaller O1 capacitor shortened the delay (1.465 V peak with none) but
   turned the loop into a relaxation oscillator between 0 and 0.39 mA.

Fix
   An lv diode in series with the mirror output holds O1 one diode drop
   below VSTORE at rest, and the driver is four of these diodes, so at rest
   it carries four times the pair's I2 and opens within about 130 mV of O1
   travel. The gate resistor is 6 Mohm and the shunt 40 um, so the shunt
   carries the carrier's current with its gate near 0.85 V. Two lv diodes
   from VSTORE stop O1 two drops below VSTORE, because with the rail held
   at 1.50 V the pair otherwise wound O1 down to 0.45 V at ff_hot and put
   more than 1 V on the lv driver's gate. With the same current source, the
   peak is 1.458, 1.472 and 1.461 V at tt, ss_cold and ff_hot, and the
   swing over the last 10 us is below 0.1 mV. In the same scratch runs the
   limiter draws 11.1 nA at 1.20 V at tt and 13.8 nA at ff_hot.

4.5 Clamps on O1 that failed at the corners
-------------------------------------------

Symptom
   Two other ways of holding O1 near the driver's threshold worked at tt
   and failed elsewhere. lv diodes under both mirror loads turned the shunt
   on from VSTORE = 0.85 V at ss_cold, drawing 0.08 to 2.6 mA on a slow
   ramp to 1.46 V. An hv PMOS follower from VREF that capped O1 held VSTORE
   at 1.25 V at ff_hot and drew 0.7 uA at 1.20 V.

Cause
   A diode under the VREF-side load takes the headroom of that branch.
   When the branch starves, the mirror stops sourcing and the LTAP side
   pulls O1 down, which is the shunt's on state. A cap referred to VREF
   adds the spread of an hv and an lv threshold to the knee.

Fix
   The diode sits only in the O1 branch, under the mirror output, where
   the headroom is not needed. Its level follows the driver because both
   are lv PMOS at the same current density.

4.6 Load switch on a fast ramp into a light load
------------------------------------------------

Symptom
   In the design review's runs of ripple's pre-charge, with the ring on
   VLOAD and VSTORE rising from 0 to 1 V in about 20 us, VLOAD reached 47%
   of VSTORE at tt and 68% at ss_cold as VSTORE passed 0.40 V.

Cause
   Two couplings add. Below about 0.7 V the gate's pull-ups have no
   headroom, and the gate followed VSTORE with only 75% of its swing at
   ss_cold, because about a quarter of its capacitance goes to VLOAD and
   VSS. The pass device's drain junction to its n-well (about 0.4 pF for
   700 um) also couples VLOAD to VSTORE. With 5 pF on VLOAD this junction
   alone gives 6 to 8%. The ring's supply carries much less than 5 pF, so
   by estimate the junction accounts for most of the 47% at tt. This was
   not simulated with the ring.

Fix
   A 0.5 pF MIM capacitor from the gate to VSTORE makes the gate follow
   within 15% from 0 V. The soft-start resistor stays at 2 Mohm, so the
   turn-on takes 1.4 to 7.1 us. The junction coupling remains, and the
   lswramp bench holds the whole to 10% with 5 pF and no resistor.

4.7 Load-switch bench with an empty store
-----------------------------------------

Symptom
   With the soft-start resistor at 1 or 1.5 Mohm, the lsw bench at ss_cold
   printed a rail minimum of 0.01 V for the closing onto the receiver.

Cause
   The operating point failed after gmin and source stepping. ngspice then
   ran a transient operating point, which left the 5 nF store that is
   charged through 1 Mohm empty, and printed no error.

Fix
   The resistor stays at 2 Mohm, where the operating point converges at
   every corner. The bench prints the rail minimum only when the store is
   above 1.05 V before the switch closes.

4.8 Limiter settling run stalled during the hold
------------------------------------------------

Symptom
   The limitstep run at tt stopped with "timestep too small" at 52 us,
   during the hold at 1.42 V with the carrier off, in the inner diode of
   the first rectifier stage's isolated well.

Cause
   The same isolated-well diode as in 1.4 and 1.13, with steps of up to
   0.1 us while the stage nodes drift on leakage.

Fix
   The run holds its time step to at most 20 ns. The carrier already
   keeps the step far below that, so only the hold costs more steps.

4.9 Limiter not settled within 5 mV on the carrier
--------------------------------------------------

Symptom
   In the limitstep runs at 0 dBm from 1.42 V on a 50 nF store, VSTORE
   peaked at 1.457 V at tt and 1.471 V at ss_cold. Over the last 10 us of
   the 30 us carrier run it still spanned 8.4 and 7.7 mV around 1.437 and
   1.445 V, so the bench printed no settled level. With a current source in
   place of the rectifier the same limiter settles below 0.1 mV, and the
   carrier alone puts 1.0 mV peak-to-peak on the held rail at tt.

Cause
   Not found. The runs keep no waveform, so a slow approach (for example
   the rectifier's stages settling from their leakage state) cannot be told
   from a sustained swing.

Fix
   None yet. A longer run that writes VSTORE is needed, at about 58 CPU
   minutes for 30 us of carrier.


5 Faults met in the tester and the command testbenches
======================================================

5.1 Carrier never seen after a pause
------------------------------------

Symptom
   With the powerup run paused at the carrier's start and resumed in
   1 us steps, VSTORE fell on the bias for 19 to 40 us of carrier, and a
   run that should have taken minutes ended in seconds.

Cause
   The run passed the carrier's start during a 0.5 us step and was
   resumed with that step. 0.5 us is 450 whole periods at 900 MHz, so
   every step landed on the sine's zero and the carrier was never seen.

Fix
   The first pause comes one step before the carrier starts, so the
   transient meets the start as a breakpoint and takes small steps from
   there.

5.2 Enable edge stepped over after an alter
-------------------------------------------

Symptom
   The ripple run stopped with "timestep too small" at the ring's enable,
   after the precharge switch and the enable had been moved by alter
   during a pause.

Cause
   ngspice sets a breakpoint at a PWL corner only when the run passes the
   corner before it. Corners written during a pause are not breakpoints,
   so the 100 ps enable edge fell inside a 0.5 us step.

Fix
   The precharge switch and the enable are written into the deck before
   the run. Their times come from READY's own time at the corner, read on
   the tester's power-up, plus 25 us for the PGOOD latency and the soft
   start.

5.3 PGOOD not cleared at 0.77 V
-------------------------------

Symptom
   At ss, 27 C, PGOOD stayed high through a 10 us hold at 0.77 V and
   fell only when VSTORE rose back to 0.97 V.

Cause
   The comparator stops deciding near 0.78 V at ss, 27 C, below the hv
   cascodes' headroom, while code 31 falls only at 0.80 V at ff, 70 C.

Fix
   The tester clears at 0.80 V and, when PGOOD still reads high, at
   0.76 V, and it fails when PGOOD stays high after both.

5.4 Fuse bank that leaks into the TRIM pins
-------------------------------------------

Symptom
   With 100 Mohm (and with 1 Gohm) from every TRIM pin to VSTORE, PGOOD
   rose at 0.92 V on a 10 ms ramp at ff_hot (rampleak).

Cause
   The keepers hold a pin only once their inverter is powered and the pin
   is low. On a slow ramp the leak charged the pins to VSTORE first, and
   the keepers latched the code 31.

Fix
   Each pin has an hv pull-down gated by the inverse of READY, which
   clears it until READY rises. The later READY (entry 2.7) makes 100 Mohm
   pass at ff_hot.

5.5 Reference settling at the powerup start
-------------------------------------------

Symptom
   With the store precharged straight to 5 mV below the threshold, PGOOD
   was high before the carrier started.

Cause
   READY rose while VREF was still settling, and the threshold was then
   lower by more than the 5 mV left to the start. Once high, the
   hysteresis held PGOOD.

Fix
   The powerup run holds the store 50 mV below the start until 100 us and
   then raises it to the start, 2 mV below the tester's threshold.

5.6 Extracted core slow and early in the whole macro
----------------------------------------------------

Symptom
   On the first drawn core, rampup at 0.1 ms read 12.7% at tt against
   4.3% on the schematic, and a powerup run took 23 CPU-min.

Cause
   READY had 158 fF to VSTORE against 60 fF to VSS, so it followed VSTORE
   to 70% before the reference's inverters were powered and released
   PGOOD's pull-down. PGOOD also had about 8 fF to nets that follow VSTORE
   against 47 fF to VSS. On the slow ramps PGOOD chattered (entry 3.8),
   which multiplied the time steps.

Fix
   PGOOD's MIM to VSS went from 40 to 100 fF. The redrawn core routes
   READY, HYST and the comparator's swing nets apart (entries 2.9 and
   3.8). rampup at 0.1 ms now reads about 5% at tt.

5.7 PGOOD not cleared at ss for one mismatch sample
---------------------------------------------------

Symptom
   In the CI run, trim sample 16 at ss_cold stopped because PGOOD stayed
   high at code 24 through 10 us holds at 0.80 and 0.76 V (27 C, the
   search's second read). A clear at 0.88 V did not help either.

Cause
   Code 24 falls near 0.92 V at ss. With that sample's mismatch the
   comparator makes no decision at or below 0.88 V at ss, 27 C, so a lower
   clear level cannot reach it.

Fix
   The tester clears from 0.88 V down and, when no level serves, cycles
   the part's power through 0.30 V, which lets READY pull PGOOD low, and
   holds it at 0.88 V for READY's own time at the corner. The comparator's
   low-supply decision at ss is not changed.

5.8 A new trim code with a stale PGOOD state
--------------------------------------------

Symptom
   Two of 40 trim samples at ss_cold stopped with PGOOD high at the start
   of the 27 C threshold ramp.

Cause
   The tester skipped the clear when the last probe had ended with PGOOD
   low, but a new code had since moved the threshold below VSTORE.

Fix
   Setting a code marks PGOOD as high, so the next probe clears the part.

6 Faults met in the model and its testbench
===========================================

6.1 Rectifier runs that read no current at 1.20 V
-------------------------------------------------

Symptom
   The model testbench's first rectifier runs gave 35 to 38 uA into 0.2 to
   0.9 V but a few nA of reverse current into 1.2 to 1.7 V at tt.

Cause
   The runs started with uic, so only the stage nodes named in .ic were set
   and the match, the isolation wells and the outer nodes started at 0 V.
   From 1.2 V up, the stage latches settled in the wrong state.

Fix
   The runs start from an operating point with the stage nodes in .ic, as
   the rect testbench does. The current into 1.20 V then equals the rect
   testbench's figure (36.77 against 36.76 uA at tt).

6.2 Operating point of the model returned NaN
---------------------------------------------

Symptom
   The first compiled model gave NaN on every node at the operating point
   of the charge deck.

Cause
   The limiter's logistic was written with exp(-(v - vknee) / vwidth), which
   overflows during gmin stepping, where v is far below the knee.

Fix
   The logistic is written with tanh, which is bounded.

6.3 Limiter fit levels fixed at 1.40, 1.45 and 1.50 V
-----------------------------------------------------

Symptom
   The fit stopped at ff_hot because no logistic passed through the
   limiter's currents (33 nA, 110 nA and 1.52 mA).

Cause
   The knee lies near 1.436 V at tt and near 1.48 V at ff_hot. At ff_hot
   the first two levels were still in the leakage below the knee, where the
   current rises more slowly than an exponential.

Fix
   The limiter is ramped from 1.30 to 1.50 V at 1 mV/us, and the fit takes
   three levels 10 mV apart around the level where it sinks 20 uA, the
   current that it takes when the rail settles at -10 dBm.

6.4 Planted rectifier slips that stalled the time step
------------------------------------------------------

Symptom
   With the last stage's coupling capacitors at 20 fF or 0.2 pF, the rect
   testbench stopped with 'timestep too small' at tt and ss_cold, so a
   fault would have been caught by a failed run and not by a figure.

Cause
   The last stage's nodes are then held mainly by the cross-coupled pair's
   own capacitance, a few fF, against a stage that swings by the rail.

Fix
   The planted slip draws every coupling capacitor 8.1 um square (0.1 pF)
   in place of 36.5 um (2 pF). The rectifier then runs cleanly and delivers
   1.7 uA into 1.20 V at ss_cold. Slips that delivered more than 13 uA
   (every coupling capacitor at 0.2 pF: 18.9 uA, the first stage's NMOS at
   1.3 um: 31.6 uA) would not fail the row and were not used.

6.5 Faulty part that never settled
----------------------------------

Symptom
   With the planted rectifier slip, the model testbench stopped because the
   model's PGOOD did not rise within 1 s.

Cause
   The testbench waited for PGOOD before testing for a settled rail, and a
   rectifier of 1.7 uA charges the 1 uF store through 1.1 V in about 0.7 s.

Fix
   The charge runs until the rail is flat over 20 ms (within 1 mV), for up
   to 5 s, whether or not PGOOD has risen. A part whose PGOOD never rises
   prints no t_pgood_ms and 0 edges, and its delivered current still fails
   the row on the model's current.

6.6 Block run that stalled with the switch loaded
-------------------------------------------------

Symptom
   With the 6 kohm load moved onto the macro's own switch, in place of a
   second switch on its own supply source, the block run stopped at 1 ns
   with 'timestep too small' on a ladder node of the extracted core at tt.

Cause
   Not isolated. It belongs to the time-step stalls of the detector and
   whole-macro transients that stand open in the pending list.

Fix
   The second switch stays. PGOOD then drives two switch gates in the block
   run, which slows its edge a little and lengthens the fitted delay.

6.7 PGOOD of the model overshot VSTORE by 10%
---------------------------------------------

Symptom
   The model's PGOOD rose to 1.207 V with VSTORE at 1.097 V and rang for
   a few steps after its edge, and it rose 3 mV below the fitted rising
   threshold.

Cause
   The model decks ran with ngspice's default trapezoidal rule, which rings
   on the detector's state when one time step (50 us) spans ten of its
   time constants. The early edge came from the comparator's 1 mV width,
   which the positive feedback turns into an earlier decision.

Fix
   The model decks integrate with gear, and the width is 0.2 mV. The
   overshoot is now below 1% and the edge lies within the 1.8 mV that
   VSTORE moves in one time step.

6.8 Efficiency points below -11 dBm that did not settle
-------------------------------------------------------

Symptom
   The efficiency curve stopped at ss_cold, -18 dBm, where the two halves
   of the last 100 ns gave 0.25 and 0.21 uA, and at tt, -20 dBm.

Cause
   The stage initial conditions are the levels of -10 dBm, and at low power
   the stages take longer than 300 ns to discharge to their own levels. At
   -14 dBm, ss_cold, a 300 ns run passed the 2% test at 7.9 uA against
   8.46 uA after 1.2 us, so the test can pass a point that still drifts.

Fix
   Points below -11 dBm run for 1.2 us. At -10 dBm and 1.20 V the two
   halves agree within 0.2% (36.75 and 36.80 uA at tt, in the model
   testbench's rectifier run).

7 Faults met in cutting the CI time
===================================

7.1 Ripple run stalled at ff_hot without the tightened tolerance
----------------------------------------------------------------

Symptom
   With the default truncation tolerance, the ripple run stopped with
   "timestep too small" in the rectifier's well diode
   (xdut.xrect.xiso1.xdpwdnw) as PGOOD rose in the precharge, at 73.0 us
   at tt with 0.5 us steps and at 74.4 us at ff_hot with 0.1 us steps. tt
   and ss_cold ran with 0.1 us steps. With trtol = 3 it stopped at 74.5 us
   at ff_hot.

Cause
   The same step collapse as in entry 1.6, at the moment the switch closes
   onto the ring. A smaller step limit moves it but does not remove it.

Fix
   The ripple deck keeps trtol = 1, which about doubles the steps of the
   running ring (attempts on the CI time, attempt 3).

7.2 Carrier charge lost at a looser tolerance
---------------------------------------------

Symptom
   A powerup run with reltol = 1e-3 took a third of the steps on the
   carrier, but VSTORE stayed at its start level instead of rising 0.36 mV
   in the first 0.5 us.

Cause
   The net current into the store, about 36 uA (50 nF at 0.73 mV/us), is
   a small difference of the rectifier's much larger currents at the
   carrier frequency, and a relative tolerance of 1e-3 on each step is
   the likely cause of its loss. This was not isolated further.

Fix
   The powerup deck keeps the sign-off's reltol = 1e-4.

8 Faults met in the limiter repair
==================================

Each fault below was met while the limiter was given a knee of its own, a
start-up clamp and a loop row. Every figure comes from the testbench and
corner named beside it, with the schematic limiter and the extracted core.
Each entry gives the symptom, the cause and the fix.

8.1 Start-up clamp released while O1 was still held
---------------------------------------------------

Symptom
   In the start from 0 V on 250 uA into 1 nF (startclamp) at tt, the clamp
   held VSTORE at 1.28 V until READY, and the rail then ran to 1.80 V and
   swung by 138 mV at the end of the run.

Cause
   READY rises over tens of microseconds and lagged the rising rail. The
   reset device on O1 stayed on until READY came within a threshold of
   VSTORE, so the loop stayed off while the clamp, which followed READY
   through its RC, had already let go. The clamp's 1 pF on READY also
   slowed READY to about 135 us.

Fix
   Two weak hv inverters square READY into RSQ, which drives the reset
   device and, through the RC, the clamp's switch. READY drives only their
   gates.

8.2 Rail overshoot at the clamp's release from the divider's lag
----------------------------------------------------------------

Symptom
   With READY squared, the same start peaked at 1.63 V at tt, 23 us after
   READY, while TAP stayed 40 mV below a third of VSTORE.

Cause
   The divider's rhigh units carry their own capacitance, so TAP lagged a
   rail rising at 35 mV/us by more than a microsecond.

Fix
   A 200 fF MIM across the upper units of the divider carries a fast rise to
   the pair at once. The clamp's RC was lengthened to 20 us. The peak is now
   1.44 V at tt (startclamp).

8.3 Loop gain set by the lower clamp of O1
------------------------------------------

Symptom
   The limiter's loop with the 1 uF store had 11.5 degrees of phase margin
   at ss_cold and 90 degrees at ff_hot, with a loop gain at 1 Hz of 1950 and
   70. At ff_hot the knee sat 40 mV higher than at tt.

Cause
   The two diodes that stop O1 from winding down conducted at the operating
   point. Their subthreshold current, which spreads over a decade and more
   with the thresholds and temperature, loaded O1 and set the gain and the
   pole there, and at ff_hot they also stopped O1 short of the driver's
   need.

Fix
   A single long lv PMOS diode, 1/160 of the driver in W/L, sees the
   driver's own gate-source voltage, so it carries a fixed share of the
   driver's current at every corner. The phase margin at 250 uA is now 76
   degrees at ss_cold, 79 at tt and 85 at ff_hot (limitloop).

8.4 Loop cut at TAP read an inner positive loop
-----------------------------------------------

Symptom
   The first loop run, cut at the pair's gate on TAP, read a loop gain of
   -29 at 1 Hz whose phase rose with frequency.

Cause
   With TAP held by the cut, VREF's own rise with VSTORE still reaches the
   other input, and this positive path closes through the shunt. The return
   ratio at TAP then holds a right-half-plane pole.

Fix
   The loop is cut at the shunt's gate, through which every path from the
   rail back to the rail runs.

8.5 Operating point of the loop with an ideal current feed
----------------------------------------------------------

Symptom
   The loop bench's operating point failed with the rail fed by an ideal
   250 uA source, and ngspice fell back to a transient operating point.

Cause
   With an ideal current the rail is set only by the limiter's high-gain
   loop, and Newton's method from the settled node voltages did not
   converge.

Fix
   The rail is fed from a source behind a resistor that gives the same
   current at the knee, as the rectifier's own output resistance does.

8.6 Limiter leakage from the clamp's RC and the driver's rest current
---------------------------------------------------------------------

Symptom
   limiter_leakage read 28.4 nA at ff_hot and 22.7 nA at tt against 20 nA.

Cause
   The knee's divider sits closer to VREF at 1.20 V than the ladder tap did,
   so the pair's off side and with it the driver carry more at rest, and a
   driver of eight diode units doubled it. At tt the clamp's 3 pF was still
   charging through 10 Mohm in the measuring window.

Fix
   The driver is as wide as the diode in series with the mirror output, the
   clamp's capacitor is 2 pF, and the carrier in the limit testbench starts
   at 200 us with the leakage read from 180 to 200 us. The figure is 10.6 nA
   at tt and 13.1 nA at ff_hot (limit).

8.7 Knee deck stalled at the ramp's start
-----------------------------------------

Symptom
   The knee deck stopped with "timestep too small" on the rail at 212 us,
   where the forced rail leaves its power-on level.

Cause
   The same step collapse as in entry 7.1, on a rail forced through 1 ohm.

Fix
   The knee deck tightens the truncation tolerance (trtol = 1) and forces
   the rail through 10 ohm, as the tester's probe does.

9 Faults met in the reference repair
====================================

Each fault below was met while the supply sense, READY and the reference's
start-up were repaired. Figures come from the extracted core with the
schematic switch unless an entry says schematic, and each names its run
folder under build/sim.

9.1 PGOOD and the switch held through a fast fall
-------------------------------------------------

Symptom
   With VSTORE falling from 1.20 to 0.50 V in 10 us, PGOOD stayed at
   VSTORE and VLOAD at 0.475 V through the 50 us hold at tt, so the
   brownout testbench read 100 % (run brown_tt0).

Cause
   READY holds its state on the charge of T, and its only reset ran
   through the reference's own current, which collapses in the fall. The
   comparator could not help either. Its bias diode lags the fall (IBIAS
   0.58 V with VSTORE at 0.78 V), and VTAP lags VSTORE by 55 mV behind the
   ladder's megohms, so it crossed VREF only near 0.79 V with no bias left.

Fix
   A supply sense of its own in circuits/vref.sp raises LOW below the
   detector's floor. LOW clears T and pulls READY down directly, and READY
   low takes PGOOD and the switch gate with it.

9.2 Sense on a copy of the reference's current
----------------------------------------------

Symptom
   The first sense kept the D node's copy of the reference's current on
   after READY and added a READY pull-down on D. It passed the brownout
   testbench on the schematic at tt (0.44 %) but read 100 % on the
   extracted core at tt (run brown_tt1).

Cause
   Node A fell from 0.551 V to 0.431 V during the fall, which cut the
   reference's current, and with it the copy, more than tenfold before D
   could rise. The tracks of B (52 fF) and TC (43 fF) ran beside A and
   dragged it down as they followed VSTORE.

Fix
   The sense takes no current from the reference (entry 9.1), and
   layout/core.tcl keeps the tracks beside A free (entry 9.6).

9.3 Ladder tap that moved with the trim code
--------------------------------------------

Symptom
   A sense driven from the ladder's node N8 tripped at 0.62 V at code 0
   and at 0.96 V at code 31 with PGOOD high (tt, schematic, DC sweep of the
   ladder alone). At code 31 that lies above the rising threshold.

Cause
   N8 is 23 units above VSS out of a total that the trim code and the
   hysteresis switch change by 40 %, and the trip scales with that share.

Fix
   The sense has its own divider of five lv PMOS diodes, each in its own
   well, so its tap is a fixed fifth of VSTORE. It draws 4 nA at 1.20 V at
   tt.

9.4 Sense too slow at ss, 0 C
-----------------------------

Symptom
   With the stack of four lv NMOS of 0.3/10 um, OK fell over tens of
   microseconds at ss_cold and LOW rose only in the hold at 0.50 V, where
   the hv inverter and the READY pull-down had no drive left (runs
   brown_ss4 and brown_ss7).

Cause
   At one fifth of VSTORE the lv stack carries well under a nanoampere at
   ss, 0 C, and the hv inverter on OK needed 0.65 V of gate drive.

Fix
   The stack is four lv NMOS of 1/1 um, the inverter's pull-up is an lv
   PMOS behind an hv cascode, and the READY pull-down is 4/0.5 um, so READY
   falls within 1 us once LOW rises at 0.70 V.

9.5 Hold capacitor that lagged the slow fall at ss
--------------------------------------------------

Symptom
   With 0.4 pF on the tap and a divider of 1/2 um diodes, READY fell at
   0.848 V on the floor testbench's 1 mV/us fall at ss_cold (run
   floor_ss9), above the floor row's 0.80 V.

Cause
   The divider carries picoamperes at ss, 0 C, so the tap lagged VSTORE
   by some 20 mV even on the slow fall, and the stack won early.

Fix
   The diodes are 1/1 um and the stack's gates are a ninth of their former
   area, so the tap follows a slow fall within a few millivolts. READY now
   falls at 0.76 V at ss_cold (run floor_ss_cold_f).

9.6 Reference start-up slowed by the tracks beside A
----------------------------------------------------

Symptom
   The startup row read 47.5 us at ss_cold against the specification's
   50 us on the drawn core, against 36.8 us on the schematic.

Cause
   The tracks of B and TC ran beside A for most of the row, 95 fF in all,
   so A was pulled back as B fell during the start-up.

Fix
   layout/core.tcl routes A first in its channel and keeps the tracks on
   either side of it free. A now couples 2.2 fF to B and nothing to TC,
   and the startup row reads 38.2 us at ss_cold (run refstart_ss_a15).
   The 25 us of the startup_margin row is still missed there (attempts on
   reference settling, attempt 3).

9.7 Switch left closed at ss, 0 C, on a fast fall
-------------------------------------------------

Symptom
   The brownout testbench reads 104 % at ss_cold (run brownout_ss_cold_f):
   VLOAD follows VSTORE into the hold, and READY falls only 52 us into it.

Cause
   The switch driver's hv PMOS pull-ups cannot lift the pass gate once
   VSTORE is below about 0.8 V at ss, 0 C, because the gate is coupled to
   VSTORE and falls with it. READY had to fall above 0.82 V to open the
   switch (run brown_ss9), while the detector_floor row needs READY high
   down to 0.80 V on a slow fall. The sense's own edge at ss is also slow,
   because its stack carries a fraction of a nanoampere there.

Fix
   None in the core. The row stays open at ss_cold (attempts on the
   brownout, attempts 1 to 3).

9.8 Comparator latency that timed READY's restart
-------------------------------------------------

Symptom
   With the supply sense in place the hyst testbench read a latency of
   45 us at code 31 at ss_cold, against 2.4 us before (runs hyst_ss_cold_f
   and hyst_ss_cold_base). PGOOD rose at the same instant at codes 16 and 31.

Cause
   The testbench dropped VSTORE to 0.70 V, below the sense's trip, so READY
   restarted and PGOOD waited for it. At ss, 0 C, the held tap makes the
   trip some 30 mV higher already on a fall of 2 mV/us.

Fix
   benches/hyst.sp falls at 1 mV/us to 0.785 V, below the falling threshold
   of code 31 at every corner and above the sense's trip. The latency reads
   2.2, 2.6 and 1.8 us at tt, ss_cold and ff_hot, and the hysteresis row is
   unchanged (runs hyst_tt_h, hyst_ss_cold_h and hyst_ff_hot_h).

9.9 Slow-charge ramp stalled at ss, 0 C
---------------------------------------

Symptom
   The rampup command testbench stops on its 60 ms ramp at ss_cold with
   "timestep too small" in the rectifier's well diode
   xdut.xrect.xiso1.xdpwdnw at 54.84 ms, with VSTORE at 1.096 V just below
   PGOOD's edge (runs rampup_ss_cold_f, rampup_ss_cold_g and rampup_ss_a14).
   The same testbench reads 0.654 % on fe8e371 (run rampup_ss_cold_base).
   The 0.1 ms and 10 ms ramps and the other corners run.

Cause
   Not found. The sense's nodes were still when the step collapsed (OK at
   1.094 V, LOW at 0 V, G1 at 0.219 V), and the rectifier's first stage sat
   at 48 mV with the carrier off. A 12 % smaller hold capacitor did not
   move the stall, and neither did deleting every device and capacitor of
   the sense from the extracted netlist in a copy of the deck, so the
   trigger lies in the new layout's parasitics elsewhere in the core. The
   largest such change is READY's coupling to VSTORE, 90 fF before and
   8 fF now, but 80 fF put back between them in the copy did not move the
   stall either. It is the same collapse as in entries 1.6 and 7.1.

Fix
   None in the reference. On the macro with the limiter's divider and the
   switch's VLOAD hold-down merged in, the same ramp runs at ss_cold and
   pgood_low_slow_charge reads 0.306 % (run rampup60_ss of the integration
   checkout, 2026-12-25). The cause is not found, so the stall stands in
   the pending list (step_stall).

10 Faults met in the switch and powerup repairs
===============================================

10.1 VLOAD coupled up behind the open switch
--------------------------------------------

Symptom
   In the ripple run's precharge, VSTORE rises from 0 to 1.2 V in about
   40 us with the idle ring on VLOAD and PGOOD low. VLOAD followed it to
   47.6 % of VSTORE at tt between 0.40 and 1.07 V (a copy of that
   precharge without the running ring, extracted core, the other blocks as
   schematics, 2026-12-25). lswramp, with 5 pF on VLOAD, read 6.4 %.

Cause
   The pass device's drain junction and overlap to its VSTORE well and
   gate couple 0.3 to 0.4 pF from VSTORE into VLOAD. The idle ring presents
   only 0.13 pF at VLOAD below 0.1 V, and a CMOS load has no path to VSS,
   so VLOAD follows the capacitive divider from the first millivolts. A
   pull-down cannot carry that displacement current while VSTORE is below
   about 0.5 V. An hv NMOS of 1 x 1 um with 0.4 V on its gate conducts
   27 pA at ss_cold, a thousand times less than a 20 us ramp drives
   through the coupling.

Fix
   A 7 pF MIM from VLOAD to VSS in the switch divides the coupling to about
   5 % of VSTORE whatever the load, and an hv NMOS (2 x 1 um) gated by the
   pass gate drains VLOAD while the switch is open. It outruns the pass
   device's leakage from VSTORE = 0.4 V at every corner and is off once the
   gate is low, so it draws nothing while the switch is on. The copy of the
   precharge now reads 4.4 % at tt, 4.2 % at ss_cold and 4.1 % at ff_hot,
   and lswramp with the ring's 0.13 pF in place of 5 pF reads a VLOAD share
   of at most 5.9 % (ff_hot, 20 us ramp).

10.2 Operating point of the switch testbench lost
-------------------------------------------------

Symptom
   With the MIM on VLOAD, the lsw testbench at tt printed no vstore_min_v.
   Its log showed gmin and source stepping failed, then a transient
   operating point, which left the 5 nF store of the closing test empty.

Cause
   The eight switches of the deck together need more than the default 100
   Newton iterations for their operating point once each VLOAD carries the
   MIM's series node. Without any one of the second, fifth, seventh or
   eighth switch it converges.

Fix
   The testbench raises itl1 to 500, and the operating point converges
   directly at every corner.

10.3 READY still rising as the carrier started at ss_cold
---------------------------------------------------------

Symptom
   The powerup testbench that starts the carrier 40 mV below the found
   threshold stopped at ss_cold with "READY was low when the carrier
   started". READY read 0.94 V at 120 us against the 0.955 V that the
   check asks for, with VSTORE at 1.062 V.

Cause
   The store is now held 90 mV below the threshold (1.012 V at ss_cold)
   while the reference settles, not 52 mV below it as before. READY began
   to rise only about 60 us into that hold and took some 50 us to reach
   VSTORE, so it was still rising at 120 us.

Fix
   The hold lasts 180 us and the carrier starts at 220 us. The carrier-off
   part of the run takes about two steps a microsecond, so the longer hold
   costs no measurable time.

11 Faults met in joining the repairs
====================================

Each fault below was met in the first CI run of the macro with the
limiter, supply-sense and switch repairs together (clean clone of f9180fe,
2026-12-25, extracted core). Each entry gives the symptom, the cause and
the fix.

11.1 Well-diode stalls in the whole-macro testbenches
-----------------------------------------------------

Symptom
   powerup at ss_cold stopped at 10.3 us, rampup and rampleak at ff_hot on
   their 10 ms ramp at 7.08 ms, each with "timestep too small" in the
   rectifier's first-stage well diode (xdut.xrect.xiso1.xdpwdnw), and the
   ripple run at ss_cold at 95.95 us on node srcn of the source. Each of
   these had run on the macro before the repairs.

Cause
   The same collapse as in entries 1.6, 7.1 and 9.9, met at new places
   once the start-up clamp, the supply sense and the VLOAD hold-down
   changed the macro's edges. Its trigger was not isolated. Node srcn and
   the well's rail V1 carry no capacitance of their own besides the
   junction.

Fix
   The powerup and ripple decks add 1 fF from each node to ground
   (cshunt = 1e-15), far below the wire loads already estimated, and pass
   their stall points with it. The rampup decks hold their time step under
   a ten-thousandth of the ramp in place of a thousandth, and then run at
   every corner and ramp (runs build/cs/rampup_ms_* and rampleak_ms of the
   integration checkout). The shunt did not serve there: with it the 10 ms
   ramp at ff_hot ran, but the 60 ms ramp stalled at tt and ss_cold. Set
   for every simulation, the shunt also stalled the trim run of sample 3 at
   ss_cold at node vstore as it cleared at 0 C, so the other decks keep
   none. The trigger stays unknown (step_stall in the pending list).
   In the next CI run the powerup deck, shunt and all, stopped at ss_cold
   at 38 us in the carrier-off hold (clean clone of cce7a70), so its time
   step is now held under 50 ns, with which the runs at the three corners
   passed that hold (build/cs/pu50 of the integration checkout).

11.2 Ring enabled before the switch had closed
----------------------------------------------

Symptom
   With the stall gone, the ripple run at ss_cold stopped without figures
   because VLOAD was still low at the ring's enable. PGOOD rose only at
   95.8 us.

Cause
   The precharge ends 25 us after READY's time on the tester's power-up,
   where VSTORE is forced within 10 us. In the macro the store charges
   through 10 ohm and the bond wire in about 40 us, so VSTORE passes the
   detector's floor later, and READY, bounded at up to 80 us after the
   floor, comes later than on the tester.

Fix
   The precharge now runs 60 us past READY's time on the tester. It costs
   a few hundred time steps, because the ring is idle then.

11.3 A trim search misled by a clear at 0.76 V
----------------------------------------------

Symptom
   The trim run of sample 3 at ss_cold chose code 27, whose threshold at
   27 C is 1.0717 V, and stopped when it read the trimmed threshold 28 mV
   below its target.

Cause
   PGOOD did not read low after the clears at 0.88 and 0.80 V, so the
   tester cleared at 0.76 V. That level lies at the supply sense's slow
   trip at ss, 0 C, so READY fell and its delay restarted, PGOOD stayed low
   through the next probes and the search moved toward the lower
   thresholds.

Fix
   After a clear below the top level the tester holds the part at 0.88 V
   for READY's own time at the corner, as after a power cycle, before the
   next probe.

11.4 powerup's read past the end of its grid
--------------------------------------------

Symptom
   A powerup run with the read 6 us after the PGOOD edge stopped without
   figures: the read time lay a few nanoseconds past the last point of its
   written waveform.

Cause
   The run ends 6 us after the check that sees PGOOD high, and the written
   10 ns grid is cut at that end. When the edge falls right at a check,
   the read lands inside the last grid step.

Fix
   The run goes on two grid steps past the read.
