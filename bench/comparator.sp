* kahconveyamp comparator: window comparator load and offset
* ----------------------------------------------------------------------------
* comparator.sp  window comparator alone, port loads and trip points
* ----------------------------------------------------------------------------

.param vdiff=0 high_threshold=0.3 low_threshold=-0.3 enable=1
.param span=0.02 ramp=8u settle=0.5u ibias=10u
.csparam ibias_value={ibias}
.csparam step_time={4*settle+4*ramp}
.csparam stop_time={4*settle+4*ramp+4u}
.csparam span_value={span}
.csparam high_nominal={high_threshold}
.csparam low_nominal={low_threshold}
.csparam supply={vdd}
.csparam vcm_value={vcm}

* ------------------------------------------------------------------ supplies and references
vdd    vdd    0      {vdd}
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10
vthhs  vthhs  0      {vcm+high_threshold}
rthh   vthhs  vthh   1k
vthls  vthls  0      {vcm+low_threshold}
rthl   vthls  vthl   1k
vens   ens    0      {vdd*enable}
ren    ens    en     50

* IBC from a kit mirror, switched off with EN as the bias block is
vddref vddref 0      {vdd}
iref   ref    0      {ibias*enable}
xref   ref    ref    vddref vddref sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xibc   ibc    ref    vddref vddref sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ------------------------------------------------------------------ amplifier outputs
* Each output is the amplifier's RL to VCM with the next-stage load. OUTN
* mirrors OUTP about VCM, so that one source sweeps the difference, and
* each side has its own AC source for the port admittance.
vops   ops_dc 0      dc {vcm+vdiff/2}
+ pwl(0 {vcm+(low_threshold-span)/2}
+ {settle} {vcm+(low_threshold-span)/2}
+ {settle+ramp} {vcm+(low_threshold+span)/2}
+ {settle+ramp+0.1u} {vcm+(high_threshold-span)/2}
+ {2*settle+ramp} {vcm+(high_threshold-span)/2}
+ {2*settle+2*ramp} {vcm+(high_threshold+span)/2}
+ {2*settle+3*ramp} {vcm+(high_threshold-span)/2}
+ {2*settle+3*ramp+0.1u} {vcm+(low_threshold+span)/2}
+ {3*settle+3*ramp} {vcm+(low_threshold+span)/2}
+ {3*settle+4*ramp} {vcm+(low_threshold-span)/2}
+ {4*settle+4*ramp} {vcm+(low_threshold-span)/2}
+ {4*settle+4*ramp+10n} {vcm+(high_threshold+span)/2}
+ {4*settle+4*ramp+2u} {vcm+(high_threshold+span)/2}
+ {4*settle+4*ramp+2u+10n} {vcm+(low_threshold-span)/2})
eons   ons_dc 0      poly(2) vcms 0 ops_dc 0 0 2 -1
vacp   ops    ops_dc dc 0 ac 0
vacn   ons    ons_dc dc 0 ac 0
rlp    ops    outp_load 1.2k
rln    ons    outn_load 1.2k
clp    outp_load 0   2p
cln    outn_load 0   2p

* zero-volt sources that read the current into each comparator input
vinp   outp_load outp 0
vinn   outn_load outn 0

xdut   outp outn vthh vthl vcm ibc en high low vdd 0 window_comparator

* test logic inputs
chigh  high   0      5f
clow   low    0      5f

.control
let high_ideal = high_nominal
let low_ideal = low_nominal
let level = supply / 2

* ------------------------------------------------------------------ port loads
* Each state is the output difference, both thresholds against VCM, the
* enable, and the HIGH and LOW that it must give.
compose state0 values  0      0.3  (-0.3)  1  0  0
compose state1 values  0.45   0.3  (-0.3)  1  1  0
compose state2 values (-0.45) 0.3  (-0.3)  1  0  1
compose state3 values  0      0.4    0.1   1  0  1
compose state4 values  0.25   0.4    0.1   1  0  0
compose state5 values  0.5    0.4    0.1   1  1  0
compose state6 values (-0.5) (-0.1) (-0.4) 1  0  1
compose state7 values (-0.25) (-0.1) (-0.4) 1 0  0
compose state8 values  0     (-0.1) (-0.4) 1  1  0
compose state9 values  0      0.3  (-0.3)  0  0  0
let count = 10
let load_p = vector(count)
let load_n = vector(count)
let errors = vector(count)
let drawn = vector(2)
let omega = 2 * pi * 2e6

