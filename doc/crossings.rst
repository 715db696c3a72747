.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the range crossings
.. ----------------------------------------------------------------------------

==================================
kahconveyamp range crossings
==================================

The sign-off corners of the amplifier are tt, ss_cold, ss_hot and ff_cold.
The specification's ranges (1.7 to 1.9 V, -40 to 85 C) also allow
crossings that no sign-off corner covers, so the shortest bench of each
analog block was run once at four of them, outside CI and on the
schematics. Every figure below is from the schematic.

1. Crossings
============

The crossings were run from a scratch configuration of kind models under
build/crossings/, which holds the four corners of the locked limits file,
the four crossings and the cells and benches of signoff/kahconveyamp.toml.
VCM is VDD/2 at each, given as the corner parameter vcm. The crossings are:

- x_ss_cold_typ: ss, 1.7 V, -40 C, typical resistors and capacitors.
- x_ff_hot_low_vdd: ff, 1.7 V, 85 C, typical resistors and capacitors.
- x_ss_rc_low: ss, 1.7 V, -40 C, resistors and capacitors low.
- x_ff_rc_high: ff, 1.9 V, -40 C, resistors and capacitors high.

The test_mux bench was also run at the four sign-off corners, and the
comparator bench at the sign-off corners for comparison with its crossings.

2. Results
==========

