Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from block simulations run while designing, outside CI, at the
corner named, except where a whole run is named. Limits
that stay unmet after three attempts are recorded here with each attempt. One
project row, mode_change_excursion, stayed unmet on the extracted core for
three attempts and was met by the fourth. Its attempts are the entries headed
"Mode change".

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

Equal-density mirror, run as a variant
  With the reference leg at the unit legs' current density, as the
  specification's description has it (five unit devices on R_ref = R_unit/5
  = 45.8 kohm, all res_high_po, 0.998 uA a leg at tt, 27 C), the ratio is
  flat in temperature and the output drifts like V/R of the string. The drift
  bench read 5.39% at typical, 5.43% at slow and 5.30% at fast, over the 5%
  limit, with the output falling 5.2 to 5.4% by 125 C. The design keeps the
  reference leg at 2.5 times the unit density. Run in a copy of the sources
  before the trim string was widened, nominal, ``signoff sim
  signoff/rodwell_bias.toml drift --corner C --samples 0``.

res_generic_po in the string, run as a variant
  With a quarter of the string body in res_generic_po (four pieces of w=1
  l=249.34 um in place of one 50.9 kohm high_po piece) and R_ref all
  res_high_po, the drift bench read 3.65% at typical, 4.00% at slow and
  3.23% at fast, against 1.31%, 1.53% and 1.07% for the design on the same
  sources. A generic share in the string steepens the fall of V/R, so it sits
  in R_ref. Same copy and command as the variant above.

Inner loop of the OTA tail bias
  The tail was biased from plain PMOS copies of the pass current, which
  closed a positive inner loop through the load diode of gain 0.89 to 0.95
  (measured with the copies' gates driven apart from pgate and the main loop
  held, code 16). With mismatch, 11 to 14 of 30 samples a corner showed a
  negative DC loop gain while the crossover margin read 62 to 75 degrees. An
  8/2 load had earlier restored a positive gain without mismatch only. Each
  copy now has 360 kohm of res_high_po in its source and is twelve units
  wide, which holds the inner gain to 0.27 to 0.37 without mismatch (0.08 to
  0.53 over 30 samples) and every DC phase sample near 0.

Tail-bias degeneration of 90 mV
  W/L 36/6 copies on 180 kohm (98 mV at typical, 111 mV at fast) left the
  inner gain at 0.43 at typical and 0.53 at fast, with up to 0.2 more from
  mismatch. About 0.17 V of drop was needed, so the copies were widened to
  48/2 and the resistors doubled.

Converter copies at W/L 40/20
  A probe of the converter's PMOS copies at W/L 40/20 a unit (800 um2, up
  from 12/6) read a copy-ratio sigma of 0.35% over 30 samples, over the 0.3%
  of the converter's copy_ratio row. Each unit is now
  W/L 100/20 (2000 um2), drawn as two fingers of W 50, and the drawn block
  reads 0.20% at typical, 0.25% at slow and 0.16% at fast. The copies now put
  about 130 pF of gate on pgate and sit 70 mV nearer vdd, which lowers the
  OTA's tail bias from 0.47 to 0.35 uA at typical. With 3.2 pF and 19 kohm
  of Miller compensation the loop's phase margin fell from 75 to 54 degrees
  at typical and from 77 to 53 at slow_mos_low_res. The Miller capacitor is
  now 6.5 pF and the nulling resistor 50 kohm, which sets the zero near
  0.6 MHz, and the margin reads 61 degrees at fast, 64 at typical and 70 at
  slow on the extracted block. Start-up at fast, 1.62 V is slower for it
  (23.8 us sinking, 31.2 us sourcing, from 12.7 and 20.4 us).

Loop bench break elements
  At 1 mHz the 1 GH break inductor loaded the string top with 6 Mohm and
  tilted the DC phase by about 2 degrees. The break inductor and the
  injection capacitor are now 1e12.

Loop bench arithmetic
  A failed crossing measure left the previous code's figure standing, and a
  comparison on the complex first frequency point never tripped. The tests of
  the bench caught both. Each measure is now preset to -1 and compared as a
  real scalar.

Loop bench operating point under KLU
  With the larger copies, mismatch sample 6 at typical lost its operating
  point at code 31. KLU's gmin and source stepping both failed, ngspice fell
  back to a transient operating point, which the 1e12 H break makes
  meaningless (a DC loop gain of -91 dB), and loop_dc_phase had no value.
  The sparse solver finds the point in the same sample, so the loop bench
  now uses it, and all 30 samples at typical, slow and fast are measured.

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

