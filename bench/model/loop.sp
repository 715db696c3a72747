* kahconveyamp model: differential loop gain by double injection
* ----------------------------------------------------------------------------
* loop.sp  loop gain of the conveyors at the input CM of the model
* ----------------------------------------------------------------------------
* The analog top is wired from its blocks as in bench/stability.sp, with a
* probe pair between each X and its XS. X and XS are one net in the drawn
* core, so the schematic conveyors carry the drawn core's extracted wiring.
* model/parameters.py writes the sign-off header and netlist paths in place
* of the two names below.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/conveyor.spice
.include spice/gain_network.spice
.include build/extracted/core_wiring.sp
.include bench/common/analog_supplies.sp
.include bench/common/analog_loads.sp

.param vicm=0.85

* ------------------------------------------------------------------ 200 Ohm differential source
vsp    sp     0      {vicm}
vsn    sn     0      {vicm}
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

* ------------------------------------------------------------------ voltage injection
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
alter @vprobe2[acphase] = 180
ac dec 30 10k 3g
let tv = -v(x1) / v(xs1)
set voltage_plot = $curplot

* ------------------------------------------------------------------ current injection
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
alter @iprobe2[acphase] = 180
ac dec 30 10k 3g
let into_xs = -i(vprobe1)
let ti = (1 - into_xs) / into_xs

* ------------------------------------------------------------------ combined loop gain
let tvv = {$voltage_plot}.tv
let loop = (tvv * ti - 1) / (tvv + ti + 2)
wrdata loop.txt loop
.endc

.end
