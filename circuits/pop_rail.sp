* ==============================================================================
* pop_rail.sp  macro top joining the six blocks
* ==============================================================================

.subckt pop_rail RFP RFN VSTORE VSS VLOAD PGOOD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Power path
* ------------------------------------------------------------------------------
xrect   RFP RFN VSTORE VSS                         rect
xarray  VSTORE VSS                                 array
xlsw    VSTORE VSS VLOAD PGOOD READY               lsw

* ------------------------------------------------------------------------------
* Power-good detector
* ------------------------------------------------------------------------------
xvref   VSTORE VSS VREF IBIAS READY                vref
xladder VSTORE VSS VTAP PGOOD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ladder
xcomp   VSTORE VSS VTAP VREF IBIAS READY PGOOD     comp

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
* VTAP is a node of megohms, so its route is kept short and away from PGOOD.
xcw_vtap  VTAP  VSS cparasitic c=1f
xcw_vref  VREF  VSS cparasitic c=3f
xcw_ibias IBIAS VSS cparasitic c=3f
xcw_ready READY VSS cparasitic c=5f
xcw_pgood PGOOD VSS cparasitic c=5f

.ends pop_rail
