* a netlist with thick-oxide devices only
.subckt blk A B C D
xm_n  A B C D sg13_hv_nmos w=1u l=1u
.ends blk
xdut n1 n2 n3 n4 blk
