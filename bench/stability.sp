* kahconveyamp stability: conveyor loops by double injection, large-signal events
* ----------------------------------------------------------------------------
* stability.sp  loop gain of each conveyor and ringing after large events
* ----------------------------------------------------------------------------
* The analog top is wired here from its blocks, as in amplifier_core and
* kahconveyamp_analog, with a probe pair between each X and its XS. Each
* probe is a series voltage source and a shunt current source at the X side,
* so every load stays on the loop. EN has its own source, so the supplies
* are written out here. X and XS are one net in the drawn core, so the
* loop is opened in the schematic blocks, which carry the drawn core's
* extracted wiring.

.include spice/conveyor.spice
.include spice/gain_network.spice
.include build/extracted/core_wiring.sp

.param vicm=0.85
.csparam handover={vcm}

* ------------------------------------------------------------------ transient waveforms
* The defaults give the 50 mV common-mode step at the middle input CM. The
* control section sets the event run: CM step up at tup and down at tdown,
* a differential step of diff at ton1 to toff1 and at ton2 to toff2, and EN
* rising at ten from en0.
.param cmstep=0.05 tup=1u tdown=1 diff=0 en0={vdd} ctstart={vicm}
.param ten=1n ton1=3.5u toff1=7u ton2=14u toff2=17.5u

* CT starts discharged in the event run. In the step run it starts at its
* own operating point.
.ic v(xg.ct)={ctstart}

* ------------------------------------------------------------------ supplies and references
vdd    vdd    0      {vdd}
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10
vthhs  vthhs  0      {vcm+0.3}
rthh   vthhs  vthh   1k
vthls  vthls  0      {vcm-0.3}
rthl   vthls  vthl   1k

vlhi   lhi    0      {vdd}
vens   ens    0      dc {vdd} pwl(0 {en0} {ten} {en0} {ten+0.2n} {vdd})
ren    ens    en     1k
rselin lhi    selin  1k
rselvc 0      selvcm 1k
rselmi 0      selmir 1k
rselbu 0      selbus 1k

.include bench/common/analog_loads.sp

* ------------------------------------------------------------------ 200 Ohm differential source
vcmin  cmin   0      dc {vicm} pwl(0 {vicm} {tup} {vicm} {tup+1n} {vicm+cmstep}
+                    {tdown} {vicm+cmstep} {tdown+1n} {vicm})
vdp    sp     cmin   pwl(0 0 {ton1} 0 {ton1+1n} {diff/2} {toff1} {diff/2} {toff1+1n} 0
+                    {ton2} 0 {ton2+1n} {diff/2} {toff2} {diff/2} {toff2+1n} 0)
vdn    sn     cmin   pwl(0 0 {ton1} 0 {ton1+1n} {-diff/2} {toff1} {-diff/2} {toff1+1n} 0
+                    {ton2} 0 {ton2+1n} {-diff/2} {toff2} {-diff/2} {toff2+1n} 0)
rsp    sp     inp    100
rsn    sn     inn    100

* ------------------------------------------------------------------ analog top with probes
xbias  en ready ib1 ib2 ibc vdd 0 bias
xmux   inp inn vcm y1 y2 x1 x2 outp outn atbp atbn selin selvcm selmir selbus vdd 0 test_mux
xc1    y1 xs1 x1 outp ib1 vcm en vdd 0 conveyor
xc2    y2 xs2 x2 outn ib2 vcm en vdd 0 conveyor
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
set num_threads=1

* A failed meas keeps the value that its name held before, so every measured
* name is preset to a value that fails its figure.

* ------------------------------------------------------------------ loop gain
* Input CM points: both ends, the middle and the tail hand-over at VCM
let points = vector(4)
let points[0] = 0.35
let points[1] = handover
let points[2] = 0.85
let points[3] = 1.35
let currents = vector(8)
let margins_dm = vector(4)
let margins_cm = vector(4)
let loop_2mhz = vector(4)
let loop_4mhz = vector(4)
let loop_6mhz = vector(4)
let scaled = 1e3
set worst_mode = none
let worst_level = 0
let worst_scale = 0

