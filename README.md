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
                                    +--- CT --||-- VSS   (CCM, 80 pF MIM)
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
| rtl/ | test_control.sv (mode decode, synchronisers, self-test sequencer) and its d_cosim wrapper |
| bench/ | ngspice benches, one a row group, their shared fixtures in bench/common/, the model's block decks in bench/model/, the Icarus bench and reset test of test_control in bench/logic/, and the sweep decks behind `make tables` |
| layout/ | core.py, the gdstk script that draws amplifier_core; the finger joining and wiring-load scripts for the extracted core; the resistance extraction; the picture renderer |
| model/ | The amplifier model, its parameter extraction and bench, the spectrum measurement (THD, IM3) and the device table sweep |
| flow/ | OpenROAD-flow-scripts configuration, SDC and the script that times and checks test_control |
| signoff/ | Sign-off configurations of the amplifier and of the drawn core, the copied limits and the pending list |
| tests/ | pytest tests, cases/, fixtures/ and faults/ |
| doc/ | Datasheet and its plots (made by `make datasheet`), design review, design notes, recorded attempts at missed rows, range crossings, and layout.png (made by `make picture`) |

## 2. Results

The table below is the specification table of `signoff run
signoff/kahconveyamp.toml` (signoff 1.6c) in the `.ci/run` of revision
7b5a765 on a clean clone with an empty HOME, over the corners tt, ss_cold,
ss_hot and ff_cold. amplifier_core (both conveyors and the gain network) is
simulated extracted from its drawn layout, with capacitance only and its
fingers joined; bias, test_mux and window_comparator are still schematic
netlists with junction areas and estimated wire loads, so signoff prints
every row as met or missed on the schematic. The stability, class_ab_current
and loop_oscillations rows open the conveyor loop, which the drawn core
closes, so they run the schematic transistors of the core with its extracted
capacitors. model_thd compares the Python model with a transistor transient
of the same bench run. The logic rows run the RTL in Icarus and the routed
test_control from OpenROAD-flow-scripts, once each. Rows that are missed
stand in signoff/pending with their recorded attempts, and the datasheet
gives the figures with their curves.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| gain | at least 11.75, at most 12.25 | 12.198 | dB | ss_hot | met |
| bandwidth | at least 25 | 40.55 | MHz | ss_hot | met |
| thd | at most -60 | -60.557 | dBc | ss_cold vicm=0.35 | met |
| cm_flatness | at most 0.3 | 0.27119 | dB | ss_cold; 0.3633 at ff, 1.7 V, 85 C (row cm_flatness_ff_hot_low_vdd) | met at the sign-off corners, missed at ff, 1.7 V, 85 C |
| noise | at most 12 | 11.957 | nV/rtHz | tt | met |
| offset | at least -9, at most 9 | -8.2752 | mV | tt, 3sigma of 30 samples | met |
| supply_current | at most 3 | 2.3803 | mA | tt | met |
| thd_typical | at most -70 | -64.266 | dBc | tt vicm=0.35 | missed (stretch) |
| cmrr | at least 55 | 34.454 | dB | tt sample 12 | missed (stretch) |
| function_tt | at least 11.75, at most 12.25 | 12.148 | dB | tt | met |
| function | at least 11.75, at most 12.25 | 12.188 | dB | ss_hot | met |
| selftest | at most 0 | 0 |  | every corner | met |
| stability | at least 45 | 46.332 | deg | tt | met |
| startup | at most 10 | 1.3153 | us | ss_hot | met |
| model_thd | at most 3 | 3.7142 | dB | ff_cold | missed (model) |
| logic_bench | at most 0 | 0 |  | tt (RTL, once) | met |
| logic_reset | at most 0 | 0 |  | tt (RTL, once) | met |
| setup_slack | at least 0 | 9.5038 | ns | slow and fast, once | met |
| hold_slack | at least 0 | 0.1441 | ns | slow and fast, once | met |
| route_violations | at most 0 | 0 |  | once | met |
| power_on_mode | at most 0 | 0 |  | tt | met |
| class_ab_current | at least 150 | 156.24 | uA | ss_cold | met |
| loop_oscillations | at most 0 | 0 |  | tt | met |
| input_switch_ron | at most 70 | 61.241 | Ohm | ss_cold | met |
| thd_ff_hot_low_vdd | at most -60 | -44.869 | dBc | ff_cold temp=85 vdd=1.7 vicm=1.35, with VCM at 0.95 V | missed |
| thd_ff_hot | at most -60 | -56.632 | dBc | ff_cold temp=85 vdd=1.9 vicm=0.35 | missed |
| cm_flatness_ff_hot_low_vdd | at most 0.3 | 0.3633 | dB | ff_cold temp=85 vcm=0.85 vdd=1.7 | missed |
| supply_current_cm | at most 3 | 2.9616 | mA | tt vicm=1.35 | met |
| noise_cm | at most 12 | 13.515 | nV/rtHz | tt vicm=0.35 | missed |
| offset_cm | at least -9, at most 9 | -11.007 | mV | tt vicm=0.35, 3sigma of 30 samples | missed |
| supply_current_off | at most 10 | 2.4540 | uA | ff_cold | met |
| comparator_load_outp | at most 100 | 65.443 | fF | ss_hot | met |
| comparator_load_outn | at most 100 | 65.443 | fF | ss_hot | met |
| comparator_load_match | at least -10, at most 10 | -5.8675 | fF | ss_hot | met |
| comparator_states | at most 0 | 0 |  | tt | met |
| comparator_high_offset | at least -10, at most 10 | 9.1958 | mV | tt, 3sigma of 30 samples | met |
| comparator_low_offset | at least -10, at most 10 | -9.5317 | mV | tt, 3sigma of 30 samples | met |