Trim range short of the process and resistor crossings
  Run at the crossings of the ranges (see Crossings of the ranges), the DC
  trim search ended on code 31 for a slow part with low resistors and on
  code 0 for a fast part with high resistors. The kit's MOS corners also
  move the poly sheets (res_high_po about 3% lower and res_generic_po about
  5% higher at ss than at ff, measured on single strips at 27 C), so the
  res_generic_po share of R_ref moves P by about 6% with the process. The
  locked corners pair ss with high resistors, where the two effects partly
  cancel. At the crossings they add, and the untrimmed output at mid code
  spans -18.2% to +18.6%, beyond the 31 steps of 1.1%. A first widening
  (4.26 kohm steps, body 4 x 99.79 um) gave codes 3 and 27 at 27 C, but the
  whole-circuit trim at 125 C ended on code 2. The trim step is now 4.44
  kohm (l = 8.311 um) and the string body 4 x 97.15 um. The codes found at
  27 C and 1.8 V are 3 to 4 and 26 to 27 over 30 mismatch samples at those
  two crossings, and the row trim_code_margin holds every corner's code at
  least three steps from either end.

Resistor strip cut by a tap
  In the first drawn test of one strip a ptap ran under the res_high_po strip,
  and Magic read the resistor as a fragment (w=0.145, l=0.54), so LVS failed.
  Taps now keep clear of the resistor implant.

