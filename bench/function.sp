* kahconveyamp function: EN rising, normal mode, 1 MHz tone
* ----------------------------------------------------------------------------
* function.sp  whole circuit with its logic, gain of a 1 MHz tone
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include spice/kahconveyamp.spice
.include bench/common/whole_circuit.sp
.model test_control_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_control"]

.param vicm=0.85 vdiff=0.25 ftone=1e6
.csparam ftone={ftone}

* ------------------------------------------------------------------ 200 Ohm differential source
vsp   sp    0    sin({vicm} {vdiff/4} {ftone} 0 0 0)
vsn   sn    0    sin({vicm} {vdiff/4} {ftone} 0 0 180)
rsp   sp    inp  100
rsn   sn    inn  100

* ------------------------------------------------------------------ digital inputs, 200 ps edges
vclk  clks  0    pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
vens  ens   0    pwl(0 0 0.5u 0 0.5002u {vdd})
vt1s  t1s   0    0
vt0s  t0s   0    0
vsts  sts   0    0
rclk  clks  clk  50
ren   ens   en   50
rt1   t1s   test1 50
rt0   t0s   test0 50
rst   sts   start 50

.control
set num_threads=1

* four whole cycles after the bias and the logic have settled
let begin = 4u
let stop = begin + 4 / ftone
save outp outn inp inn
tran 1n $&stop 0 1n

let vout = v(outp) - v(outn)
let vin  = v(inp) - v(inn)
let phase = 2 * pi * ftone * time
let out_s = vout * sin(phase)
let out_c = vout * cos(phase)
let in_s  = vin * sin(phase)
let in_c  = vin * cos(phase)

* A failed meas keeps the preset, which fails the gain.
let out_a = 0
let out_b = 0
let in_a = 0
let in_b = 0
let out_dc = 1
meas tran out_a integ out_s from=$&begin to=$&stop
meas tran out_b integ out_c from=$&begin to=$&stop
meas tran in_a  integ in_s  from=$&begin to=$&stop
meas tran in_b  integ in_c  from=$&begin to=$&stop
meas tran out_dc avg vout from=$&begin to=$&stop
let gain = 20 * log10(sqrt(out_a^2 + out_b^2) / sqrt(in_a^2 + in_b^2))
let offset = out_dc * 1000
echo "gain_db = $&gain"
echo "output_offset_mv = $&offset"
.endc

.end
