* kahconveyamp thd: 2 MHz, 1 V peak-to-peak differential output
* ----------------------------------------------------------------------------
* thd.sp  transient record for the spectrum post
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85 vdiff=0.25 ftone=2e6
.csparam ftone={ftone}
* vdiff is the peak-to-peak input difference

* 200 Ohm differential source
vsp   sp    0    sin({vicm} {vdiff/4} {ftone} 0 0 0)
vsn   sn    0    sin({vicm} {vdiff/4} {ftone} 0 0 180)
rsp   sp    inp  100
rsn   sn    inn  100

.control
set num_threads=1

* ------------------------------------------------------------------ record
* Four cycles to settle, then the eight that the post reads. The step gives
* 24 points to a period of the ninth harmonic, the highest that the post
* reads, and divides the tone period exactly.
let settle = 4 / ftone
let stop = settle + 8 / ftone
let step = 1 / (9 * 24 * ftone)

save outp outn xdut.x1 xdut.x2
tran $&step $&stop $&settle $&step

* ------------------------------------------------------------------ records for the post
linearize v(outp) v(outn) v(xdut.x1) v(xdut.x2)
let vout = v(outp) - v(outn)
let vx = v(xdut.x1) - v(xdut.x2)
wrdata thd.txt vout
wrdata thd_x.txt vx
.endc

.end
