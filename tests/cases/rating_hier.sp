* hierarchical test netlist for the rating measurement
.subckt inner top bot gate
xm_n  mid  gate bot bot sg13_lv_nmos w=1u l=1u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_h  top  gate mid bot sg13_hv_nmos w=1u l=1u   ; thick oxide, not rated
.ends inner

.subckt block VDD VSS OUT params: width=1u
xlow  VDD VSS bias inner
XM_P  OUT  bias VDD VDD  SG13_LV_PMOS w = {width} l=2u $ upper case as written
xcap  OUT  VSS  cap_cmim w=5u l=5u
.ends block

.control
* a control block names no devices
xm_fake a b c d sg13_lv_nmos
.endc

vdd   vdd 0 1.5
xdut  vdd 0 out block width=2u
m1    out vdd 0 0 sg13_lv_nmos w=1u l=1u
