* ==============================================================================
* pop_rail.sp  macro top joining the power path and the core
* ==============================================================================

.subckt pop_rail RFP RFN VSTORE VSS VLOAD PGOOD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Power path
* ------------------------------------------------------------------------------
xrect   RFP RFN VSTORE VSS                                       rect
xarray  VSTORE VSS                                               array
xlsw    VSTORE VSS VLOAD PGOOD READY                             lsw
xlimit  VSTORE VSS VREF LTAP ILIM READY                          limit

* ------------------------------------------------------------------------------
* Detector core
* ------------------------------------------------------------------------------
xcore   VSTORE VSS PGOOD READY VREF LTAP ILIM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  core

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------
xcw_pgood PGOOD VSS cparasitic c=10f
xcw_ready READY VSS cparasitic c=10f
xcw_vref  VREF  VSS cparasitic c=15f
xcw_ilim  ILIM  VSS cparasitic c=15f

.ends pop_rail
