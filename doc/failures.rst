Design failures
===============

Each entry is a failure met while designing the first circuit, with its cause
and the fix. The figures come from block simulations run while designing,
outside CI, at the corner named, except where a whole run is named. Limits
that stay unmet after three attempts are recorded here with each attempt. No
limit is unmet at present.

Comparator offset from kickback
  With a strong tail (W/L 4/0.15) the StrongARM latch showed 18 mV of
  systematic offset. The input devices' gate charge lands on the 10 pF of the
  iout_a pin and stays there, while a low-impedance reference recovers at
  once. The tail was made weak (0.42/4), which limits the charge moved before
  the decision.

Comparator offset from unequal latch loads
  Driving the SR latch straight from the StrongARM outputs gave up to
  ±1.5 mV of offset, because the two outputs saw different loads. Each output
  now drives an identical inverter before the latch.

Comparator leakage at ff, 125 C
  The logic devices at L = 0.15 um leaked about 2.5 uA in all. L = 0.3 um
  brings the disabled comparator to 1.3 nA.

Off-finger leakage of the cascodes
  nfet_01v8 cascodes at W/L 10/1 leaked 0.27 nA per off finger at ff, 125 C,
  0.107% of 1 uA for four fingers. In these models the shorter channel leaks
  less, so the cascodes are 4/0.4 (0.063% in all, including junctions).

Mirror drift with an all-high_po reference resistor
  With R_ref all res_high_po the unit output fell 3.2% at 125 C. The
  simulated D is 28 mV rather than 33 mV, since body effect lowers it, and
  it grows less than proportionally with temperature. About 75% of R_ref is
  now res_generic_po, which raises the slope of P. Worst drift after the fix
  is 1.5% at the slow corner in the whole run named in the README.

Sign of the OTA's inner loop
  The OTA tail is biased from a copy of the pass current, which closes a
  second loop. With a 4/2 load mirror the opened loop showed -180 degrees at
  DC without mismatch. An 8/2 load restored positive DC loop gain at every
  corner. With mismatch the sign can still follow the OTA offset, so the loop
  bench reads the phase at the unity-gain crossing only.

Whole-circuit trim one code low
  The first run of the trim bench fused code 13 where the DC search gave 14,
  an error of 1.1%. The comparator's kickback moved trim_ref by 40 mV at the
  decision, because the bench fed it through 10 kohm with no pin
  capacitance. The tester's level now carries the same 10 pF pin load as
  iout_a, and both searches agree (code 12 at typical after the change
  below).

Trim range off centre
  With the first string, mismatch moved the fast corner's code up to 29 and
  the slow corner's down to 6, which left two codes of margin at the top.
  The string body was lengthened by two steps (4 x 107.01 um), which moved
  the nominal codes to 5, 12 and 25.

Ammeter currents after hard steps
  With trapezoidal integration the 0 V source currents drifted for over
  200 us after a hard release step while the device currents were steady.
  Every bench with a transient runs with gear integration.

Double edges into the logic
  An adc_bridge with a gap between in_low and in_high passes every edge
  through an unknown state, and Icarus counted each as two rising edges, so
  the SAR ran twice as fast and ended on a wrong code. The bridges use one
  threshold at vdd/2.
