* kahconveyamp offset_cm: input offset in normal mode at one input CM
* ----------------------------------------------------------------------------
* offset_cm.sp  DC output difference over the gain at 1 MHz
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85

* 200 Ohm differential source, both sides at the input CM
vsp   sp    0    dc {vicm} ac 0.5
vsn   sn    0    dc {vicm} ac 0.5 180
rsp   sp    inp  100
rsn   sn    inn  100

.control
set num_threads=1
op
let vout = v(outp) - v(outn)
let vout_mv = vout * 1000
ac lin 1 1meg 1meg
let gain_1mhz = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
* the offset at the inputs: the output difference over the gain
let vos_mv = op1.vout_mv / gain_1mhz
echo "output_offset_mv = $&op1.vout_mv"
echo "gain_1mhz = $&gain_1mhz"
echo "vos_mv = $&vos_mv"
.endc

.end