Implant gaps between resistor strips
  Strips placed one by one at the generator's 1.17 um pitch left 0.26 um gaps
  between their p+ implants (psdm.1, 65 errors in KLayout's deck). One psdm
  box now covers the whole strip array.

Contacts crowding where tap bars meet the ring
  The mirror rows' tap bars ran into the guard ring with contacts at another
  pitch, so contacts nearly touched where they crossed (licon.2, 10 errors in
  KLayout's deck and 7 in Magic's). The bars keep their contacts 1 um inside
  the ring, while their tap still joins it.

Model parameters taken at the trim code alone
  The mirror's D rises with current in moderate inversion, from 25.8 mV at
  code 31 to 29.4 mV at code 0 (typical, 27 C, read at the source nodes). A
  D fitted at the trim code alone left the model 1.46% from the transistors
  at code 31 at fast_mos_high_res, and 0.94% at typical. D0 and D1 are now a
  least-squares fit over codes 0, the trim code and 31 at -40, 27 and 125 C,
  weighted by each leg's drop, and the model agrees within 0.58 to 0.74% at
  the five corners (model bench, signoff sim at each corner).

Bench figures read with six digits
  ngspice's echo of a vector prints six significant digits, too coarse for
  fits of 0.1% effects. The model bench prints every figure with print,
  which gives ten.

A late abort reported a result
  The logic bench's first run counted 2072 failures. A trim_en that fell one
  or two cycles before the end of a search was still high behind the
  two-stage synchroniser, so the SAR finished on decisions taken while the
  string already followed trim[4:0], and trim_done rose with that code. The
  search now stops on the raw trim_en as well.

An old result shown after a short trim pulse
  A trim_en pulse across one or two rising clock edges, after a held result,
  showed the old result as done from the fall of trim_en until the
  synchronised start cleared it, up to 1.5 cycles later. The result is now
  withdrawn at the first edge that sees a new trim_en. The logic bench
  counts 0 failures with both changes, and the RTL-alone bench still passes.

Worst slack over both corners only
  The flow's own finish report and metrics give the worst slack over all
  corners together. A finish-stage script passed as POST_FINAL_REPORT_TCL
  writes each corner's setup and hold slack with report_checks -scenes,
  since report_worst_slack in this OpenROAD takes neither -corner nor -scene
  (STA-0562).

Placement density under the design's utilisation
  With PLACE_DENSITY 0.5 below the 66% utilisation of the 60 x 60 um die,
  global placement raised it with warning GPL-0302. It is set to 0.7.

An empty routing report
  When routing is clean the router's DRC report is an empty file, which
  looks the same as a report never written. The flow script takes the count
  from the route stage's metrics and checks it against the violations that
  the report lists.

PMOS pin switch too weak at slow, -40 C
  A pfet_01v8 pin switch of W/L 2/0.5 needs 1.21 V of Vsg for 1 uA at slow,
  -40 C. With the pin at 0.9 V it left the lvt cascode 0.05 V. The switches
  are now W/L 8/0.25 (dump) and 8/0.35 (pin), which conduct 1 uA at 1.11 V.

Leaky cut fingers in the sourcing range
  With range low the cut PMOS fingers float their cascode drains up to vdd.
  At fast, 125 C, switches at L = 0.15 then leaked 40 nA (pin side) and 230 nA
  (dump side) per finger, and k_p read 1.17 in the 1 uA range. At L = 0.25
  and more they leak about 0.04 nA.

PMOS reference as plain diodes
  Plain diode-connected reference units sit at a drain voltage far from the
  fingers' (0.69 V against 0.14 V at slow), so k_p read 0.985, 0.975 and 0.997
  at typical, slow and fast. Each reference unit now has the fingers' lvt
  cascode in its drain, which brings k_p to 0.9990 to 1.0016.

PMOS unit at W/L 45
  At the plan's W 90, L 2 the unit has 0.18 V of Vsg at fast, 125 C, so the
  reference's cascode leaves saturation and k_p reads 1.0058. A wider
  cascode only moves the error to the other corners. The unit is W 60, L 5
  (W/L 12, W*L 300 um2), with 0.27 V of Vsg there and k_p of 1.0016. Its
  sourcing compliance at slow, -40 C is still -0.058% at vdd - 0.45 V.

PMOS copy sigma against the load on pref
  At W 40, L 5 (200 um2) the finger's copy sigma over 30 samples was 0.287%
  against the 0.3% budget. W 80, L 5 gave 0.236% but slowed the range-down
  settling to 17.2 us and start-up to 22.6 us at slow. W 60, L 5 gives 0.255%
  and 13.3 us.

Junction leakage of the PMOS pin switch
  A single-finger W/L 8/0.25 pin switch sourced 0.49 nA at fast, 125 C, about
  0.32 nA of it from its drain junction on the pin. Two fingers round one
  small drain, at L = 0.35, bring the PMOS side to 0.044 nA.

Mode change: other outputs kicked through the mirror gate line
  Turning iout_a off in the 5 uA range moved iout_b and iout_d by 1.5% for
  about 20 ns at typical (1.7% at slow, 1.4% at fast) with every output held
  by an ideal 0.9 V load. The probe of the mirror gate line showed it moving
  by -2 mV while the five steered unit drains of iout_a swung by about 50 mV,
  and the sources of every other leg followed. Make-before-break or plain
  steering gave the same figure, and slower gate drivers made it worse. Four
  lvt moscaps of 5.7 pF now decouple the gate line in the converter, on its
  iref port, which brings the 5 uA events to 0.21% (first attempt of
  mode_change_excursion, ``signoff sim ... modechange --corner typical``).

Mode change: displacement currents from the supply pin
  With the gate line decoupled, the 1 uA range events still read 0.75 to
  1.0% at typical, as spikes of under 1 ns on every other output, sinking and
  sourcing alike. The mode lines' inverters draw about 80 uA for a fraction
  of a nanosecond through the 1 ohm of the bench's supply, so vdd dips by
  80 uV and the junctions on the pins pass about 10 nA. An ideal voltage
  source on the pin counts that as 1% of 1 uA, while the next stage, a
  receiving diode with its 1 pF of input and wire, never sees it. The bench
  now loads the outputs that are left alone with such diodes on their own
  rail and reads the current in the diode (second attempt), which gives
  0.12% at typical and 0.22% at fast. A pmos diode on the ip's own vdd read
  2.6%, because its source moved with the supply dip.

Placement density again under the utilisation
  With the mode decoder and sixteen more pins, global placement on the 60 x
  60 um die reached 74.6% and warned GPL-0302 again. The die is now 65 x
  65 um (core 5 to 60 um), which gives 60.8% with no warning and the same
  slacks.

Logic bench slowed by checks at every clock edge
  Checking all four outputs against the model at every clock edge of 148
  parts made the bench about ten times slower (44 s). The lines depend only
  on the pins, so those checks now run just after each pin change, and the
  clock-edge check keeps only "sink and source high together".

False pin current with trapezoidal integration
  After a steering step the transient showed a pin current 6% off for tens of
  microseconds while every node had settled. Gear integration removes it, so
  every transient bench runs with method=gear.

Mode change: steering that broke before it made
  The first cascode block turned the old cascode off about 8 ns before the
  new one came on. The unit drain fell 70 mV, coupled through the drain
  overlap onto the mirror's gate line, which dipped 4 mV, and the other
  outputs moved 2.0 to 3.7% in the 5 uA range. Gate drivers that pull a gate
  off only after its partner is on, a bias rail of its own for each output
  (153 kohm and 1 pF from ibias) and 10.8 pF of MiM on the gate line brought
  it to 0.35% on the schematic. Slower gate pull-ups (L = 0.6) gave 6.4 to 7%
  and were dropped.

Mode change: a gate line kicked by a logic track in the drawn cascode
  The first drawn cascode block moved the other outputs by 12 to 26% when
  extracted. A logic track ran beside a gate line that floats for a moment
  while its finger is steered (35 fF), kicked it to 1.34 V, and the unit drain
  rose 260 mV. Grouped tracks, vss shields between groups, one riser column and
  grouped mirror legs brought it to 2.2 to 3.2% at typical.

Mode change: fingers 2 to 5 cut for 100 ns at ss, -40 C
  At slow_mos_low_res the extracted core read 5.6%. The gate drivers of
  fingers 2 to 5 charge the dump-side gates through two regular-Vt pfets in
  series from the output's rail, and with 1 V across them at ss, -40 C they
  barely conduct, so both cascodes of those fingers were off for about
  100 ns. The unit drains fell to 0.12 V, the devices went into triode and
  drew 0.6 uA each from the gate line. lvt pfets (L = 0.35) in the gate
  drivers bring it to 1.17% (third attempt of mode_change_excursion).

Mode change: the cascode bias sagging under the steered gates
  The remaining excursion on the extracted core follows the cascode bias. The
  newly steered gates take their charge from their output's rail, which
  refills from ibias, and ibias (3.6 pF on a 1 uA diode with 300 kohm of
  degeneration) sags 17 mV and recovers over about a microsecond. The other
  outputs' rails follow it through their 0.15 us filters, their unit drains
  fall 12 mV, and at slow, -40 C, where each unit device keeps only 0.1 V
  across it, they lose 1.2% for about 1 us. Four times the rail capacitance
  did not help. 10 pF more on ibias read 0.8% in a probe of the extracted
  netlist, but the wider capacitor array broke the drawn block's wiring (LVS
  refused three resistor ends) and was taken out again. 11.4 pF of moscaps on
  ibias in the converter gave 0.91% at slow_mos_low_res but 1.29% at slow,
  where iout_b, the neighbour of iout_a in the drawn row, moves 1% within
  0.1 us while iout_d moves 0.4%, which points at coupling in the drawn
  cascode block; it also slowed start-up at slow to 31 us, and was taken out
  again. Best figure on the
  extracted core, after the three attempts above: 1.17% at slow_mos_low_res,
  1.16% at slow, 1.04% at fast, 0.80% at typical and 0.67% at
  fast_mos_high_res (``signoff sim signoff/rodwell_bias.toml modechange``
  at each corner). The figure of the whole run is in the datasheet.

