* kahconveyamp ac: gain, bandwidth and flatness over input CM
* ----------------------------------------------------------------------------
* ac.sp  small-signal gain at 11 input common-mode points
* ----------------------------------------------------------------------------

.include spice/kahconveyamp_analog.spice
.include bench/common/analog_normal.sp

.param vicm=0.85

* 200 Ohm differential source
vsp   sp    0    dc {vicm} ac 0.5
vsn   sn    0    dc {vicm} ac 0.5 180
rsp   sp    inp  100
rsn   sn    inn  100

.control
let points = vector(11) * 0.1 + 0.35
let gains = vector(11)
let widths = vector(11)
let outcm = vector(11)
let k = 0
while k < 11
  let level = points[k]
  alterparam vicm = $&level
  reset
  op
  let outcm[k] = (v(outp) + v(outn)) / 2
  ac dec 40 100k 1g
  let g = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  meas ac g1 find g at=1meg
  let edge = g1 - 3
  meas ac f3 when g=edge fall=1
  let gains[k] = g1
  let widths[k] = f3 / 1e6
  echo "cm $&level gain $&g1 f3 $&f3"
* gain curve at the middle input CM, for the datasheet
  if k = 5
    wrdata ac_gain.txt g
  end
  destroy
  let k = k + 1
end
let gain = gains[5]
let flat = maximum(abs(gains - gain))
let bw = minimum(widths)
let lo = outcm[0]
let hi = outcm[10]
echo "gain_db = $&gain"
echo "bw_mhz = $&bw"
echo "cm_flatness_db = $&flat"
echo "outcm_low_v = $&lo"
echo "outcm_high_v = $&hi"
.endc

.end
