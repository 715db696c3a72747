* kahconveyamp powerdown: supply current with EN low, after a ramp and after operation
* ----------------------------------------------------------------------------
* powerdown.sp  analog top, VDD ramped with EN low, then EN high and low again
* ----------------------------------------------------------------------------
* The operating point settles floating nodes through gmin, so the current
* with EN low is read in a transient, where a node with no DC path keeps
* the voltage that the ramp or the operation left on it. The logic is
* absent: with EN low it holds the input switches closed and the others
* open, which the select levels below give.

.include spice/kahconveyamp_analog.spice

.param vicm=0.85

* ------------------------------------------------------------------ events (us)
* 0 to 1       VDD ramp, EN low
* 55 to 56     first read, 55 us after the ramp
* 60           EN rises
* 99 to 100    enabled current, for reference
* 100          EN falls, after 40 us of operation
* 155 to 156   second read, 55 us after EN falls
vdd    vdd    0      pwl(0 0 1u {vdd})
vens   ens    0      pwl(0 0 60u 0 60.0002u {vdd} 100u {vdd} 100.0002u 0)
ren    ens    en     50

* references and tied pins follow the supply
bcm    vcms   0      v = v(vdd) / 2
rcm    vcms   vcm    10
bthh   vthh   0      v = v(vdd) / 2 + 0.3
bthl   vthl   0      v = v(vdd) / 2 - 0.3
bsel   lhi    0      v = v(vdd)
rselin lhi    selin  1k
rselvc 0      selvcm 1k
rselmi 0      selmir 1k
rselbu 0      selbus 1k

* input at its common mode through the source's 100 Ohm a side
bsp    sp     0      v = v(vdd) * {vicm} / {vdd}
rsp    sp     inp    100
rsn    sp     inn    100

xdut   inp inn outp outn atbp atbn vcm vthh vthl en selin selvcm selmir selbus
+      ready high low vdd 0 kahconveyamp_analog
.include bench/common/analog_loads.sp

.control
set num_threads=1
save vdd#branch
tran 10n 156u 0 50n
meas tran iramp avg i(vdd) from=55u to=56u
meas tran ion   avg i(vdd) from=99u to=100u
meas tran ifall avg i(vdd) from=155u to=156u
let idd_ramp_ua = -iramp * 1e6
let idd_fall_ua = -ifall * 1e6
let idd_on_ma = -ion * 1000
let idd_off_ua = idd_ramp_ua
if idd_fall_ua > idd_ramp_ua
  let idd_off_ua = idd_fall_ua
end
echo "idd_ramp_ua = $&idd_ramp_ua"
echo "idd_fall_ua = $&idd_fall_ua"
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