Drawn comparator: drops of two rows meeting in one channel
  The first drawn comparator shared one met2 channel between the sources and
  drains of both nfet rows, and another between the gates of the upper nfet
  row and of the pfets. Drops from facing devices at the same x met, which
  shorted the pair's drains together and the inputs of the logic inverters
  to their outputs, and LVS refused the block (``signoff run
  signoff/rodwell_comparator.toml --only drc,lvs``). Every row now has
  channels of its own, and the nets that two rows share rise on met3.

Drawn comparator: via2 pads beside via1 pads
  A riser's via2 pad, 0.37 um square on a 0.3 um track, stood 0.04 um from a
  via1 pad of the same track, and the notch between them failed m2.2 in both
  DRC decks (same run). The via2 pads on the tracks keep to the track's
  width.

Drawn comparator and start-up: contacts off the grid
  Tap bars whose ends were sums of device heights centred their contact rows
  on a 2.5 nm point, and the KLayout deck refused 1,024 licon and mcon
  vertices of the comparator and 248 of the start-up (x.1b, same run on each
  block). Row bases, row positions and risers are rounded up to 10 nm.

Switch lines side by side in the drawn source block
  The first drawn rodwell_source raised mode_change_excursion at typical from
  0.80% (source block as schematic) to 1.21%, as spikes of about 10 ns on
  iout_b to iout_d when iout_a changed direction. Its switch lines ran in one
  sorted group of tracks and risers, so each line of iout_a lay beside one of
  the next output (s0on beside s1b 30 fF, pina beside pinb 18 fF, dumpa
  beside dumpb 17 fF). An edge pulled the next output's held-off pin switch
  gate on for a moment, and its finger kicked that pin. Grounding the
  coupling capacitors in a probe of the extracted netlist gave 0.77%. The
  lines of each output now form a group with a vss shield before it, and the
  risers are spaced by group, which leaves at most 2.3 fF between two
  outputs' lines and reads 0.77% at typical.

