* a call that gives a subcircuit too few nodes
.subckt blk A B C D
xm_n  A B C D sg13_lv_nmos w=1u l=1u
.ends blk
xdut n1 n2 n3 blk
