* tester_part.sp  a detector stand-in for the tester steps
* Its rising threshold is 1.25 V at code 0 and falls by 10.3 mV a code, with
* no hysteresis. READY follows VSTORE.
vforce   force  0      pwl(0 0 1 0)
rprobe   force  vstore 10
rtrim4h  vstore trim4  1e12
rtrim4l  trim4  0      100e3
rtrim3h  vstore trim3  1e12
rtrim3l  trim3  0      100e3
rtrim2h  vstore trim2  1e12
rtrim2l  trim2  0      100e3
rtrim1h  vstore trim1  1e12
rtrim1l  trim1  0      100e3
rtrim0h  vstore trim0  1e12
rtrim0l  trim0  0      100e3
bcode    code   0      v = 16*u(v(trim4) - 0.5*v(vstore)) + 8*u(v(trim3) - 0.5*v(vstore))
+                        + 4*u(v(trim2) - 0.5*v(vstore)) + 2*u(v(trim1) - 0.5*v(vstore))
+                        + u(v(trim0) - 0.5*v(vstore))
bdecide  raw    0      v = v(vstore) * u(v(vstore) - 1.25 + 0.0103*v(code))
rpgood   raw    pgood  1k
cpgood   pgood  0      1p
bready   ready  0      v = v(vstore)
.end
