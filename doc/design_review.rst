Design review
=============

Six reviews of the plan and the circuit worked concrete cases through them. The
first found R1 to R9 before the design started, the second S1 to S4 while the
first circuit was built, and the third R10 to R15 on the first circuit and the
plan for the drawn core, the model and the faults. The fourth, L1 to L3, lists
what the logic bench and the model bench found when they first ran. The fifth,
R16 to R22, worked cases through the plan for four outputs with sinking,
sourcing and off modes, and the sixth, R23 to R29, through the drawn
four-output IP and the plan for start-up margin, precision and power-down.
Each fault is listed with the fix and the bench row or run that now covers
it, or is marked open until its part is built. Figures marked "whole run" come from the
``signoff run`` named in the README. The others come from block simulations
run while designing, outside CI, at the corner named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The code moves only P, so the output follows the string with a slope
       near 0.85. A string step of 1.15% covers an output ratio of 1.34
       against the 1.40 needed, and a fast part with low resistors ends on
       code 31 still 2 to 5% high.
     - Trimmed error and function at slow and fast would fail.
     - String step of 1.59% (R31/R0 = 1.49), and a string length that
       centres the range on the spread. Whole run: codes 4 to 7 (slow),
       10 to 14 (typical) and 23 to 27 (fast) over 30 mismatch samples.
     - trim bench prints ``code``. Rows trimmed_error (three corners, 30
       samples) and function_corners.
   * - R2
     - A moderate-inversion mirror device gives a 34% PTAT share that
       overshoots the resistor's coefficient.
     - Drift margin lost, stretch row missed.
     - Twelve nfet_01v8_lvt devices at W/L 20 in weak inversion, density
       ratio 2.5. In block simulation D is 28 mV and less than proportional
       to temperature, so R_ref carries about 75% res_generic_po to raise P's
       slope.
     - drift bench at every corner, rows drift and drift_stretch.
   * - R3
     - The PTAT share after trim depends on R_unit, so the residual differs
       between the resistor corners.
     - Drift margin.
     - Budgeted. Each corner is trimmed on its own before the sweep.
     - drift bench at slow and fast, each after its own DC trim.
   * - R4
     - Off cascodes in nfet_01v8_lvt leak 0.3 to 1% of 1 uA at ff, 125 C.
     - Drift margin, ten times its budget.
     - Regular-Vt nfet_01v8 cascodes at W/L 10 with L = 0.4 um, since a
       longer channel leaked more in these models. In block simulation the
       off-finger leakage is 0.063% of 1 uA at ff, 125 C.
     - drift bench at fast in the 1 uA range, row output_resistance.
   * - R5
     - PMOS copies of the pass device's size make every copy 5 uA.
     - Supply current over its limit.
     - 1 uA PMOS unit (pfet_01v8_lvt W = 12, L = 6), repeated.
     - supply bench, row supply_current.
   * - R6
     - At slow with high resistors the unit drop reaches 0.277 V and the
       output stack 0.477 V. A compliance bench that does not trim first
       hides it.
     - Compliance margin.
     - Every bench that measures an output trims first at 27 C and 1.8 V
       (``benches/trim_dc.ctl``). The cascode bias tracks the unit drop
       with the same resistor segments.
     - compliance bench at slow, -40 C, after trim.
   * - R7
     - A pass-gate dominant pole needs 50 to 150 pF.
     - Area.
     - 3.2 pF Miller MiM capacitor with a 19 kohm nulling resistor from
       pgate to the string top.
     - loop bench at every corner, row stability.
   * - R8
     - Phase margin falls from 27 C to slow, -40 C, cap high.
     - Stability at slow.
     - Designed at every corner. Whole run: the worst corner is fast
       (62 degrees), with 77 degrees at slow.
     - loop bench at every corner. startup bench at fast.
   * - R9
     - The SAR held in reset while trim_en is low clears trim_code when the
       tester leaves trim mode.
     - Every trim row fails through the bench.
     - rst_n alone clears the SAR. trim_code and trim_done are held after
       trim_en falls. The trim bench fuses trim_code on trim_done and then
       drops trim_en.
     - trim bench, and the RTL testbench tb/rodwell_trim_tb.sv, which
       checks the held result after trim_en falls.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the range pin low the output sinks 1 uA during trim, the pin
       sits near 1.6 V, every bit is rejected and a typical part is fused
       at code 0, about 18% high.
     - Wrong fused code on every 1 uA application.
     - ``rodwell_trim`` drives the cascode block's range input with
       range_pin OR trim_en.
     - trim bench, which holds the range pin low through the search, and
       the RTL testbench.
   * - S2
     - trim_en falling before the search ends leaves the SAR running on a
       string that no longer follows it, and trim_done rises on code 0 or
       31.
     - A false result reported as valid.
     - A low trim_en before completion aborts the search with comp_en and
       trim_done low. trim_en must stay high until trim_done. The logic
       bench later found that the synchronised trim_en alone left a window
       of two cycles (see the fourth review, L1).
     - RTL testbench tb/rodwell_trim_tb.sv (``make rtl-test``), and row
       logic_bench, whose bench aborts at every cycle of the search and two
       phases of the clock.
   * - S3
     - A start-up that never releases, or a stuck zero-current state,
       settles within 1% of its own final value and passes the settling
       row.
     - A dead part passes the start-up row.
     - The startup bench also prints each output's final error from its
       1 uA or 5 uA target in both ranges, bound at 8.15% (the trimmed and
       drift limits together).
     - row startup_final of the project's own configuration.
   * - S4
     - On a second trim, trim_done still shows the previous result for the
       two synchroniser cycles, so a tester that waits for trim_done fuses
       the old code.
     - Wrong fused code on a retrim.
     - trim_done is forced low combinationally from a rising trim_en until
       the new search completes, and held after trim_en falls.
     - RTL testbench tb/rodwell_trim_tb.sv (``make rtl-test``), and row
       logic_bench (second trims on a held result, L2).

