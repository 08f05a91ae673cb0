* flat extracted-style netlist for the rating measurement
.subckt core VSTORE VSS VREF
X0 xvref_a xvref_a VSS VSS sg13_hv_nmos w=1u l=4u
X1 xvref_a xvref_b VSTORE VSTORE sg13_lv_pmos w=2u l=4u
X2 VREF xvref_a VSS VSS sg13_lv_nmos w=1u l=4u
C0 xvref_a VSS 1.2f
.ends

vstore vstore 0 1.5
xcore  vstore 0 vref core