Source block: tap ends outside both implants
  The ntap bars between the units of the source block's second row were
  drawn from their upper end down, and the tap bar function grew its n+
  implant box from the first end given toward the second. Each such bar's
  implant therefore stopped 0.125 um short of its lower end, which left 0.4 x
  0.125 um of tap under neither nsdm nor psdm at 27 places in rodwell_source
  and in the macro (psdm.9, diffusion and tap must lie under nsdm or psdm).
  The kit's KLayout deck that the sign-off runs has no rule for it, so its
  drc passed. The function now orders the ends first, so the implant extends
  0.125 um past both ends of every bar. A KLayout count of diffusion and tap
  outside both implants, run on every drawn cell and the macro after
  ``make layout``, finds none; the other blocks' shapes are unchanged, and
  the source block's extracted netlist is the same as before.

Macro: supply straps sharing a column
  The first macro placed each block's met5 supply strap at the lowest free
  site over its supply metal. The converter's vdd and vss tracks run side by
  side, so both straps landed at one x and their via stacks merged, which
  failed via4.1_b and m3.2 in the KLayout deck and would have shorted vdd
  to vss on met5 (``signoff run signoff/rodwell_macro.toml --only drc``).
  Straps now keep their own columns, a supply rail on met3 that reaches the
  block's lower edge is carried straight down, and the signal pins keep
  clear of every strap.

Macro: two grid functions in the layout script
  With every block in one script, the comparator's snap (up to the next
  10 nm) replaced the converter's (to the nearest 5 nm), which moved the
  converter's string strips 5 nm off their own p+ implant boxes, and the
  converter failed psdm.1 at 38 places (``signoff run
  signoff/rodwell_converter.toml --only drc``). The comparator's function is
  now snap_up, and every block passes DRC and LVS again. The same slip
  came back with the cascode's riser pitch: the comparator's RISER_PITCH of
  0.8 um replaced the cascode's 0.9 um, which left its grounded met1 between
  the gate risers 0.11 um from the riser vias (m1.2 at 33 places, ``signoff
  run signoff/rodwell_cascode.toml --only drc``). The comparator's constant
  is now ROW_RISER_PITCH.

Macro: the trim transient stalled at the relay edge
  On the macro's own flat extraction the trim bench stopped at 462 us, where
  the tester relay closes on iout_a and the other outputs are switched,
  with a timestep too small on iout_b. The same deck runs on the blocks'
  extractions, and the sparse solver takes the macro with the same code and
  error (12 and 0.813% at typical, ngspice run by hand on the failing deck),
  in about 115 s rather than about 40 s. The macro's configuration sets the
  sparse solver for its one run.

Mode change: neighbouring gate risers and the rail's own sag
  The third attempt's figure on the extracted core was not the sag of ibias
  alone. At slow, iout_b moved +1.34% for about 30 ns when iout_a turned off,
  while iout_d moved 0.5%. The sixteen gate lines rise from the lower tracks
  to the upper ones in one column at 0.6 um pitch, and neighbouring risers
  couple by 3 to 8 fF. While a pin gate floats, waiting for its slow
  pull-down, the rising dump gate beside it kicked it up by 120 mV, and the
  unit drains of iout_a followed by 100 mV. When the pin gate was pulled
  down they fell 160 mV within 20 ns, and in the extracted mirror each of
  those drains couples by 1.4 to 2.7 fF to the unit source of iout_b, so
  iout_b's units briefly conducted more. Removing the couplings between gate
  lines from the extracted netlist left 0.41% for that event. The risers now
  sit at 0.9 um pitch with grounded met1 between them and beside the ibias
  riser, which gave 0.74% at slow but 1.21% at slow_mos_low_res and 1.08% at
  fast. There the other outputs fell about 0.2 us after iout_a turned on. The
  newly charged pin gates pulled their own 1 pF rail down by 86 mV, the unit
  devices of iout_a went into triode, and the gate line and ibias sagged
  with them. Four times the rail capacitance had not helped in the third
  attempt because the riser spike was larger. Each rail now has 3.6 pF of
  MiM, two plates of 30 x 30 um like the bias capacitor, placed in the free
  room beside it, which cuts the rail's own sag to about a quarter. The
  block is 5.1 um wider, from the riser pitch. Figures on the extracted core
  (fourth attempt, ``signoff sim signoff/rodwell_bias.toml modechange
  --corner C --samples 0``): 0.60% at typical, 0.66% at slow, 0.38% at
  fast, 0.58% at slow_mos_low_res and 0.44% at fast_mos_high_res. ibias now
  charges about 10 pF more from its 1 uA at power-up, so the startup bench
  at slow reads 26.5 us sinking and 35.0 us sourcing, 12 us more than
  before, against 50 us.