Third review
------------

The first circuit was read as netlists and waveforms and run outside CI (the
loop bench over 30 mismatch samples at each corner, operating points at -40,
27 and 125 C), and the plan for the drawn core, the model and the faults was
then worked through case by case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The OTA tail is biased from PMOS copies of the pass current, which
       closes an inner positive loop of gain near one through the load
       diode. Opened at fb, about half of 30 mismatch samples at every
       corner showed a DC phase near -180 degrees while the crossover margin
       read 61 to 80 degrees.
     - Stability rests on an encirclement. The converter can latch when its
       gain collapses in start-up or a supply dip.
     - The tail-bias copies are twelve units wide with 360 kohm of
       res_high_po in each source (about 0.17 V), which holds the inner gain
       to 0.27 to 0.37 without mismatch and 0.08 to 0.53 over 30 samples,
       measured in block simulation with the copies' gates driven apart from
       pgate and the main loop held. 90 mV of drop left 0.53 at fast without
       mismatch.
     - loop bench prints ``dc_phase_deg`` over codes 0, 16 and 31. Row
       loop_dc_phase (30 samples, every corner) of the project's
       configuration.
   * - R11
     - A layout fault that swaps the drains of two identical unit legs
       leaves a netlist that netgen matches, and extraction is capacitance
       only, so no row moves.
     - A planted fault that cannot fail.
     - The layout fault must change topology or size, for example one unit
       device drawn with a finger fewer.
     - Fault unit_leg_finger_short (leg b1 drawn with three fingers) in the
       mirror's analog configuration, caught by its lvs item (W=40 in the
       schematic, W=30 in the layout).
   * - R12
     - Once the mirror is drawn, every row simulates its extracted netlist,
       so a patch to its schematic reaches no figure.
     - A circuit fault that cannot fail.
     - Circuit faults go into blocks that stay schematic (converter,
       comparator, start-up), one of them moving a figure of the model.
     - Fault iref_four_units (converter) fails row trim_code_margin with
       code 2 at typical, and the model bench's k_copy falls from 1.013 to
       0.81. Fault comparator_output_inverted (comparator) fails
       function_typical with code 31.
   * - R13
     - A tail biased from the degenerated mirror copies relative changes of
       iref with a gain near 0.9, so the inner loop stays near one.
     - R10 not fixed by that option.
     - Option dropped. The tail-bias copies are degenerated instead.
     - As R10.
   * - R14
     - Under a common gate with a shared body the mirror's source voltages
       differ by U_T ln 2.5, not n U_T ln 2.5, so the PTAT share is short of
       the one that cancels res_high_po, and a model that takes D from
       grounded-source Vgs is n times too large.
     - Drift margin, stretch drift, model agreement.
     - R_ref carries a res_generic_po share. The model is to take D in place
       as I_unit R_unit - I_ref R_ref.
     - drift bench at every corner, rows drift and drift_mismatch (30
       samples at slow and fast). The model bench takes D from the currents
       measured in the circuit, fitted over codes 0, the trim code and 31
       at -40, 27 and 125 C, and row model_agreement holds it at every
       corner.
   * - R15
     - One output step is larger than the 1% model limit, so a model that
       runs its own trim can land a code away from the transistors.
     - Model agreement fails by chance.
     - The model is given the transistors' code and half state and is also
       compared at codes 0 and 31.
     - model bench (benches/model.py), row model_agreement at every corner.

