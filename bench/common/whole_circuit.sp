* ----------------------------------------------------------------------------
* whole_circuit.sp  amplifier with its logic, supplies and loads
* ----------------------------------------------------------------------------
* The bench drives inp and inn, and the pins clk, en, test1, test0 and start.

* supplies and references
vdd   vdd   0    {vdd}
vcms  vcms  0    {vcm}
rcm   vcms  vcm  10
vthhs vthhs 0    {vcm+0.3}
rthh  vthhs vthh 1k
vthls vthls 0    {vcm-0.3}
rthl  vthls vthl 1k

xdut  inp inn outp outn atbp atbn vcm vthh vthl clk en test1 test0 start pass vdd 0 kahconveyamp

* loads: next stage, and the tester on the open test bus and PASS
clp   outp  0    2p
cln   outn  0    2p
rtbp  atbp  vcm  1meg
rtbn  atbn  vcm  1meg
ctbp  atbp  0    5p
ctbn  atbn  0    5p
cpass pass  0    5p
