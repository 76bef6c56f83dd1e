Crossings of the ranges
=======================

The locked corners pair slow transistors with high resistors, a low supply
and -40 C, and fast transistors with low resistors, a high supply and 125 C.
Each block's bench was also run once, without mismatch, at the crossings that
the specification's ranges allow: slow and cold at the high supply, fast and
hot at the low supply, and passives against transistors (slow transistors
with low resistors, fast transistors with high resistors) at both ends of the
temperature range. The passives-against-transistors corners at -40 C (slow)
and 125 C (fast) are corners of signoff/rodwell_bias.toml, so every row runs
there in CI. The other four are in benches/crossings.toml and run outside CI
with ``make crossings``.

Every figure below comes from one ``make crossings`` run on the sources of the
commit that adds this page, with the mirror and cascode blocks extracted from
layout/core.py and the other blocks as schematics.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - Supply
   * - slow_cold_high_supply
     - ss
     - high
     - -40 C
     - 1.98 V
   * - fast_hot_low_supply
     - ff
     - low
     - 125 C
     - 1.62 V
   * - slow_mos_low_res
     - ss
     - low
     - -40 C
     - 1.62 V
   * - slow_mos_low_res_hot
     - ss
     - low
     - 125 C
     - 1.62 V
   * - fast_mos_high_res
     - ff
     - high
     - 125 C
     - 1.98 V
   * - fast_mos_high_res_cold
     - ff
     - high
     - -40 C
     - 1.98 V

Trim codes
----------

The product's code is the one that the DC search finds at 27 C and 1.8 V
(printed by the drift, line, output resistance, compliance, start-up and
supply benches). The whole-circuit trim bench runs its SAR search at the
corner's own temperature and supply, so its code can differ by one. The margin
is the distance of the nearer code to either end of 0 to 31.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed at code 16
     - Code at 27 C, 1.8 V
     - Code of the whole-circuit trim
     - Margin to the ends
     - Trimmed error
   * - slow_cold_high_supply
     - -13.6%
     - 8
     - 7
     - 7
     - 0.81%
   * - fast_hot_low_supply
     - +7.1%
     - 21
     - 21
     - 10
     - 0.36%
   * - slow_mos_low_res
     - +16.3%
     - 27
     - 27
     - 4
     - 0.57%
   * - slow_mos_low_res_hot
     - +15.4%
     - 27
     - 26
     - 4
     - 0.46%
   * - fast_mos_high_res
     - -20.4%
     - 3
     - 3
     - 3
     - 0.64%
   * - fast_mos_high_res_cold
     - -20.0%
     - 3
     - 3
     - 3
     - 0.65%

Over 30 mismatch samples the codes found at 27 C and 1.8 V are 3 to 4 at
fast_mos_high_res and 26 to 27 at slow_mos_low_res (``signoff sim
signoff/rodwell_bias.toml drift --corner C``, run while designing).

Rows at the crossings
---------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Drift
     - Line
     - Output resistance at 125 C
     - Compliance
     - Settling, final error
     - Phase margin, DC phase
     - Supply current
   * - slow_cold_high_supply
     - 1.54%
     - 0.13%
     - 1537 Mohm
     - 0.041%
     - 1.95 us, 0.95%
     - 81.5 deg, 0.003 deg
     - 13.65 uA
   * - fast_hot_low_supply
     - 1.04%
     - 0.24%
     - 859 Mohm
     - 0.082%
     - 0.95 us, 0.35%
     - 70.2 deg, 0.002 deg
     - 14.46 uA
   * - slow_mos_low_res
     - 1.04%
     - 0.15%
     - 867 Mohm
     - 0.045%
     - 0.95 us, 0.56%
     - 77.2 deg, 0.002 deg
     - 13.52 uA
   * - slow_mos_low_res_hot
     - 1.04%
     - 0.21%
     - 867 Mohm
     - 0.082%
     - 0.95 us, 0.90%
     - 72.4 deg, 0.002 deg
     - 12.95 uA
   * - fast_mos_high_res
     - 1.59%
     - 0.24%
     - 1524 Mohm
     - 0.152%
     - 1.45 us, 0.39%
     - 75.3 deg, 0.003 deg
     - 15.12 uA
   * - fast_mos_high_res_cold
     - 1.59%
     - 0.16%
     - 1524 Mohm
     - 0.055%
     - 1.05 us, 0.78%
     - 79.2 deg, 0.003 deg
     - 14.68 uA

The drift and output resistance benches set their own temperatures, so the
two temperature ends of a pairing give the same figures there. The
comparator decided with an offset of -0.025 mV at every crossing but
slow_mos_low_res_hot (-0.075 mV), which is the step of its search. The
mirror's unit leg carried 94.0% to 110.0% of a fifth of the reference current
(its designed temperature slope), and the drawn cascode's output resistance
alone was 1024 to 2225 Mohm, with an off-finger leakage of at most 0.35 nA.

Findings
--------

In the first run at the crossings, on the first string (3.14 kohm steps), the
DC trim search ended on code 31 at slow_mos_low_res and on code 0 at
fast_mos_high_res, with the output 18.6% high and 18.2% low at code 16. The
cause and the fix are in Design failures ("Trim range short of the process
and resistor crossings"). The two corners were added to the project's
configuration with the row trim_code_margin, which holds the code found at
27 C and 1.8 V between 3 and 28. No block stopped working and no other row
was missed at any crossing.
