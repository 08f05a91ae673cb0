* ==============================================================================
* core.sp  detector core joining reference, ladder and comparator
* ==============================================================================
* This is the one cell that is drawn, checked and extracted as a whole, so the
* wires between its three blocks are part of its layout.

.subckt core VSTORE VSS PGOOD READY VREF LTAP ILIM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xvref   VSTORE VSS VREF IBIAS ILIM READY                               vref
xladder VSTORE VSS VTAP LTAP HYST READY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ladder
xcomp   VSTORE VSS VTAP VREF IBIAS READY PGOOD HYST                    comp

.ends core
