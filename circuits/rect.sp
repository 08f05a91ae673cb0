* ==============================================================================
* rect.sp  four-stage cross-coupled differential rectifier
* ==============================================================================
* Each stage is a cross-coupled lv NMOS and PMOS pair between its own input
* rail and output rail, with its NMOS in an isolated p-well tied to the input
* rail and the n-well and buried layer tied to the output rail. A stage node
* is clamped between its own two rails, so an lv device sees one stage
* voltage plus the switch drop across any terminal pair, bulk included. This
* stays below 0.8 V at VSTORE = 1.5 V and -10 dBm. Only the MIM capacitors and
* the isolation junctions carry the full rail to VSS.

.subckt rect RFP RFN VSTORE VSS

* ------------------------------------------------------------------------------
* Stage 1, VSS to V1
* ------------------------------------------------------------------------------
xcp1  A1 RFP cap_cmim w=36.5u l=36.5u                                                   ; 2.0 pF, swing lost to the node load below 5%
xcn1  B1 RFN cap_cmim w=36.5u l=36.5u
xmn1a A1 B1  VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; best current at 2 pF coupling
xmn1b B1 A1  VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp1a A1 B1  V1  V1  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; twice the NMOS for equal on-resistance
xmp1b B1 A1  V1  V1  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xiso1 VSS V1 VSS isolbox w=14u l=10u                                                    ; p-well of the NMOS pair

* ------------------------------------------------------------------------------
* Stage 2, V1 to V2
* ------------------------------------------------------------------------------
xcp2  A2 RFP cap_cmim w=36.5u l=36.5u
xcn2  B2 RFN cap_cmim w=36.5u l=36.5u
xmn2a A2 B2  V1  V1  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2b B2 A2  V1  V1  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp2a A2 B2  V2  V2  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmp2b B2 A2  V2  V2  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xiso2 V1  V2 VSS isolbox w=14u l=10u

* ------------------------------------------------------------------------------
* Stage 3, V2 to V3
* ------------------------------------------------------------------------------
xcp3  A3 RFP cap_cmim w=36.5u l=36.5u
xcn3  B3 RFN cap_cmim w=36.5u l=36.5u
xmn3a A3 B3  V2  V2  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn3b B3 A3  V2  V2  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp3a A3 B3  V3  V3  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmp3b B3 A3  V3  V3  sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xiso3 V2  V3 VSS isolbox w=14u l=10u

* ------------------------------------------------------------------------------
* Stage 4, V3 to VSTORE
* ------------------------------------------------------------------------------
xcp4  A4 RFP cap_cmim w=36.5u l=36.5u
xcn4  B4 RFN cap_cmim w=36.5u l=36.5u
xmn4a A4 B4  V3  V3  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn4b B4 A4  V3  V3  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp4a A4 B4  VSTORE VSTORE sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmp4b B4 A4  VSTORE VSTORE sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xiso4 V3  VSTORE VSS isolbox w=14u l=10u

* ------------------------------------------------------------------------------
* Inner rail reservoirs
* ------------------------------------------------------------------------------
xcr1  V1 VSS cap_cmim w=20u l=20u                                                       ; 0.6 pF against the 1.8 GHz ripple
xcr2  V2 VSS cap_cmim w=20u l=20u
xcr3  V3 VSS cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The coupling capacitors have their bottom plate on RFP and RFN, where the
* low source impedance of the match absorbs its parasitic.
xwa1  A1  VSS cparasitic c=5f
xwb1  B1  VSS cparasitic c=5f
xwa2  A2  VSS cparasitic c=5f
xwb2  B2  VSS cparasitic c=5f
xwa3  A3  VSS cparasitic c=5f
xwb3  B3  VSS cparasitic c=5f
xwa4  A4  VSS cparasitic c=5f
xwb4  B4  VSS cparasitic c=5f
xwrp  RFP VSS cparasitic c=60f                                                          ; four bottom plates and the feed
xwrn  RFN VSS cparasitic c=60f

.ends rect