let k = 0
while k < 4
  let level = points[k]
  alterparam vicm = $&level
  reset
  save x1 xs1 vprobe1#branch
  op
  let currents[2 * k] = abs(@m.xc1.xmxp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  let currents[2 * k + 1] = abs(@m.xc2.xmxp.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  let j1 = currents[2 * k]
  let j2 = currents[2 * k + 1]
  echo "cm $&level j1_ua $&j1 j2_ua $&j2"
  destroy

* the second conveyor is driven in antiphase (differential) or in phase (common)
  foreach phase 180 0
    if $phase = 180
      set mode = dm
    else
      set mode = cm
    end
    alter @vprobe1[acmag] = 1
    alter @vprobe2[acmag] = 1
    alter @vprobe2[acphase] = $phase
    alter @iprobe1[acmag] = 0
    alter @iprobe2[acmag] = 0
    ac dec 30 10k 3g
    let tv = -v(x1) / v(xs1)
    set voltage_plot = $curplot
    alter @vprobe1[acmag] = 0
    alter @vprobe2[acmag] = 0
    alter @iprobe1[acmag] = 1
    alter @iprobe2[acmag] = 1
    alter @iprobe2[acphase] = $phase
    ac dec 30 10k 3g
    let into_xs = -i(vprobe1)
    let ti = (1 - into_xs) / into_xs
    let tvv = {$voltage_plot}.tv
    let loop = (tvv * ti - 1) / (tvv + ti + 2)
    let loop_db = db(loop)
    let loop_mag = mag(loop)
    let loop_deg = 180 / pi * cph(loop)
* The phase is unwrapped from 10 kHz, where it sits near 0 deg. A first
* point past +90 deg has wrapped by one turn.
    if loop_deg[0] > 90
      let loop_deg = loop_deg - 360
    end

    let fu = 0
    let lag = -180
    meas ac fu when loop_db=0 fall=1
    meas ac lag find loop_deg when loop_db=0 fall=1
    let margin = 180 + lag
    let mhz = fu / 1e6
    if $phase = 180
      let margins_dm[k] = margin
      let t2 = 0
      let t4 = 0
      let t6 = 0
      meas ac t2 find loop_mag at=2e6
      meas ac t4 find loop_mag at=4e6
      meas ac t6 find loop_mag at=6e6
      let loop_2mhz[k] = t2
      let loop_4mhz[k] = t4
      let loop_6mhz[k] = t6
      echo "cm $&level dm pm $&margin fu_mhz $&mhz t2 $&t2 t4 $&t4 t6 $&t6"
    else
      let margins_cm[k] = margin
      echo "cm $&level cm pm $&margin fu_mhz $&mhz"
    end

* least phase wherever the scaled loop gain exceeds one
    foreach scale 3 10
      let above = loop_db gt db($scale)
      let masked = above * loop_deg + (1 - above) * 1e3
      let least = minimum(masked)
      echo "cm $&level $mode T/$scale least phase $&least"
      if least < scaled
        let scaled = least
        set worst_mode = $mode
        let worst_level = level
        let worst_scale = $scale
      end
    end

    destroy all
    alter @iprobe1[acmag] = 0
    alter @iprobe2[acmag] = 0
  end
  let k = k + 1
end

let j_min_ua = minimum(currents)
let t2_min = minimum(loop_2mhz)
let t4_min = minimum(loop_4mhz)
let t6_min = minimum(loop_6mhz)
let pm_dm_deg = minimum(margins_dm)
let pm_cm_deg = minimum(margins_cm)
let pm_deg = pm_dm_deg
if pm_cm_deg < pm_deg
  let pm_deg = pm_cm_deg
end
echo "j_min_ua = $&j_min_ua"
echo "t2_min = $&t2_min"
echo "t4_min = $&t4_min"
echo "t6_min = $&t6_min"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_deg = $&pm_deg"
echo "scaled_phase_deg = $&scaled"
echo "scaled phase worst case: $worst_mode loop at input CM $&worst_level V, T/$&worst_scale"

* ------------------------------------------------------------------ 50 mV common-mode step
alterparam vicm = 0.85
reset
save x1 x2
tran 0.2n 2u 0 0.2n
let xcm = (v(x1) + v(x2)) / 2
let before = 0
let after = 0
let peak = 1e3
meas tran before avg xcm from=0.8u to=1u
meas tran after avg xcm from=1.8u to=2u
meas tran peak max xcm from=1u to=1.5u
let overshoot = 100 * (peak - after) / (after - before)
echo "cm_step_overshoot_pct = $&overshoot"
destroy

* ------------------------------------------------------------------ large-signal events
* Events (us), input CM 0.35 V unless stepped:
*   0     EN rises with CT discharged
*   3.5   differential step of 0.8 V on, which rails both outputs
*   7     differential step off
*  10.5   input CM 0.35 to 1.35 V
*  14     differential step on at 1.35 V
*  17.5   differential step off
*  21     input CM 1.35 to 0.35 V
alterparam vicm = 0.35
alterparam cmstep = 1
alterparam tup = 10.5u
alterparam tdown = 21u
alterparam diff = 0.8
alterparam en0 = 0
alterparam ctstart = 0
reset
save x1 x2 xg.ct
tran 2n 24u 0 2n
let ct_start = -1
meas tran ct_start find v(xg.ct) at=1.1n
echo "event enable: CT at $&ct_start V as EN rises"

* An event leaves an oscillation when V(X1) or V(X2) still rings by more
* than 2 mV peak-to-peak in the window 2 to 3 us after it. The window is cut
* into four 250 ns slices, and a straight line fitted to each slice is
* taken off first, so that slow settling does not count.
let starts = vector(7)
let starts[0] = 1n
let starts[1] = 3.5u
let starts[2] = 7u
let starts[3] = 10.5u
let starts[4] = 14u
let starts[5] = 17.5u
let starts[6] = 21u
let limit = 2e-3
let oscillations = 0
let k = 0
foreach event enable overdrive_on_0.35 overdrive_off_0.35 cm_step_up overdrive_on_1.35 overdrive_off_1.35 cm_step_down
  let ringing = 0
  foreach node x1 x2
    let slice = 0
    while slice < 4
      let begin = starts[k] + 2u + slice * 250n
      let finish = begin + 250n
      let inside = (time ge begin) * (time le finish)
      let share = mean(inside)
* a window outside the record counts as an oscillation
      let swing = 1
      if share > 0
        let middle = mean(inside * time) / share
        let centre = mean(inside * v($node)) / share
        let offset = time - middle
        let slope = mean(inside * offset * (v($node) - centre)) / mean(inside * offset * offset)
        let rest = v($node) - centre - slope * offset
        let swing = maximum(inside * rest - 10 * (1 - inside)) - minimum(inside * rest + 10 * (1 - inside))
      end
      if swing > ringing
        let ringing = swing
      end
      let slice = slice + 1
    end
  end
  let at_us = starts[k] * 1e6
  let ringing_mv = ringing * 1e3
  if ringing > limit
    let oscillations = oscillations + 1
    echo "event $event at $&at_us us: $&ringing_mv mV peak-to-peak, oscillates"
  else
    echo "event $event at $&at_us us: $&ringing_mv mV peak-to-peak, settled"
  end
  let k = k + 1
end
echo "oscillations = $&oscillations"
.endc

.end