Fourth review
-------------

The logic bench (tb/rodwell_logic_tb.sv around the SAR and the model) and the
model bench were run against the RTL and the circuit as they stood, and their
first failures were worked back to the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - trim_en falling one or two cycles before the end of a search is
       still high behind the two-stage synchroniser. The SAR finishes on
       decisions taken while the string already follows trim[4:0], and
       trim_done rises with that code.
     - A false result reported as valid (2072 failures counted on the first
       run of the logic bench).
     - The search also stops on the raw trim_en, in the cycle that it falls.
     - row logic_bench.
   * - L2
     - A trim_en pulse across one or two rising clock edges after a held
       result shows the old result as done from the fall of trim_en until
       the synchronised start clears it.
     - The tester can fuse an old code.
     - The result is withdrawn at the first clock edge that sees a new
       trim_en.
     - row logic_bench.
   * - L3
     - D grows with the current in moderate inversion, 25.8 to 29.4 mV from
       code 31 to code 0 at typical and 27 C, so a D fitted at the trim code
       alone leaves 1.46% at code 31 at fast_mos_high_res.
     - model_agreement fails at the ends of the range.
     - D0 and D1 are fitted over codes 0, the trim code and 31 at three
       temperatures, weighted by each leg's drop.
     - row model_agreement, 0.58 to 0.74% at the five corners.

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The model bench fitted D to the whole circuit's unit currents at the
       codes and temperatures it then compared, so model.error_pct was partly
       a fit residual.
     - The row could not see a model that only fits.
     - D0, D1 and D2 (a term in ln(I_ref / 5 uA)) are fitted to rodwell_mirror
       alone, fed the converter's currents at codes 0, 16 and 31 and -40, 27
       and 125 C with its drains held. K_COPY and the supply slope come from
       the converter feeding the mirror, K_P from rodwell_source alone. The
       whole circuit is only compared, at the trim code and codes 0, 6, 24
       and 31, at -40, 0, 27, 85 and 125 C, both ranges, sinking and
       sourcing, at 1.8 V and the corner supply, and off.
     - row model_agreement at every corner.
   * - R17
     - About 220 ohm of straps sits in series with R_ref in the drawn mirror,
       and extraction is capacitance only, so metal's temperature coefficient
       adds drift that no simulation shows.
     - Minor, unseen drift.
     - Wide, short straps on the R_ref path in the redrawn mirror. The metal
       in series with every degeneration and string resistor of the drawn
       blocks (mirror, converter, cascode bias, source) is estimated from the
       drawn track lengths in the README (Drawn IP, "Metal in series with the
       resistors"); each stays under 0.25% of its resistor and under 0.1% of
       drift.
     - README's metal table; drift rows on the extracted blocks.
   * - R18
     - An output switched on or off by cutting its fingers takes its unit
       devices out of weak inversion and puts about 120 fC on the mirror's
       gate line, which moves every other output by 2% (1 uA range) to 15%
       (5 uA range).
     - Fails the mode-change rows.
     - Every finger is steered between its pin and a dump: an NMOS cascode
       pair to the pin or vdd, a PMOS switch pair to the pin or vss. Only
       range cuts fingers 2 to 5, and the feeders are always on. The steering
       still coupled 35 fC into the gate line (1.5% for 20 ns), so the line
       is decoupled by 23 pF of moscaps in the converter (Design failures,
       "Mode change").
     - rows mode_change_settle and mode_change_excursion at every corner;
       supply_current in every mode.
   * - R19
     - A pfet_01v8_lvt finger of 64 um2 has a copy sigma of 0.5%, and a W/L 2
       unit at slow, -40 C needs 0.50 to 0.56 V of stack against 0.45 V.
     - Source trimmed error and source compliance fail.
     - PMOS units of W 60, L 5 (300 um2). W/L is 12 rather than 40 or more,
       because a W/L 45 unit leaves its reference cascode out of saturation at
       fast, 125 C (k_p 1.0058); the compliance at slow, -40 C still holds
       with -0.058% at vdd - 0.45 V.
     - rows source_copy (sigma over 30 samples), source_trimmed_error and
       source_compliance.
   * - R20
     - A pfet_01v8_lvt at Vgs = 0 leaks 141 to 181 nA at fast, 125 C, so an off
       lvt finger would source a large part of 1 uA.
     - Fails off leakage and sink drift.
     - Every off element on an output path is regular-Vt: the PMOS fingers are
       switched by pfet_01v8 devices in series with their lvt cascodes, with
       one small shared drain on the pin.
     - row off_leakage at every corner; drift rows at fast.
   * - R21
     - Once a block is drawn, a circuit fault that patches only its schematic
       reaches no row.
     - The faults check fails.
     - Every block is drawn, so every circuit fault (iref_four_units,
       comparator_output_inverted, pmos_reference_three_units,
       steering_one_phase) patches its block's schematic and layout/core.py
       together, with build = "make layout". LVS matches under each, so a row
       catches it; only unit_leg_finger_short, a slip of the layout alone, is
       caught by LVS.
     - faults check in signoff/rodwell_bias.toml and rodwell_mirror.toml.
   * - R22
     - A fault that leaves the feeders on in sink-only mode only raises the
       supply current, well inside its limit.
     - A fault that cannot fail.
     - The feeders are always on by design. The planted faults are a PMOS
       reference of three units and a steering pair driven from one phase.
     - faults pmos_reference_three_units (row source_function) and
       steering_one_phase (row function_typical).

Sixth review
------------

The drawn four-output IP was read as netlists, layout pictures, the LEF and
start-up waveforms, and cases were worked through the plan for start-up
margin, precision and power-down. Power-down and the start-up aids are not
built, so the rows that need them are open. M1 is a condition of the
mode-change row found by a probe of the extracted IP.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The outputs carry almost nothing until the cascode bias ibias is up,
       and ibias charges its own MiM and the four output rails behind
       153 kohm from 1 uA, so source start-up is the slowest part.
     - Little margin at nominal; mismatch or a heavier extraction would fail
       the start-up rows.
     - Open: start-up aids for ibias with its rails, pbias, pref and ngate,
       each released completely, within 25 us at every corner.
     - rows startup and source_startup at every corner, 39.62 us and
       47.55 us at fast_mos_high_res, 1.62 V (whole run). Open: a start-up
       row over mismatch samples and a row for the aids' release.
   * - R24
     - In power-down the start-up's sense carries no current, so its kick
       device pulls pgate down against the power-down pull-up, and every
       start-up aid fights its own clamp the same way.
     - Supply in power-down missed by orders of magnitude.
     - Open: pd opens each aid's path, and the PMOS fingers' dump switches,
       with series regular-Vt switches released with the clamps.
     - Open: a supply-in-power-down row at every corner, with pd.
   * - R25
     - While the cascode rails are low, every unit device is in inversion
       with source and drain near vss. A fast ibias that opens the cascodes
       after ngate is up returns their channel charge onto ngate.
     - Every output overshoots at start-up and wake-up.
     - Open: the cascode bias and rails (and pbias) come up while ngate (and
       pref) is held near vss, then ngate is released. Today's slow ibias
       opens the cascodes gradually.
     - Open: start-up and wake-up benches that print the largest output
       over its final value, with the aids.
   * - R26
     - The output step is about 1.4% (README, Departures from the plan), so
       half a step leaves little of a tight trimmed-error goal for the
       comparator and the finger mismatch.
     - A trimmed-error goal near 1.2% is out of reach with five bits.
     - Five bits stay, as the specification fixes them. Open: a goal of
       1.3% over 30 samples a corner, and the step listed among the
       departures from the specification's description.
     - rows trimmed_error and source_trimmed_error, 1.483% and 1.467%
       against 3% (whole run). Open: the goal row.
   * - R27
     - The macro's LEF gives every pin but the supplies USE SIGNAL, the four
       outputs, vbg and trim_ref included, so an integrator's flow may
       buffer, tie or route an analog pin as logic.
     - Integration.
     - Digital pins are INPUT or OUTPUT, and vbg and trim_ref INPUT
       (layout/top.py). Open: USE ANALOG on iout_a to iout_d, vbg and
       trim_ref.
     - Open: the LEF read back by a short test.
   * - R28
     - The mismatch rows run outside CI, and their recording named a tree
       with uncommitted changes, so a later change to the circuit or layout
       would reach no recorded run.
     - Mismatch coverage could go stale unseen.
     - make mismatch is rerun on the submitted commit whenever ip/ or layout/
       changes, and its recording names that clean commit.
     - header of doc/mismatch_values.csv (sweep M of the datasheet).
   * - R29
     - Power-down by clamps alone leaves current through the lvt copies and
       units of the converter, the cascode block and the source block at
       fast, 125 C.
     - Supply in power-down over its 1 uA budget at fast, 125 C.
     - Open: regular-Vt series switches cut the paths through the lvt
       devices in power-down, and the power-down bench takes its current
       from a transient.
     - Open: the supply-in-power-down row at every corner.
   * - M1
     - The switched output's pin is held at 0.9 V; one swinging with its
       load couples through the layout into the others.
     - Over 1% on the others; no requirement binds it.
     - The condition is stated with the row.
     - row mode_change_excursion
