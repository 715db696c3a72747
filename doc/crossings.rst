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
     - pm_deg 49.89, pm_dm_deg 55.72, pm_cm_deg 49.89, j_min_ua 177.2, t6_min 18.15, scaled_phase_deg -155.21, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/stability``
   * - conveyor, stability
     - x_ff_hot_low_vdd
     - pm_deg 49.01, pm_dm_deg 53.15, pm_cm_deg 49.01, j_min_ua 327.6, t6_min 4.19 (T at 2 MHz 6.33 and crossover 46 MHz at 0.35 V), scaled_phase_deg -134.42, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/stability``
   * - conveyor, stability
     - x_ss_rc_low
     - pm_deg 50.17, pm_dm_deg 57.41, pm_cm_deg 50.17, j_min_ua 212.7, t6_min 20.07, scaled_phase_deg -155.66, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/stability``
   * - conveyor, stability
     - x_ff_rc_high
     - pm_deg 49.77, pm_dm_deg 53.69, pm_cm_deg 49.77, j_min_ua 201.7, t6_min 19.70, scaled_phase_deg -152.22, oscillations 0
     - ``signoff sim build/crossings/scratch.toml stability --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/stability``
   * - conveyor, ac
     - x_ss_cold_typ
     - gain_db 12.013, bw_mhz 52.0, cm_flatness_db 0.334
     - ``signoff sim build/crossings/scratch.toml ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/ac``
   * - conveyor, ac
     - x_ff_hot_low_vdd
     - gain_db 11.214, bw_mhz 37.0, cm_flatness_db 0.994 (gain 10.89 to 12.21 dB over input CM)
     - ``signoff sim build/crossings/scratch.toml ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/ac``
   * - conveyor, ac
     - x_ss_rc_low
     - gain_db 12.086, bw_mhz 60.1, cm_flatness_db 0.312
     - ``signoff sim build/crossings/scratch.toml ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/ac``
   * - conveyor, ac
     - x_ff_rc_high
     - gain_db 12.025, bw_mhz 47.1, cm_flatness_db 0.174
     - ``signoff sim build/crossings/scratch.toml ac --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high -j 1 --out build/crossings/ac``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 0.35 V
     - thd_dbc -59.50, x_thd_dbc -62.53, headroom 1.163/0.181/0.271/0.179/0.205/0.155 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 0.85 V
     - thd_dbc -61.00, x_thd_dbc -62.96, headroom 0.659/0.171/0.225/0.685/0.217/0.205 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_cold_typ, vicm 1.35 V
     - thd_dbc -63.42, x_thd_dbc -66.35, headroom 0.139/0.132/0.162/1.184/0.216/0.256 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 0.35 V
     - thd_dbc -47.74, x_thd_dbc -52.39, headroom 1.080/-0.037/0.401/0.075/0.094/0.067 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 0.85 V
     - thd_dbc -48.31, x_thd_dbc -71.03, headroom 0.573/-0.031/0.354/0.612/0.123/0.162 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_hot_low_vdd, vicm 1.35 V
     - thd_dbc -55.59, x_thd_dbc -75.39, headroom 0.050/-0.064/0.315/1.114/0.124/0.211 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 0.35 V
     - thd_dbc -60.97, x_thd_dbc -64.81, headroom 1.153/0.190/0.243/0.171/0.213/0.134 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 0.85 V
     - thd_dbc -64.14, x_thd_dbc -65.44, headroom 0.649/0.179/0.198/0.677/0.226/0.183 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ss_rc_low, vicm 1.35 V
     - thd_dbc -61.91, x_thd_dbc -67.84, headroom 0.129/0.140/0.136/1.176/0.224/0.232 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 0.35 V
     - thd_dbc -67.98, x_thd_dbc -70.29, headroom 1.347/0.164/0.388/0.177/0.224/0.207 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 0.85 V
     - thd_dbc -75.66, x_thd_dbc -69.46, headroom 0.846/0.159/0.332/0.682/0.236/0.273 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
   * - conveyor, thd
     - x_ff_rc_high, vicm 1.35 V
     - thd_dbc -71.87, x_thd_dbc -68.11, headroom 0.334/0.136/0.278/1.188/0.246/0.328 V
     - ``signoff sim build/crossings/scratch.toml thd --corner x_ss_cold_typ,x_ff_hot_low_vdd,x_ss_rc_low,x_ff_rc_high --at vicm=0.35,0.85,1.35 -j 1 --out build/crossings/thd``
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

The crossing x_ff_hot_low_vdd misses three limits. The gain is 11.214 dB at
0.85 V input CM and falls to 10.89 dB at 1.25 V, so cm_flatness reads
0.994 dB. THD is -47.74, -48.31 and -55.59 dBc at 0.35, 0.85 and 1.35 V.
The Z PMOS (xmzp) is in triode at all three points, with -0.031 to
-0.064 V of headroom, and the X-node THD at 0.85 and 1.35 V is -71.03 and
-75.39 dBc, so the distortion comes from the Z copy. The fundamental at
those points is 0.449 and 0.439 V instead of 0.5 V, so the output is short
of 1 V peak-to-peak and the THD at the full swing would be worse. At 0.35 V
the headroom of xmxn, xmzn and xmznc is also below 0.1 V (0.075, 0.094 and
0.067 V), and so is that of xmxp at 1.35 V (0.050 V). At 0.35 V the
differential loop gain falls to 6.33 at 2 MHz and 4.19 at 6 MHz with a
crossover of 46 MHz. The bandwidth (37.0 MHz) and the phase margin
(49.01 degrees) still hold.

The other misses of a limit are listed below.

- x_ss_cold_typ: THD of -59.50 dBc at 0.35 V, and cm_flatness of 0.334 dB.
- x_ss_rc_low: cm_flatness of 0.312 dB.

The design targets are missed as follows.

- Phase margin: 49.89, 49.01, 50.17 and 49.77 degrees at x_ss_cold_typ,
  x_ff_hot_low_vdd, x_ss_rc_low and x_ff_rc_high, set by the common-mode
  loop at each. The differential margin also misses at x_ff_hot_low_vdd
  (53.15 degrees) and x_ff_rc_high (53.69 degrees).
- T at 6 MHz: 18.15, 4.19, 20.07 and 19.70 in the same order.
- Scaled-loop phase: -155.21, -155.66 and -152.22 degrees at
  x_ss_cold_typ, x_ss_rc_low and x_ff_rc_high, in the common-mode loop at
  T/3. No large-signal event left an oscillation at any crossing.

Start-up (1.22 us at worst), the power-on selects, J (177.2 uA at worst),
the input switch Ron (61.24 Ohm at worst, ss at 0.93 V) and the comparator
loads and states are met at every crossing. The comparator figures at the
crossings stay close to those of the sign-off corners, with loads of 57.92
to 67.52 fF against 57.73 to 65.44 fF and decision times of 353 to 479 ns
against 368 to 582 ns. Resistor and
capacitor corners do not move the test_mux figures, because the block
contains only transistors and wire capacitance estimates.
