* a core device with three nodes
.subckt blk A B C
xm_p  A B C sg13_lv_pmos w=1u l=1u
.ends blk
xdut n1 n2 n3 blk
