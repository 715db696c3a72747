* kahconveyamp test_mux: switch on-resistance and open input switch leakage
* ----------------------------------------------------------------------------
* test_mux.sp  switch on-resistance and open-switch leakage
* ----------------------------------------------------------------------------
* One test_mux instance for each switch under test, with its own select
* high. Its two channels are held 1 mV above and 1 mV below the swept level,
* so the difference of their currents gives Ron at the level with the
* junction leakage cancelled.

.include spice/test_mux.spice

.param sweep_low=0.29 sweep_high=1.41 sweep_step=0.01 probe=1m
.csparam low={sweep_low}
.csparam high={sweep_high}
.csparam step={sweep_step}
.csparam probe={probe}
.csparam vcm_level={vcm}

* ------------------------------------------------------------------ supplies and levels
vdd    vdd    0      {vdd}
vcms   vcms   0      {vcm}
rcm    vcms   vcm    10

* selects as static logic levels behind a cell's output resistance
vlhi   lhi    0      {vdd}
rselin  lhi   select_in     1k
rselvc  lhi   select_vcm    1k
rselmi  lhi   select_mirror 1k
rseloff 0     select_off    1k

* ------------------------------------------------------------------ swept level
vsig   sig    0      {vcm}
vupper upper  sig    {probe}
vlower sig    lower  {probe}

* ------------------------------------------------------------------ input switches
* INP and INN at the level, Y1 above it and Y2 below it
vin_p  upper  in_y1  0
vin_n  lower  in_y2  0
xinput sig sig vcm in_y1 in_y2 in_x1 in_x2 in_op in_on in_ap in_an
+      select_in select_off select_off select_off vdd 0 test_mux
rin_x1 in_x1  vcm    1meg
rin_x2 in_x2  vcm    1meg
rin_op in_op  vcm    1meg
rin_on in_on  vcm    1meg
rin_ap in_ap  vcm    1meg
rin_an in_an  vcm    1meg

* ------------------------------------------------------------------ vcm shunt switches
* VCM at the level, Y1 above it and Y2 below it
vvc_p  upper  vc_y1  0
vvc_n  lower  vc_y2  0
xshunt vcm vcm sig vc_y1 vc_y2 vc_x1 vc_x2 vc_op vc_on vc_ap vc_an
+      select_off select_vcm select_off select_off vdd 0 test_mux
rvc_x1 vc_x1  vcm    1meg
rvc_x2 vc_x2  vcm    1meg
rvc_op vc_op  vcm    1meg
rvc_on vc_on  vcm    1meg
rvc_ap vc_ap  vcm    1meg
rvc_an vc_an  vcm    1meg

* ------------------------------------------------------------------ mirror switches
* ATBP and ATBN at the level, X1 above it and X2 below it
vmi_p  upper  mi_x1  0
vmi_n  lower  mi_x2  0
xmirror vcm vcm vcm mi_y1 mi_y2 mi_x1 mi_x2 mi_op mi_on sig sig
+       select_off select_off select_mirror select_off vdd 0 test_mux
rmi_y1 mi_y1  vcm    1meg
rmi_y2 mi_y2  vcm    1meg
rmi_op mi_op  vcm    1meg
rmi_on mi_on  vcm    1meg

* ------------------------------------------------------------------ open input switches
* INP at the level and INN at VCM, both Y held at VCM, every select low
vop_p  vcm    op_y1  0
vop_n  vcm    op_y2  0
xopen  sig vcm vcm op_y1 op_y2 op_x1 op_x2 op_op op_on op_ap op_an
+      select_off select_off select_off select_off vdd 0 test_mux
rop_x1 op_x1  vcm    1meg
rop_x2 op_x2  vcm    1meg
rop_op op_op  vcm    1meg
rop_on op_on  vcm    1meg
rop_ap op_ap  vcm    1meg
rop_an op_an  vcm    1meg

.control
set num_threads=1
dc vsig $&low $&high $&step

* ------------------------------------------------------------------ on-resistance
let span = 2 * probe
let ron_input = span / (i(vin_p) - i(vin_n))
let ron_vcm = span / (i(vvc_p) - i(vvc_n))
let ron_mirror = span / (i(vmi_p) - i(vmi_n))
let worst_input = maximum(ron_input)
let worst_vcm = maximum(ron_vcm)
let worst_mirror = maximum(ron_mirror)
let level = v(sig)
let k = 0
while k < length(level)
  if ron_input[k] = worst_input
    let worst_input_at = level[k]
  end
  if ron_mirror[k] = worst_mirror
    let worst_mirror_at = level[k]
  end
  let k = k + 1
end
meas dc ron_vcm_at_vcm_ohm find ron_vcm at=$&vcm_level

* ------------------------------------------------------------------ leakage
* Y2 sees the same junctions at the same voltage with no channel current,
* so the difference is the current through the open switch.
let leak = abs(i(vop_p) - i(vop_n)) * 1e9
let worst_leak = maximum(leak)

echo "input switch worst at $&worst_input_at V"
echo "mirror switch worst at $&worst_mirror_at V"
echo "ron_input_ohm = $&worst_input"
echo "ron_vcm_ohm = $&worst_vcm"
echo "ron_mirror_ohm = $&worst_mirror"
echo "leak_input_na = $&worst_leak"
.endc

.end
