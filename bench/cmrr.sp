* kahconveyamp cmrr: common-mode rejection at 1 MHz
* ----------------------------------------------------------------------------
* cmrr.sp  differential and common-mode AC runs of one sample
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85

vsp   sp    0    dc {vicm} ac 0.5
vsn   sn    0    dc {vicm} ac 0.5 180
rsp   sp    inp  100
rsn   sn    inn  100

.control
let gains = vector(2)
ac dec 10 100k 10meg
let gdm = mag(v(outp) - v(outn))
meas ac adm find gdm at=1meg
let gains[0] = adm
alter vsn acphase = 0
alter vsp acmag = 1
alter vsn acmag = 1
ac dec 10 100k 10meg
let gcm = mag(v(outp) - v(outn))
meas ac acm find gcm at=1meg
let gains[1] = acm
let cmrr = 20 * log10(gains[0] / gains[1])
echo "cmrr_db = $&cmrr"
.endc

.end
