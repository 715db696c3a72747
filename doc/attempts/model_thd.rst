.. ----------------------------------------------------------------------------
.. model_thd.rst  attempts at the model's THD agreement
.. ----------------------------------------------------------------------------

==========================
model_thd row, attempts
==========================

The model_thd row asks that the model's THD at 2 MHz, 1 V peak-to-peak
differential output and 0.85 V input CM lie within 3 dB of the transistor
transient at every corner. The model takes its parameters from AC, DC-sweep,
double-injection, operating-point and .noise runs of the model bench, and
never from the transient.

1. Cause
========

At 0.85 V the circuit's THD lies between -61 and -82 dBc. At tt and ff_cold
the output is what remains of the X follower error and the Z copy error,
which are each about 12 dB larger and nearly opposite in phase. A phase
error of 10 degrees in the copy term then moves the tt output from -78.5 to
-86.2 dBc. At ss_hot the transistor output carries HD7 at -84.7 dBc at
2 MHz, against -109 dBc at 200 kHz, which small-signal runs at fixed DC
points cannot see. The copy term that the model takes from them is 2.7 to
3.6 dB smaller than the transistors' output less their X node at every
corner, and lags by 10 to 20 degrees more. The class-AB split moves under a
large signal, and the runs at fixed DC points hold it still. The transistor
reference itself moves by 1 to 1.5 dB at -80 dBc with the transient's
tolerance (default against reltol 1e-4).

2. Attempts
===========

Each attempt was a run of the model bench at the four corners (`signoff sim
signoff/kahconveyamp.toml model --corner C`).

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Result (thd_error_db, tt / ss_cold / ss_hot / ff_cold)
     - Finding
   * - 1
     - Static polynomials from the DC sweep: the drive over T at each
       harmonic's frequency, the Z copy as a static polynomial, added as
       phasors. Printed as thd_static_model_dbc.
     - 6 to 15 dB off at tt, ss_cold and ff_cold
     - At 6 MHz the drive is less nonlinear than at DC, because XCAB holds
       a2 and b2 together, and the copy has a quadrature part.
   * - 2
     - Drive and copy slopes from AC runs at DC offsets, each read at the
       harmonic's own frequency, the drive divided by T there. Slopes to
       order 8. This is the kept model.
     - 2.44 / 0.58 / 3.74 / 4.90
     - Met at tt and ss_cold. The copy term is small and lags.
   * - 3
     - As attempt 2, with the drive slope read at twice the fundamental,
       and other weightings of the copy slope.
     - X-node THD within 0.7 dB at every corner; output 7 dB off at
       ff_cold
     - Worse at the output. The cancellation needs the copy's phase, which
       fixed-point runs do not give.

3. Result
=========

The kept model meets the row at tt and ss_cold and misses it at ss_hot by
0.74 dB and at ff_cold by 1.90 dB. It reproduces the first circuit's
pattern, and the same model adding magnitudes or dividing by T at the
fundamental does not. A model of the large-signal class-AB split (a
harmonic-balance or describing-function step) would be needed to close the
row. It stays pending with 4.90 dB at ff_cold.
