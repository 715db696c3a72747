* ----------------------------------------------------------------------------
* analog_supplies.sp  supplies, references and static logic levels
* ----------------------------------------------------------------------------
* The logic holds normal mode with EN high, so its outputs are static
* levels behind a cell's output resistance.

vdd    vdd    0      {vdd}
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10
vthhs  vthhs  0      {vcm+0.3}
rthh   vthhs  vthh   1k
vthls  vthls  0      {vcm-0.3}
rthl   vthls  vthl   1k

vlhi   lhi    0      {vdd}
ren    lhi    en     1k
rselin lhi    selin  1k
rselvc 0      selvcm 1k
rselmi 0      selmir 1k
rselbu 0      selbus 1k