let k = 0
while k < count
  let state = state$&k
  let value = vcm_value + state[0] / 2
  alter vops dc = $&value
  let value = vcm_value + state[1]
  alter vthhs dc = $&value
  let value = vcm_value + state[2]
  alter vthls dc = $&value
  let value = supply * state[3]
  alter vens dc = $&value
  let value = ibias_value * state[3]
  alter iref dc = $&value

  op
  if k = 0
    let drawn[0] = (-i(vdd) + ibias_value) * 1e6
  end
  let errors[k] = ((v(high) gt level) ne state[4]) + ((v(low) gt level) ne state[5])
  alter vacp acmag = 1
  alter vacn acmag = 0
  ac lin 1 2e6 2e6
  let load_p[k] = imag(i(vinp) / v(outp)) / omega * 1e15
  alter vacp acmag = 0
  alter vacn acmag = 1
  ac lin 1 2e6 2e6
  let load_n[k] = imag(i(vinn) / v(outn)) / omega * 1e15
  destroy all
  let k = k + 1
end
print load_p load_n errors

let difference = load_p - load_n
let widest = maximum(difference)
if abs(minimum(difference)) > abs(widest)
  let widest = minimum(difference)
end
let worst_p = maximum(load_p)
let worst_n = maximum(load_n)
let state_errors = mean(errors) * count
echo "load_outp_ff = $&worst_p"
echo "load_outn_ff = $&worst_n"
echo "load_difference_ff = $&widest"
echo "state_errors = $&state_errors"
let current = drawn[0]
echo "supply_ua = $&current"

* ------------------------------------------------------------------ trip points
* The ramp runs at 5 mV/us through each threshold, up and then down, and
* ends with two steps of 20 mV overdrive from the far side of the window.
* The hysteresis printed includes the response lag at this rate.
let value = vcm_value + (low_ideal - span_value) / 2
alter vops dc = $&value
let value = vcm_value + high_ideal
alter vthhs dc = $&value
let value = vcm_value + low_ideal
alter vthls dc = $&value
alter vens dc = $&supply
alter iref dc = $&ibias_value
alter vacp acmag = 0
alter vacn acmag = 0
save v(outp) v(outn) v(high) v(low)
tran 10n $&stop_time 0 50n
let pins = v(outp) - v(outn)
meas tran low_release when v(low) = level fall=1
meas tran high_set    when v(high) = level rise=1
meas tran high_clear  when v(high) = level fall=1
meas tran low_set     when v(low) = level rise=1
meas tran low_up      find pins at=low_release
meas tran high_up     find pins at=high_set
meas tran high_down   find pins at=high_clear
meas tran low_down    find pins at=low_set
meas tran high_on     when v(high) = level rise=2
meas tran low_off     when v(low) = level fall=2
meas tran high_off    when v(high) = level fall=2
meas tran low_on      when v(low) = level rise=2
let high_offset = ((high_up + high_down) / 2 - high_ideal) * 1000
let high_hysteresis = (high_up - high_down) * 1000
let low_offset = ((low_up + low_down) / 2 - low_ideal) * 1000
let low_hysteresis = (low_up - low_down) * 1000
let delays = vector(4)
let delays[0] = high_on - step_time
let delays[1] = low_off - step_time
let delays[2] = high_off - step_time - 2u
let delays[3] = low_on - step_time - 2u
let decision = maximum(delays) * 1e9
echo "high_offset_mv = $&high_offset"
echo "high_hysteresis_mv = $&high_hysteresis"
echo "low_offset_mv = $&low_offset"
echo "low_hysteresis_mv = $&low_hysteresis"
echo "decision_ns = $&decision"
.endc

.end
