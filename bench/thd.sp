* kahconveyamp thd: 2 MHz, 1 V peak-to-peak differential output
* ----------------------------------------------------------------------------
* thd.sp  transient record for the spectrum post
* ----------------------------------------------------------------------------

.include spice/amplifier_core.spice
.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85 vdiff=0.25 ftone=2e6
* vdiff is the peak-to-peak input difference

* 200 Ohm differential source
vsp   sp    0    sin({vicm} {vdiff/4} {ftone} 0 0 0)
vsn   sn    0    sin({vicm} {vdiff/4} {ftone} 0 0 180)
rsp   sp    inp  100
rsn   sn    inn  100

.control
* 2 us to settle, then the eight cycles that the post reads
tran 0.5n 6u 0 0.5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd.txt vout
.endc

.end