The offset row reads offset mode, where both inputs sit at VCM. offset_cm
reads normal mode at each input CM: -11.007 / +9.835 mV at 0.35 V,
-8.821 / +7.856 mV at 0.85 V and -10.890 / +9.738 mV at 1.35 V.
cm_flatness_ff_hot_low_vdd holds ff at 1.7 V and 85 C with resistors and
capacitors low and VCM at 0.85 V. The specification holds cm_flatness at
every corner, so the row is missed at that crossing although the four
sign-off corners meet it.

power_on_mode and the rows below it are the project's own. The amplifier is
not signed off: the verdict is SIGNOFF OPEN, with every failing row on the
pending list. Its three planted faults are each caught: the cut start-up
leg of the bias block by the startup row, a beta-multiplier resistor unit
left out by the supply_current row, and two swapped frame bits by the
logic_bench row. The whole `.ci/run` took 13 min 10 s of wall time.

The drawn core is signed off on its own by `signoff run
signoff/amplifier_core.toml` in the same run: Magic and KLayout DRC clean,
netgen LVS match, and its gain fed by ideal bias currents through a 200 Ohm
source of 12.009 to 12.237 dB (limits 11.75 to 12.25, worst at ss_hot,
extracted), with its planted layout fault caught by LVS. The verdict is
SIGNOFF PASS. doc/layout.png shows the drawn core: the two conveyors mirrored
about the gain network, with the resistor array above the stacked CCM bank.

## 3. Use

The main job runs the function bench at the typical corner, which prints the
gain of a 1 MHz tone through the whole circuit:

    make function

The tests, as CI runs them, are:

    make test

It runs the pytest tests, then `signoff run signoff/amplifier_core.toml` (DRC,
LVS, extraction and the gain of the drawn core alone, with its planted layout
fault) and `signoff run signoff/kahconveyamp.toml` whole. Both commands work
on a fresh clone. Each creates build/venv from requirements.txt when it is
missing, builds the logic for d_cosim, draws the core into build/gds
(`make layout`) and extracts it (`make extract`), and puts build/venv first on
PATH, so that the bench posts use the same Python. `.ci/run` checks the
tools, builds the logic and the tables, and calls `make test`.

The drawn core is simulated from build/extracted/amplifier_core_merged.spice:
Magic's extraction with capacitance only, its fingers joined into one
transistor per device. The stability and headroom benches open the conveyor
loop, which the drawn core closes, so they run the schematic blocks with the
drawn core's extracted capacitors on their nets (build/extracted/core_wiring.sp).

Other targets are listed in the table below.

| Target | Action |
|---|---|
| `make logic` | Icarus bench and reset test of test_control (seconds) |
| `make flow` | test_control through OpenROAD-flow-scripts on sky130hd into build/flow, with setup and hold slack at the slow and fast corners and the routing and DRC violations (about a minute) |
| `make model` | The behavioural model on its committed typical-corner parameters (model/parameters_tt.json): THD, IM3 and dynamic range in seconds |
| `make model-parameters` | The model bench's block simulations at tt, which rewrite model/parameters_tt.json |
| `make datasheet` | The datasheet plots in doc/plots from a whole `signoff run` (RUN names its folder) |
| `make tables` | Device tables into build/tables |
| `make extract-rc` | Magic's resistance extraction of the gain network, by hand |
| `make picture` | doc/layout.png | One bench at one corner is run with
`signoff sim`, for example the THD bench at 200 kHz:

    signoff sim signoff/kahconveyamp.toml thd --corner tt --at vicm=0.85 --at ftone=2e5

## 4. Tools

The project needs ngspice (with d_cosim and Icarus support), Icarus Verilog,
GNU make, Magic, netgen, KLayout, OpenROAD with its Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow when unset in CI), Python 3.11 with numpy, scipy, pytest,
matplotlib and gdstk, and `signoff`, the project's sign-off command. The
picture script runs under `$PYTHON_EXE`, whose Python has the klayout module.
The kit is sky130A under `$PDK_ROOT`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending, and the
amplifier is not signed off while any does.
