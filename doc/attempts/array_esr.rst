=======================================
Array ESR against the bond-wire Z0
=======================================

The architecture asks for an array ESR near Z0 = sqrt(5 nH / C), about 5 ohm
at 1.20 V. Each attempt below was run on the schematic with the array_z
testbench at tt (``signoff sim signoff/pop_rail.toml array_z --corner tt``).

Attempt 1: longer gate
======================

Tried
   The fingers were lengthened from 8 um to 10 um, the longest length the
   NQS card accepts, with 925 fingers in place of 1156 so that the area and
   the capacitance stay near 200 pF.

Figure
   The channel resistance rose from 4.94 to 7.65 ohm, but the ESR at the
   resonance rose only from 3.48 to 3.95 ohm against Z0 = 4.99 ohm, and the
   impedance peak rose from 14.9 to 18.5 ohm (217 to 235 MHz). At 235 MHz a
   10 um finger contacted on one side is a distributed RC line, so the added
   resistance does not appear in series with the capacitance.

Run
   array_z at tt, 2026-12-25, schematic, before and after the change on a
   copy of circuits/array.sp.

Result
   Not kept, because the higher impedance peak damps the bond-wire
   resonance less. The 8 um finger stays, and the ESR stays at 3.48 ohm,
   70% of Z0.