The figures of each bench are listed below as the bench prints them. The
thd headroom is the least of abs(Vds) - abs(Vdsat) over the record, worst
of the two conveyors, for xmxp/xmzp/xmzpc/xmxn/xmzn/xmznc in that order.
The comparator runs are single nominal samples, so their offsets are the
systematic part only and not the 3 sigma of the offset rows.

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 28

   * - Block, bench
     - Corner
     - Figures
     - Command
   * - bias, startup
     - x_ss_cold_typ
     - settle_us 0.80, por_select_errors 0
     - ``signoff sim build/crossings/scratch.toml startup --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/startup``
   * - bias, startup
     - x_ff_hot_low_vdd
     - settle_us 1.22, por_select_errors 0
     - ``signoff sim build/crossings/scratch.toml startup --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/startup``
   * - bias, startup
     - x_ss_rc_low
     - settle_us 0.91, por_select_errors 0
     - ``signoff sim build/crossings/scratch.toml startup --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/startup``
   * - bias, startup
     - x_ff_rc_high
     - settle_us 0.59, por_select_errors 0
     - ``signoff sim build/crossings/scratch.toml startup --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/startup``
   * - conveyor, stability
     - x_ss_cold_typ
     - pm_deg 49.93, pm_dm_deg 55.75, pm_cm_deg 49.93, j_min_ua 177, t6_min 18.2, scaled_phase_deg -155, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, stability
     - x_ff_hot_low_vdd
     - pm_deg 46.71, pm_dm_deg 51.27, pm_cm_deg 46.71, j_min_ua 326.4, t6_min 12.41, scaled_phase_deg -142, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, stability
     - x_ss_rc_low
     - pm_deg 50.22, pm_dm_deg 57.45, pm_cm_deg 50.22, j_min_ua 212.5, t6_min 20.17, scaled_phase_deg -155.4, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, stability
     - x_ff_rc_high
     - pm_deg 49.74, pm_dm_deg 53.65, pm_cm_deg 49.74, j_min_ua 201.5, t6_min 19.64, scaled_phase_deg -152.1, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, ac
     - x_ss_cold_typ
     - gain_db 11.93, bw_mhz 52.17, cm_flatness_db 0.2992
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, ac
     - x_ff_hot_low_vdd
     - gain_db 12.19, bw_mhz 45.86, cm_flatness_db 0.3268
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, ac
     - x_ss_rc_low
     - gain_db 12, bw_mhz 60.29, cm_flatness_db 0.2809
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, ac
     - x_ff_rc_high
     - gain_db 11.99, bw_mhz 47.09, cm_flatness_db 0.1745
     - ``signoff sim build/crossings/scratch.toml stability ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 2 --out build/crossings/sa``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 0.35 V
     - thd_dbc -61.77, x_thd_dbc -62.59, headroom 1.163/0.148/0.310/0.179/0.205/0.155 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 0.85 V
     - thd_dbc -64.25, x_thd_dbc -63, headroom 0.658/0.138/0.265/0.685/0.217/0.205 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 1.35 V
     - thd_dbc -70.25, x_thd_dbc -66.44, headroom 0.139/0.100/0.206/1.184/0.216/0.255 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 0.35 V
     - thd_dbc -62.66, x_thd_dbc -69.69, headroom 1.068/0.203/0.060/0.099/0.101/0.124 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 0.85 V
     - thd_dbc -58.97, x_thd_dbc -77.63, headroom 0.572/0.203/0.008/0.612/0.123/0.191 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 1.35 V
     - thd_dbc -58.76, x_thd_dbc -75.51, headroom 0.050/0.144/-0.067/1.114/0.124/0.251 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 0.35 V
     - thd_dbc -63.37, x_thd_dbc -64.86, headroom 1.153/0.155/0.283/0.171/0.214/0.134 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 0.85 V
     - thd_dbc -68.39, x_thd_dbc -65.47, headroom 0.649/0.145/0.240/0.677/0.226/0.183 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 1.35 V
     - thd_dbc -69.7, x_thd_dbc -67.8, headroom 0.129/0.106/0.181/1.176/0.225/0.231 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 0.35 V
     - thd_dbc -68.67, x_thd_dbc -70.3, headroom 1.347/0.161/0.392/0.177/0.224/0.209 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 0.85 V
     - thd_dbc -77.38, x_thd_dbc -69.48, headroom 0.846/0.157/0.336/0.682/0.236/0.274 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 1.35 V
     - thd_dbc -72.03, x_thd_dbc -68.12, headroom 0.334/0.133/0.282/1.188/0.247/0.329 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 2 --out build/crossings/thd``
   * - test_mux, test_mux
     - tt
     - ron_input_ohm 28.06, ron_vcm_ohm 130.93 (ron_vcm_at_vcm_ohm 74.63), ron_mirror_ohm 78.56, leak_input_na 1.4e-4
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - ss_cold
     - ron_input_ohm 61.24, ron_vcm_ohm 286.57 (ron_vcm_at_vcm_ohm 190.68), ron_mirror_ohm 171.70, leak_input_na 7.9e-7
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - ss_hot
     - ron_input_ohm 41.45, ron_vcm_ohm 193.65 (ron_vcm_at_vcm_ohm 133.24), ron_mirror_ohm 116.13, leak_input_na 0.071
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - ff_cold
     - ron_input_ohm 18.66, ron_vcm_ohm 87.02 (ron_vcm_at_vcm_ohm 41.98), ron_mirror_ohm 52.23, leak_input_na 8.3e-7
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - x_ss_cold_typ
     - ron_input_ohm 61.24, ron_vcm_ohm 286.57 (ron_vcm_at_vcm_ohm 190.68), ron_mirror_ohm 171.70, leak_input_na 7.9e-7
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - x_ff_hot_low_vdd
     - ron_input_ohm 26.38, ron_vcm_ohm 123.02 (ron_vcm_at_vcm_ohm 72.36), ron_mirror_ohm 73.83, leak_input_na 11.5
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - x_ss_rc_low
     - ron_input_ohm 61.24, ron_vcm_ohm 286.57 (ron_vcm_at_vcm_ohm 190.68), ron_mirror_ohm 171.70, leak_input_na 7.9e-7
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - test_mux, test_mux
     - x_ff_rc_high
     - ron_input_ohm 18.66, ron_vcm_ohm 87.02 (ron_vcm_at_vcm_ohm 41.98), ron_mirror_ohm 52.23, leak_input_na 8.3e-7
     - ``signoff sim build/crossings/scratch.toml test_mux --corner tt,ss_cold,ss_hot,ff_cold,x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/mux``
   * - window_comparator, comparator
     - x_ss_cold_typ
     - load_outp_ff 59.39, load_outn_ff 59.39, load_difference_ff -3.16, state_errors 0, high_offset_mv 1.75, low_offset_mv 0.69, decision_ns 361
     - ``signoff sim build/crossings/scratch.toml comparator --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/comparator``
   * - window_comparator, comparator
     - x_ff_hot_low_vdd
     - load_outp_ff 67.52, load_outn_ff 67.52, load_difference_ff -5.59, state_errors 0, high_offset_mv 0.25, low_offset_mv 1.38, decision_ns 462
     - ``signoff sim build/crossings/scratch.toml comparator --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/comparator``
   * - window_comparator, comparator
     - x_ss_rc_low
     - load_outp_ff 59.30, load_outn_ff 59.30, load_difference_ff -0.65, state_errors 0, high_offset_mv 1.50, low_offset_mv 1.54, decision_ns 353
     - ``signoff sim build/crossings/scratch.toml comparator --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/comparator``
   * - window_comparator, comparator
     - x_ff_rc_high
     - load_outp_ff 57.92, load_outn_ff 57.92, load_difference_ff -3.89, state_errors 0, high_offset_mv 1.34, low_offset_mv -0.06, decision_ns 479
     - ``signoff sim build/crossings/scratch.toml comparator --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/comparator``
   * - window_comparator, comparator
     - tt
     - load_outp_ff 61.15, load_outn_ff 61.15, load_difference_ff -3.91, state_errors 0, high_offset_mv 0.76, low_offset_mv 0.46, decision_ns 443
     - ``signoff sim build/crossings/scratch.toml comparator --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/crossings/comparator_lock``
   * - window_comparator, comparator
     - ss_cold
     - load_outp_ff 59.47, load_outn_ff 59.47, load_difference_ff -4.29, state_errors 0, high_offset_mv 1.87, low_offset_mv 0.10, decision_ns 433
     - ``signoff sim build/crossings/scratch.toml comparator --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/crossings/comparator_lock``
   * - window_comparator, comparator
     - ss_hot
     - load_outp_ff 65.44, load_outn_ff 65.44, load_difference_ff -5.87, state_errors 0, high_offset_mv 0.30, low_offset_mv -1.86, decision_ns 582
     - ``signoff sim build/crossings/scratch.toml comparator --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/crossings/comparator_lock``
   * - window_comparator, comparator
     - ff_cold
     - load_outp_ff 57.73, load_outn_ff 57.73, load_difference_ff -2.68, state_errors 0, high_offset_mv 1.01, low_offset_mv 1.25, decision_ns 368
     - ``signoff sim build/crossings/scratch.toml comparator --corner tt,ss_cold,ss_hot,ff_cold -j 1 --out build/crossings/comparator_lock``

