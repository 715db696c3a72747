.. ----------------------------------------------------------------------------
.. input_cm_range.rst  attempts at supply current and noise over input CM
.. ----------------------------------------------------------------------------

==================================================
Supply current and noise over input CM, attempts
==================================================

The rows supply_current_cm and noise_cm hold the specification's supply
current (at most 3 mA) and input-referred noise at 1 MHz (at most
12 nV/rtHz) at the typical corner over input CM 0.35, 0.85 and 1.35 V. The
drawn core gives 2.350, 2.515 and 3.808 mA and 13.52, 11.80 and
13.33 nV/rtHz at those points (`signoff sim signoff/kahconveyamp.toml
supply noise --corner tt` on revision 48ac852 with the rows added).

1. Causes
=========

Supply current. Above VCM the tail switch MSW hands the 320 uA P tail to
MND. MNT copies it into the N pair, whose drain current MPCL and MPCR bring
from VDD, and MNC copies it a second time through MPD, which draws it from
VDD as well. Each conveyor then draws two more tail currents, 1.28 mA for
the two, which the current at 0.35 V (2.35 mA) cannot absorb.

Noise. The .noise contributions of each device (the noise bench's deck with
a summary at 1 MHz, schematic core) give the shares of the output noise
power below, summed over both conveyors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices
     - 0.35 V
     - 0.85 V
     - 1.35 V
   * - X and Z NMOS (XMXN, XMZN)
     - 23 %
     - 28 %
     - 23 %
   * - X and Z PMOS (XMXP, XMZP)
     - 9 %
     - 12 %
     - 10 %
   * - N fold sinks XMN5, XMN6 (30 % flicker at 0.35 V)
     - 24 %
     - 21 %
     - 6 %
   * - P pair (35 % flicker)
     - 18 %
     - 13 %
     -
   * - N pair
     -
     - 7 %
     - 29 %
   * - Current return MPCL, MPCR
     -
     - 3 %
     - 9 %
   * - Bias generators of the conveyors
     - 12 %
     - 4 %
     - 8 %

The output devices set a floor of about 7.4 nV/rtHz at every input CM.
Towards either end one pair carries the whole tail, its gm falls, and the
fold devices that carry its drain current (XMN5 and XMN6 at the low end,
MPCL and MPCR at the high end) add their noise at full current. To reach
12 nV/rtHz the rest must fall by 32 % at 0.35 V and 28 % at 1.35 V.

2. Attempts
===========

Each attempt below was a block run of the supply, noise and stability
benches on the schematic core at tt (`signoff sim
signoff/kahconveyamp.toml supply noise --schematic --corner tt` and
`stability`), on a copy of the conveyor with one change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - Current return scaled: MNC and MPD at 3/26 of MND (37 uA), MPCL and
       MPCR at three MPD; N tail MNT at 18/26 of MND (222 uA); N pair
       widened from 40 to 100 um to keep its gm.
     - Supply 2.35, 2.38, 2.97 mA; noise 13.55, 11.98, 13.11 nV/rtHz;
       phase margin 42.7 deg at tt
     - The supply row is met, but the noise at 0.85 V rises by 0.18 nV,
       because the N pair carries less of the shared tail there, and the
       wider N pair's gate on XS takes 4 deg of the conveyor loop's
       margin, under the 45 deg of the stability row.
   * - 2
     - The same return at 3/26, N tail at 21/26 of MND (258 uA), N pair
       unchanged.
     - Supply 2.35, 2.38, 3.03 mA; noise 13.55, 11.97, 14.00 nV/rtHz
     - The supply still misses, and the noise at 1.35 V grows. MPD's noise
       reaches both fold nodes 3.5 times larger, and the fold does not
       reject it fully at 1 MHz.
   * - 3
     - The bias lines vbp and vbpf behind 200 kOhm res_high_po, with the
       tail's gate and 1 pF on vbpf as filter capacitors, against the
       bias generators' share at 0.35 V.
     - Supply unchanged; noise 13.94, 11.85, 13.40 nV/rtHz
     - Worse: the resistors' own noise, 57 nV/rtHz, passes the 0.3 to
       0.6 MHz filter at 1 MHz.

   * - 4
     - Attempt 1's return and N tail, with the N pair at L 0.25: 40 um,
       then 80 um and 60 um wide.
     - 40 um: 2.95 mA, 11.99 nV/rtHz at 0.85 V, 48.7 deg. 80 um: 2.97 mA,
       11.94 nV/rtHz, 44.8 deg. 60 um: 2.96 mA, 11.96, 13.55 and
       12.91 nV/rtHz, 46.5 deg at tt and 46.9 deg at ff_cold
     - The shorter gate gives the N pair its gm at a smaller area on XS.
       The 60 um pair holds the noise and stability rows and meets the
       supply row.

3. Result
=========

Attempt 4 with the 60 um N pair is kept. On the drawn core it gives 2.350,
2.380 and 2.962 mA, so supply_current_cm is met, and 13.52, 11.96 and
12.94 nV/rtHz (supply and noise benches at tt). The noise row at 0.85 V
keeps 0.04 nV of margin. noise_cm stays pending with 13.52 nV/rtHz at
0.35 V input CM, where the P pair carries the tail alone and none of the
attempts changed the noise. Meeting it needs a lower output-device floor or
an input stage whose second pair reuses the first pair's tail.
