* ----------------------------------------------------------------------------
* analog_normal.sp  analog top in normal mode, supplies and loads
* ----------------------------------------------------------------------------
* The bench drives inp and inn.

.include bench/common/analog_supplies.sp
.include bench/common/analog_loads.sp

xdut   inp inn outp outn atbp atbn vcm vthh vthl en selin selvcm selmir selbus
+      ready high low vdd 0 kahconveyamp_analog
