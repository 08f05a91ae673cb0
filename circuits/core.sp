* ==============================================================================
* core.sp  detector core joining reference, ladder and comparator
* ==============================================================================
* This is the one cell that is drawn, checked and extracted as a whole, so the
* wires between its three blocks are part of its layout.

.subckt core VSTORE VSS PGOOD READY VREF LTAP ILIM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xvref   VSTORE VSS VREF IBIAS ILIM READY                         vref
xladder VSTORE VSS VTAP LTAP HYST READY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ladder
xcomp   VSTORE VSS VTAP VREF IBIAS READY PGOOD HYST              comp

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* VTAP is a node of megohms, so its route is kept short and away from PGOOD.
xcw_vtap  VTAP  VSS cparasitic c=1f
xcw_vref  VREF  VSS cparasitic c=3f
xcw_ibias IBIAS VSS cparasitic c=3f
xcw_ready READY VSS cparasitic c=5f
xcw_hyst  HYST  VSS cparasitic c=3f
xcw_pgood PGOOD VSS cparasitic c=5f

.ends core
