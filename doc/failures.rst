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

2 Faults met in the limiter
===========================

Each fault below was met while the shunt limiter was built and simulated on
the schematic.

2.1 Relaxation oscillation on a small store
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

2.2 Limiter on during start-up
------------------------------

Symptom
   With the O1 capacitor in place, the shunt drew 100 uA from the bench
   charger below the knee.

Cause
   The capacitor starts at 0 V, so the driver opens as soon as VSTORE passes
   its threshold, before the reference can pull O1 up.

Fix
   An hv PMOS holds O1 at VSTORE while READY is low.

2.3 Limiter bench stalls at ff_hot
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

2.4 Overshoot and relaxation on a 50 nF store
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

2.5 Clamps on O1 that failed at the corners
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

2.6 Load switch on a fast ramp into a light load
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

2.7 Load-switch bench with an empty store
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

2.8 Limiter settling run stalled during the hold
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

2.9 Limiter not settled within 5 mV on the carrier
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

