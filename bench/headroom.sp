* kahconveyamp headroom: output devices at the peaks of a 2 MHz tone
* ----------------------------------------------------------------------------
* headroom.sp  least Vds - Vdsat of the X and Z devices
* ----------------------------------------------------------------------------
* The device probes need the schematic names, so the core is wired here
* from its blocks, as in amplifier_core, with the drawn core's extracted
* wiring on them. The tone and loads are those of the thd bench.

.include spice/conveyor.spice
.include spice/gain_network.spice
.include build/extracted/core_wiring.sp
.include bench/common/analog_supplies.sp
.include bench/common/analog_loads.sp

.param vicm=0.85 vdiff=0.25 ftone=2e6
.csparam ftone={ftone}

* 200 Ohm differential source
vsp    sp     0      sin({vicm} {vdiff/4} {ftone} 0 0 0)
vsn    sn     0      sin({vicm} {vdiff/4} {ftone} 0 0 180)
rsp    sp     inp    100
rsn    sn     inn    100

* ------------------------------------------------------------------ analog top
xbias  en ready ib1 ib2 ibc vdd 0 bias
xmux   inp inn vcm y1 y2 x1 x2 outp outn atbp atbn selin selvcm selmir selbus vdd 0 test_mux
xc1    y1 x1 x1 outp ib1 vcm en vdd 0 conveyor
xc2    y2 x2 x2 outn ib2 vcm en vdd 0 conveyor
xg     x1 x2 outp outn vcm 0 gain_network
xcomp  outp outn vthh vthl vcm ibc en high low vdd 0 window_comparator

.control
set num_threads=1

* ------------------------------------------------------------------ record
let settle = 4 / ftone
let stop = settle + 4 / ftone
let step = 1 / (9 * 24 * ftone)
foreach side 1 2
  foreach device xmxp xmzp xmzpc
    save @m.xc{$side}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    save @m.xc{$side}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  foreach device xmxn xmzn xmznc
    save @m.xc{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
    save @m.xc{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
end
tran $&step $&stop $&settle $&step

* ------------------------------------------------------------------ least |Vds| - |Vdsat|, worst conveyor
foreach device xmxp xmzp xmzpc
  let least = 10
  foreach side 1 2
    let drain = @m.xc{$side}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let edge = @m.xc{$side}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin = minimum(abs(drain) - abs(edge))
    if margin < least
      let least = margin
    end
  end
  echo "headroom_{$device}_v = $&least"
end
foreach device xmxn xmzn xmznc
  let least = 10
  foreach side 1 2
    let drain = @m.xc{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let edge = @m.xc{$side}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin = minimum(abs(drain) - abs(edge))
    if margin < least
      let least = margin
    end
  end
  echo "headroom_{$device}_v = $&least"
end
.endc

.end