3. Misses
=========

The limits are the specification's: gain 11.75 to 12.25 dB, bandwidth
25 MHz, THD -60 dBc, cm_flatness 0.3 dB, phase margin 45 degrees and
start-up 10 us. The design targets are J of at least 150 uA, a phase margin
of 55 degrees, T of at least 27 at 6 MHz and an input switch Ron of at most
70 Ohm. The architecture also asks for a scaled-loop phase above
-150 degrees and 0.1 V of headroom on each X and Z device at the peak
current. No circuit was changed for these runs.

The conveyor was first run here in the revision before the one in
spice/conveyor.spice. At x_ff_hot_low_vdd that revision gave 11.214 dB at
0.85 V, cm_flatness 0.994 dB and THD of -47.74 to -55.59 dBc, with the Z
PMOS main in triode at every input CM and the loop gain down to 4.19 at
6 MHz at 0.35 V, where the P pair left saturation. Both causes were mended
(section 3.10 of the design notes), and the conveyor rows above are the
kept revision.

The crossing x_ff_hot_low_vdd still misses two limits. THD is -58.97 and
-58.76 dBc at 0.85 and 1.35 V (-62.66 dBc at 0.35 V), where the Z PMOS
cascode has 0.008 and -0.067 V of headroom at the peak, and cm_flatness is
0.327 dB. The project's row thd_ff_hot_low_vdd holds this case at ff_cold
moved to 1.7 V and 85 C, where the resistors are low as well, and is pending.

The design targets are missed as follows.

- Phase margin: 49.93, 46.71, 50.22 and 49.74 degrees at x_ss_cold_typ,
  x_ff_hot_low_vdd, x_ss_rc_low and x_ff_rc_high, set by the common-mode
  loop at each. The 45 degree limit is met.
- T at 6 MHz: 18.20, 12.41, 20.17 and 19.64 in the same order.
- Scaled-loop phase: -155.02, -155.44 and -152.05 degrees at
  x_ss_cold_typ, x_ss_rc_low and x_ff_rc_high (common-mode loop, T/3).
  No large-signal event left an oscillation at any crossing.
- Headroom: below 0.1 V on xmxp at 1.35 V at every crossing at 1.7 V, and
  on xmxn, xmzn and xmzpc at x_ff_hot_low_vdd.

Start-up (1.22 us at worst), the power-on selects, J (177.0 uA at worst),
the input switch Ron (61.24 Ohm at worst, ss at 0.93 V) and the comparator
loads and states are met at every crossing. The comparator figures at the
crossings stay close to those of the sign-off corners, with loads of 57.92
to 67.52 fF against 57.73 to 65.44 fF and decision times of 353 to 479 ns
against 368 to 582 ns. Resistor and
capacitor corners do not move the test_mux figures, because the block
contains only transistors and wire capacitance estimates.
