* reference-like netlist for the loop cut
.subckt vref VSTORE VSS VREF
xm_p  a b VSTORE VSTORE sg13_lv_pmos w=2u l=4u
xm_a  a a VSS VSS sg13_hv_nmos w=1u
+ l=4u
xm_b  b a x VSS sg13_hv_nmos w=8u l=4u
xm_f  VSTORE A VREF VREF sg13_lv_nmos w=6u l=4u ; upper case gate
xc    a VSS cap_cmim w=5u l=5u
.ends vref
.subckt other A B
xm_o  A a B B sg13_lv_nmos w=1u l=1u
.ends other
