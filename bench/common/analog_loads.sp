* ----------------------------------------------------------------------------
* analog_loads.sp  next stage, tester and logic input loads
* ----------------------------------------------------------------------------

clp    outp   0      2p
cln    outn   0      2p
rtbp   atbp   vcm    1meg
rtbn   atbn   vcm    1meg
ctbp   atbp   0      5p
ctbn   atbn   0      5p
crdy   ready  0      5f
chigh  high   0      5f
clow   low    0      5f
