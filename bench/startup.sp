* kahconveyamp startup: bias start from VDD ramps and from EN
* ----------------------------------------------------------------------------
* startup.sp  VDD ramps of 1 us and 100 us with EN tied high, then EN toggled
* ----------------------------------------------------------------------------
* The clock is stopped and TEST asks for the bus mode throughout, so the
* selects show whether the power-on reset put the logic in normal mode.

.include spice/kahconveyamp_analog.spice
.include spice/kahconveyamp.spice
.model test_control_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_control"]

.param vicm=0.85

* ------------------------------------------------------------------ events (us)
* 0 to 1       VDD ramp, EN follows VDD
* 20 to 21     VDD falls
* 30 to 130    VDD ramp, EN follows VDD
* 150          EN falls
* 160          EN rises
vdd   vdd   0    pwl(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd})
vens  ens   0    pwl(0 0 1u {vdd} 20u {vdd} 21u 0 30u 0 130u {vdd} 150u {vdd} 150.0002u 0 160u 0 160.0002u {vdd})
ren   ens   en   50
* the test code and references follow the supply as tied pins would
bt1   t1s   0    v = v(vdd)
bt0   t0s   0    v = v(vdd)
rt1   t1s   test1 50
rt0   t0s   test0 50
rclk  0     clk  50
rst   0     start 50
bcm   vcms  0    v = v(vdd) / 2
rcm   vcms  vcm  10
bthh  vthh  0    v = v(vdd) / 2 + 0.3
bthl  vthl  0    v = v(vdd) / 2 - 0.3
bsp   sp    0    v = v(vdd) * {vicm} / {vdd}
rsp   sp    inp  100
rsn   sp    inn  100

xdut  inp inn outp outn atbp atbn vcm vthh vthl clk en test1 test0 start pass vdd 0 kahconveyamp
clp   outp  0    2p
cln   outn  0    2p
rtbp  atbp  vcm  1meg
rtbn  atbn  vcm  1meg
cpass pass  0    5p

.control
set num_threads=1
save vdd#branch vdd en xdut.sel_in xdut.sel_vcm xdut.sel_mirror xdut.sel_bus
tran 5n 180u 0 20n
let idd = -i(vdd)
meas tran supply find v(vdd) at=10u
let half = supply / 2

* Each event settles when the supply current last leaves the band of 5 %
* around its final value. Time runs from VDD at 95 % or EN at half supply.
let settle = 0
let k = 0
while k < 3
  if k = 0
    let begin = 0
    let finish = 18e-6
  end
  if k = 1
    let begin = 30e-6
    let finish = 145e-6
  end
  if k = 2
    let begin = 160e-6
    let finish = 178e-6
  end
  let stop = finish + 2e-6
  meas tran final avg idd from=$&finish to=$&stop
  let low = 0.95 * final
  let high = 1.05 * final
  let edge = 0.95 * supply
* A current that never comes within 5 % counts as never settled, and one
* that never overshoots leaves only its last rise.
  let last_low = 1
  let last_high = 0
  meas tran last_low when idd=low cross=last from=$&begin to=$&finish
  meas tran last_high when idd=high cross=last from=$&begin to=$&finish
  if k < 2
    meas tran event when v(vdd)=edge rise=1 from=$&begin
  else
    meas tran event when v(en)=half rise=1 from=$&begin
  end
  let last = last_low
  if last_high > last
    let last = last_high
  end
  let time_us = (last - event) * 1e6
* An amplifier that never starts has no settling to time: below 0.2 mA it
* counts as unsettled for the whole window.
  if final < 0.2e-3
    let time_us = (finish - begin) * 1e6
  end
  let final_ma = final * 1000
  echo "event $&k final $&final_ma mA settle $&time_us us"
  if time_us > settle
    let settle = time_us
  end
  let k = k + 1
end
echo "settle_us = $&settle"

* selects after each ramp with EN high and the clock stopped: normal mode
* is SEL_IN high and every other select low
let errors = 0
foreach when 18u 145u
  meas tran s_in find v(xdut.sel_in) at=$when
  meas tran s_vcm find v(xdut.sel_vcm) at=$when
  meas tran s_mir find v(xdut.sel_mirror) at=$when
  meas tran s_bus find v(xdut.sel_bus) at=$when
  if s_in < half
    let errors = errors + 1
  end
  if s_vcm > half
    let errors = errors + 1
  end
  if s_mir > half
    let errors = errors + 1
  end
  if s_bus > half
    let errors = errors + 1
  end
end
echo "por_select_errors = $&errors"
.endc

.end
