* flat extracted-like cell for the loop cut
.subckt core VSTORE VSS VREF
X0 VSS xvref_a xvref_a VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 VSTORE xvref_b xvref_a VSTORE sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=4u pre_layout=0
X2 xvref_x xvref_a xvref_b VSS sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=4u pre_layout=0
X3 VREF xvref_a VSTORE VREF sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=4u pre_layout=0
X4 xvref_t VSS cap_cmim l=13u w=13u
X5 xvref_a VSS cap_cmim l=5u w=5u
Cw0 VSS xvref_a 4.17e-14
Cw1 xvref_a xvref_b 5.14e-14
Cw2 VREF xvref_b 1.2e-15
.ends core
