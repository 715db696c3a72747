* kahconveyamp stability: conveyor loops by double injection
* ----------------------------------------------------------------------------
* stability.sp  Tian double injection between X and XS of each conveyor
* ----------------------------------------------------------------------------
* The analog top is wired here from its blocks, as in amplifier_core and
* kahconveyamp_analog, with a probe pair between each X and its XS. Each
* probe is a series voltage source and a shunt current source at the X side,
* so every load stays on the loop.

.param vicm=0.85

.include bench/common/analog_supplies.sp
.include bench/common/analog_loads.sp

* source, with a common-mode step for the transient
vsp    sp     0      dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm+0.05})
vsn    sn     0      dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm+0.05})
rsp    sp     inp    100
rsn    sn     inn    100

* ------------------------------------------------------------------ analog top with probes
xbias  en ready ib1 ib2 ibc vdd 0 bias
xmux   inp inn vcm y1 y2 x1 x2 outp outn atbp atbn selin selvcm selmir selbus vdd 0 test_mux
xc1    y1 xs1 x1 outp ib1 vcm vdd 0 conveyor
xc2    y2 xs2 x2 outn ib2 vcm vdd 0 conveyor
xg     x1 x2 outp outn vcm 0 gain_network
xcomp  outp outn vthh vthl vcm ibc en high low vdd 0 window_comparator
cwy1   y1     0      20f
cwy2   y2     0      20f
cwib1  ib1    0      20f
cwib2  ib2    0      20f
cwibc  ibc    0      20f

vprobe1 xs1   x1     dc 0 ac 0
iprobe1 0     x1     dc 0 ac 0
vprobe2 xs2   x2     dc 0 ac 0
iprobe2 0     x2     dc 0 ac 0

.control
let margins = vector(6)
let crossings = vector(6)
let levels = vector(3)
let levels[0] = 0.35
let levels[1] = 0.85
let levels[2] = 1.35
let k = 0
let n = 0
while k < 3
  let level = levels[k]
  alterparam vicm = $&level
  reset
  op
  let j1 = @m.xc1.xmxp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let j2 = @m.xc2.xmxp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  echo "cm $&level j1_ua $&j1 j2_ua $&j2"
  if k = 1
    echo "j1_ua = $&j1"
    echo "j2_ua = $&j2"
  end
  destroy
* the second conveyor is driven in antiphase (differential) or in phase (common)
  foreach phase 180 0
    alter @vprobe1[acmag] = 1
    alter @vprobe2[acmag] = 1
    alter @vprobe2[acphase] = $phase
    alter @iprobe1[acmag] = 0
    alter @iprobe2[acmag] = 0
    ac dec 40 100k 3g
    let tv = -v(x1) / v(xs1)
    set voltage_plot = $curplot
    alter @vprobe1[acmag] = 0
    alter @vprobe2[acmag] = 0
    alter @iprobe1[acmag] = 1
    alter @iprobe2[acmag] = 1
    alter @iprobe2[acphase] = $phase
    ac dec 40 100k 3g
    let into_xs = -i(vprobe1)
    let ti = (1 - into_xs) / into_xs
    let tvv = {$voltage_plot}.tv
    let loop = (tvv * ti - 1) / (tvv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac fu when loop_db=0 fall=1
    meas ac lag find loop_deg when loop_db=0 fall=1
    let margins[n] = 180 + lag
    let crossings[n] = fu / 1e6
    let pm = margins[n]
    let mhz = crossings[n]
    echo "cm $&level phase $phase pm $&pm fu_mhz $&mhz"
    destroy all
    alter @iprobe1[acmag] = 0
    alter @iprobe2[acmag] = 0
    let n = n + 1
  end
  let k = k + 1
end
let worst = minimum(margins)
echo "pm_deg = $&worst"

* common-mode step of 50 mV at the input, at the middle input CM
alterparam vicm = 0.85
reset
tran 0.2n 2u 0 0.2n
let xcm = (v(x1) + v(x2)) / 2
meas tran before avg xcm from=0.8u to=1u
meas tran after avg xcm from=1.8u to=2u
meas tran peak max xcm from=1u to=1.5u
let overshoot = 100 * (peak - after) / (after - before)
echo "cm_step_overshoot_pct = $&overshoot"
.endc

.end
