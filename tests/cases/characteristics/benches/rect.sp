rect  rectifier alone
.include $ROOT/benches/loads/lmatch.sp
xmatch SRCP SRCN RFP RFN lmatch
xdut   RFP RFN VSTORE 0
+ rect
.end
