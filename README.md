# kahconveyamp

kahconveyamp is a current-conveyor instrumentation amplifier IP on SKY130 for
the baseband of a low-IF receiver. Two class-AB rail-to-rail CCII+ cells copy
the mixer's differential output onto their X nodes, a split gain resistor RG
turns the difference into a current, and each Z output drives its own load
resistor RL returned to VCM. The gain is 2·RL/RG = 4 (12.04 dB), set by one
resistor ratio at whatever input common mode the mixer leaves. A test mode
and a self-test give a production tester access to the amplifier.

## 1. Block diagram

The signal path and the test blocks are shown below. Every analog block is
transistors from the kit, and the test logic is SystemVerilog.

```
 INP --[ input switch ]-- Y1 +-------------+ Z1 ----+------------- OUTP --> 2 pF
                             | conveyor 1  |        RL1 1.2k
                             +------X1-----+        |
                                    |               VCM
                              RG/2 300              |
                                    +--- CT --||-- VSS   (CCM, 20 pF MIM)
                              RG/2 300              |
                                    |               RL2 1.2k
                             +------X2-----+        |
 INN --[ input switch ]-- Y2 | conveyor 2  | Z2 ----+------------- OUTN --> 2 pF
                             +-------------+
 VCM --[ shunt switches ]-- Y1, Y2           (offset and mirror modes)
 ATBP/ATBN <--[ switches ]--> X1/X2 (mirror mode) or OUTP/OUTN (bus mode)
 OUTP, OUTN, VTHH, VTHL, VCM --> window comparator --> HIGH, LOW
 CLK, EN, TEST[1:0], START, HIGH, LOW, READY --> test_control --> selects, PASS
 EN --> bias (beta multiplier, start-up, READY) --> reference currents
```

The files are listed in the table below.

| Folder | Contents |
|---|---|
| spice/ | One block a file: conveyor, gain_network, amplifier_core, bias, test_mux, window_comparator, kahconveyamp_analog and the top level kahconveyamp |
| rtl/ | test_control.sv and its d_cosim wrapper |
| bench/ | ngspice benches, one a row group, their shared fixtures in bench/common/, and the sweep decks behind `make tables` |
| model/ | Spectrum measurement (THD) and the device table sweep |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, cases/, fixtures/ and faults/ |
| doc/ | Design review, design notes, recorded attempts at missed rows |

## 2. Results

The table below is the specification table of `signoff run signoff/kahconveyamp.toml`
(signoff 1.6c) on the first landing, over the corners tt, ss_cold, ss_hot and
ff_cold. Every figure comes from the schematic netlists of the blocks, with
junction areas and estimated wire loads. Nothing is drawn yet, and the rows
that are missed or not built stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| gain | at least 11.75, at most 12.25 | 12.194 | dB | ss_hot | met |
| bandwidth | at least 25 | 25.143 | MHz | ss_hot | met |
| thd | at most -60 | -42.127 | dBc | ss_cold vicm=1.05 | missed |
| cm_flatness | at most 0.3 | 0.32296 | dB | ss_cold | missed |
| noise | at most 12 | 11.883 | nV/rtHz | tt | met |
| offset | at least -9, at most 9 | 7.6961 | mV | tt, 3sigma of 30 samples | met |
| supply_current | at most 3 | 1.5812 | mA | tt | met |
| thd_typical | at most -70 | -49.358 | dBc | tt vicm=1.25 | missed (stretch) |
| cmrr | at least 55 | 36.145 | dB | tt sample 2 | missed (stretch) |
| function_tt | at least 11.75, at most 12.25 | 12.115 | dB | tt | met |
| function | at least 11.75, at most 12.25 | 12.137 | dB | ss_hot | met |
| selftest | at most 0 |  |  |  | not built |
| stability | at least 45 | 45.293 | deg | ff_cold | met |
| startup | at most 10 | 2.4057 | us | ss_cold | met |
| model_thd | at most 3 |  | dB |  | not built |
| logic_bench | at most 0 |  |  |  | not built |
| logic_reset | at most 0 |  |  |  | not built |
| setup_slack | at least 0 |  | ns |  | not built |
| hold_slack | at least 0 |  | ns |  | not built |
| route_violations | at most 0 |  |  |  | not built |
| power_on_mode | at most 0 | 0 |  | tt | met |

power_on_mode is a row of the project's own. The amplifier is not signed off.

## 3. Use

The main job runs the function bench at the typical corner, which prints the
gain of a 1 MHz tone through the whole circuit:

    make function

The tests, as CI runs them, are:

    make test

It runs the pytest tests and then `signoff run signoff/kahconveyamp.toml`
whole. Both commands work on a fresh clone. Each creates build/venv from
requirements.txt when it is missing, builds the logic for d_cosim, and puts build/venv first on PATH, so that the bench posts use the
same Python. `make tables` sweeps the device tables into build/tables.
`.ci/run` checks the tools, builds the logic and the tables, and calls
`make test`.

One bench at one corner is run with `signoff sim`, for example the THD bench
at 200 kHz:

    signoff sim signoff/kahconveyamp.toml thd --corner tt --at vicm=0.85 --at ftone=2e5

## 4. Tools

The project needs ngspice (with d_cosim and Icarus support), Icarus Verilog,
GNU make, Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`,
the project's sign-off command. The kit is sky130A under `$PDK_ROOT`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, and the
amplifier is not signed off while any does.
