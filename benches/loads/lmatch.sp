* ==============================================================================
* lmatch.sp  off-chip L-match from 50 ohm to the rectifier
* ==============================================================================
* Values were chosen once at tt for the largest current into VSTORE held at
* 1.20 V, then kept for ss_cold and ff_hot. The capacitor is a board part, so
* it is a plain C with no kit model.

.subckt lmatch SRCP SRCN RFP RFN

* ------------------------------------------------------------------------------
* Series coils
* ------------------------------------------------------------------------------
lcp   SRCP  coilp 30n        ; 60 nH across the pair steps 50 ohm up to the rectifier
rcp   coilp RFP   5.65       ; 2 pi 900 MHz 30 nH / 30, coil Q of 30
lcn   SRCN  coiln 30n
rcn   coiln RFN   5.65

* ------------------------------------------------------------------------------
* Shunt capacitor
* ------------------------------------------------------------------------------
cshunt RFP  RFN   0.3p       ; with the rectifier input, resonates the coils at 900 MHz

.ends lmatch
