* a subcircuit that is never closed
.subckt blk A B C D
xm_n  A B C D sg13_lv_nmos w=1u l=1u
xdut n1 n2 n3 n4 blk
