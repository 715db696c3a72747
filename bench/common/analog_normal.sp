* ----------------------------------------------------------------------------
* analog_normal.sp  analog top in normal mode, supplies and loads
* ----------------------------------------------------------------------------
* The logic holds its reset state here (normal mode, enabled), so its
* outputs are static levels behind a cell's output resistance. The bench
* drives inp and inn.

* supplies and references
vdd    vdd    0      {vdd}
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10
vthhs  vthhs  0      {vcm+0.3}
rthh   vthhs  vthh   1k
vthls  vthls  0      {vcm-0.3}
rthl   vthls  vthl   1k

* static logic levels
vlhi   lhi    0      {vdd}
ren    lhi    en     1k
rselin lhi    selin  1k
rselvc 0      selvcm 1k
rselmi 0      selmir 1k
rselbu 0      selbus 1k

xdut   inp inn outp outn atbp atbn vcm vthh vthl en selin selvcm selmir selbus
+      ready high low vdd 0 kahconveyamp_analog

* loads: next stage, tester and logic inputs
clp    outp   0      2p
cln    outn   0      2p
rtbp   atbp   vcm    1meg
rtbn   atbn   vcm    1meg
ctbp   atbp   0      5p
ctbn   atbn   0      5p
crdy   ready  0      5f
chigh  high   0      5f
clow   low    0      5f
