# rodwell-bias

rodwell-bias is a trimmed current reference IP on SKY130 with four cascoded
outputs, iout_a to iout_d. Each output is off, sinks to vss or sources from
vdd, and carries 1 uA or 5 uA by the range pin. A V-to-I converter turns the
bandgap's 1.2 V into 5 uA through a 5-bit trimmed res_high_po string. A PMOS
copy of that current feeds a ratioed, source-degenerated nfet_01v8_lvt mirror
whose reference leg runs at 2.5 times the current density of its 25 unit legs
of 1 uA, so the PTAT difference of the gate voltages cancels the unit
resistors' temperature coefficient. Twenty unit legs are the sink fingers,
five an output. The other five are feeders: four draw 4 uA from a PMOS
reference of four units, whose 20 fingers are the sourcing range, and one
biases the PMOS cascodes. Every finger is steered between its pin and a dump
(vdd for a sink finger, vss for a source finger), so no unit device leaves
weak inversion when an output turns on, turns off or reverses; only range
cuts fingers 2 to 5. At test, an on-chip clocked comparator and a
SystemVerilog SAR find the trim code at 27 C and 1.8 V on iout_a, and a
tester fuses it into the trim pins.

```
 vbg -> OTA -> pass pfet -> trim string (code0..4, half) -> vss      5 uA = vbg / R_string
         ^        |   \___________________ top ___|
         fb       +-- iref 5 uA --> reference leg (2 devices, R_ref) --+ ngate
                  +-- ibias 1 uA -> nmos cascode bias                  |
                  +-- isense 1 uA -> start-up (pulls pgate down)       v
                        unit legs, 25 x 1 uA, R_unit 229 kohm each
                          |                               |
          20 sink fingers, nmos cascode pairs       5 feeders, cascoded
          pin or vdd by sink0..3, range             4 uA into pref, 1 uA into pbias
                          |                               |
                          |              pmos reference (4 units) and cascode bias
                          |              20 source fingers, pin or vss by source0..3, range
                          |                               |
                        iout_a, iout_b, iout_c, iout_d (each off, sink or source)
 iout_a, trim_ref -> comparator -> rodwell_trim (SAR, mode decoder) -> code0..4, half, range,
                                                                        sink0..3, source0..3
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vbg | analog in | 1.2 V from the bandgap |
| iout_a to iout_d | analog | sink to vss or source from vdd, 1 uA (range low) or 5 uA (range high); high impedance when off |
| en[3:0] | digital in | output on (bit 0 is iout_a) |
| src[3:0] | digital in | 1 sources from vdd, 0 sinks to vss |
| range | digital in | 0 for 1 uA, 1 for 5 uA, every output |
| rst_n | digital in | power-on reset, clears the SAR and its result |
| trim[4:0] | digital in | fused code, used while trim_en is low |
| trim_en | digital in | trim mode, started by its rising edge on trim_clk |
| trim_clk | digital in | tester clock, 50 kHz |
| trim_ref | analog in | 0.8 V comparison level |
| trim_code[4:0], trim_done | digital out | SAR result, held after trim_en falls |

rodwell_trim decodes the mode pins into one sink line and one source line
an output and the range line, which the analog blocks take through inverter
pairs at vdd.

| trim_en | en[n] | src[n] | Output n | sink[n] | source[n] |
|---|---|---|---|---|---|
| 0 | 0 | x | off, high impedance | 0 | 0 |
| 0 | 1 | 0 | sinks 1 or 5 uA by range | 1 | 0 |
| 0 | 1 | 1 | sources 1 or 5 uA by range | 0 | 1 |
| 1 | x | x | iout_a sinks 5 uA, iout_b to iout_d off | 1 for iout_a | 0 |

While trim_en is high the range line is forced high as well, whatever the
range pin says. An output that is off dumps both of its first fingers (and
all five in the 5 uA range), so it draws 2 uA (10 uA) from vdd.

For a trim, iout_a is tied through 200 kohm (0.1%) to a 1.8 V tester rail and
trim_en is raised. trim_en must stay high until trim_done is asserted, about
15 clock cycles (300 us) later. A trim_en that falls earlier aborts the search
with comp_en and trim_done low. The search stops on trim_en itself in the
cycle that it falls, so trim_en is timed like a synchronous input and must not change close
to a rising trim_clk edge. The flow's constraints let it arrive up to 4 us
after one, and the trim bench moves it 5 us before one. trim_done is low from the rising edge of
trim_en until the new result is ready, so a second trim never shows the old
result as done. The tester then fuses trim_code into trim[4:0] and drops
trim_en. During trim the half-step segment of the string is shorted, and in
normal mode it is in circuit, which centres the one-sided SAR result within
half a step.

## Results

Every row of the specification is met on all four outputs, sinking and
sourcing, and every configuration in signoff/ ends SIGNOFF PASS. The figures
below are those of the whole `make test` named in doc/datasheet.rst (its run
R1 and the blocks' runs beside it), which gives every row with its
conditions, its least, typical and largest figure, the schematic figure
beside the extracted one, the supply current in every mode and the
characteristic curves. All six blocks are drawn by layout/core.py, and every
row of the whole circuit simulates all six extracted (capacitance only), so
the view "extracted blocks" means the whole circuit with every block as
drawn. The macro's own configuration trims the whole circuit once more on
the extraction of the assembled macro. The corners are those of the locked
limits, typical (tt, 27 C, 1.8 V), slow (ss, -40 C, 1.62 V, res and cap
high) and fast (ff, 125 C, 1.98 V, res and cap low), and two of the
project's own that pair the transistors against the resistors:
slow_mos_low_res (ss, -40 C, 1.62 V, res and cap low) and fast_mos_high_res
(ff, 125 C, 1.98 V, res and cap high). Start-up is counted from the end of
the 10 us supply ramp. mode_change_excursion is measured with the switched
output held at 0.9 V; a switched output whose pin swings with its load moves
the other outputs by more than 1%.

| Row | Limit | Worst figure | Where | View | Run |
|---|---|---|---|---|---|
| function_typical | at most 3 % | 0.8123 % | typical | extracted blocks | R1 |
| function_corners | at most 3 % | 0.9491 % | slow | extracted blocks | R1 |
| trimmed_error | at most 3 % | 1.483 % | slow temp=27 vdd=1.8 sample 24 | extracted blocks | R1 |
| drift | at most 5 % | 1.626 % | fast_mos_high_res | extracted blocks | R1 |
| line | at most 2 % | 0.1118 % | fast | extracted blocks | R1 |
| output_resistance | at least 50 Mohm | 1508 Mohm | slow temp=125 | extracted blocks | R1 |
| compliance | at most 1 % | 0.04118 % | slow | extracted blocks | R1 |
| startup | at most 50 us | 39.62 us | fast_mos_high_res vdd=1.62 | extracted blocks | R1 |
| stability | at least 50 deg | 61.27 deg | fast | extracted blocks | R1 |
| supply_current | at most 30 uA | 26.7 uA | typical | extracted blocks | R1 |
| comparator_offset | sigma at most 3 mV | 1.487 mV | fast temp=27 vdd=1.8, sigma of 30 samples | extracted blocks | R1 |
| model_agreement | at most 1 % | 0.6901 % | fast | model against the whole circuit | R1 |
| logic_bench | at most 0 | 0 | typical | RTL in Icarus | R1 |
| logic_reset | at most 0 | 0 | typical | RTL in Icarus | R1 |
| flow_setup_slack | at least 0 ns | 11996 ns | typical | routed rodwell_trim | R1 |
| flow_hold_slack | at least 0 ns | 0.11 ns | typical | routed rodwell_trim | R1 |
| flow_routing | at most 0 | 0 | typical | routed rodwell_trim | R1 |
| flow_derate | at least 5 % | 5 % | typical | routed rodwell_trim | R1 |
| off_leakage | at most 1 nA | 0.5949 nA | fast | extracted blocks | R1 |
| mode_change_settle | at most 20 us | 10.4 us | fast_mos_high_res | extracted blocks | R1 |
| mode_change_excursion | at most 1 % | 0.6503 % | slow | extracted blocks | R1 |
| startup_final | at most 8.15 % | 2.451 % | fast_mos_high_res vdd=1.62 | extracted blocks | R1 |
| trim_code_margin | at least 3 and at most 28 | 4 to 27 | slow_mos_low_res | extracted blocks | R1 |
| source_function | at most 3 % | 0.8279 % | slow | extracted blocks | R1 |
| source_trimmed_error | at most 3 % | 1.467 % | typical temp=27 vdd=1.8 sample 9 | extracted blocks | R1 |
| source_drift | at most 5 % | 1.597 % | fast_mos_high_res | extracted blocks | R1 |
| source_line | at most 2 % | 0.05616 % | fast_mos_high_res | extracted blocks | R1 |
| source_output_resistance | at least 50 Mohm | 1022 Mohm | slow temp=125 | extracted blocks | R1 |
| source_compliance | at most 1 % | 0.05451 % | slow | extracted blocks | R1 |
| source_startup | at most 50 us | 47.55 us | fast_mos_high_res vdd=1.62 | extracted blocks | R1 |
| source_startup_final | at most 8.15 % | 2.437 % | fast_mos_high_res vdd=1.62 | extracted blocks | R1 |
| source_copy | sigma at most 0.3 % | 0.2043 % | fast, sigma of 30 samples | extracted blocks | R1 |
| loop_dc_phase (mismatch) | at most 90 deg | 0.002087 deg | fast sample 18 | extracted blocks | M |
| drift_mismatch (mismatch) | at most 5 % | 1.638 % | slow sample 10 | extracted blocks | M |
| source_drift_mismatch (mismatch) | at most 5 % | 1.621 % | slow sample 10 | extracted blocks | M |
| cascode_rout (rodwell_cascode) | at least 50 Mohm | 1739 Mohm | slow temp=125 | extracted block | R2 |
| comparator_offset (rodwell_comparator) | sigma at most 3 mV | 1.487 mV | fast temp=27 vdd=1.8, sigma of 30 samples | extracted block | R3 |
| comparator_systematic_offset (rodwell_comparator) | at least -1 and at most 1 mV | 0.375 to 0.525 mV | fast temp=27 vdd=1.8 | extracted block | R3 |
| copy_ratio (rodwell_converter) | sigma at most 0.3 % | 0.2418 % | slow, sigma of 30 samples | extracted block | R4 |
| macro_trim (rodwell_macro) | at most 3 % | 0.8123 % | typical | extracted macro | R5 |
| unit_copy (rodwell_mirror) | sigma at most 0.5 % | 0.441 % | slow, sigma of 30 samples | extracted block | R6 |
| source_copy (rodwell_source) | sigma at most 0.3 % | 0.2043 % | fast, sigma of 30 samples | extracted block | R7 |
| startup_release (rodwell_startup) | at most 1 nA | 0.03769 nA | fast | extracted block | R8 |
| drc, lvs and pex (every block and the macro) | no error, match | no error, match | | drawn | R2 to R8 |
| faults | each caught | 6 of 6 | | see Planted faults | R1, R6 |

The project's rows are its own, in signoff/rodwell_bias.toml, the analog
configurations of the blocks and the macro, and benches/mismatch.toml, and
hold cases that the locked rows do not reach, the sourcing range among them.
Stretch rows are printed and gate nothing. In the 5 uA range the supply
current reaches 59.0 uA with every output off, since each dumps its five
fingers. The runs are those named in doc/datasheet.rst: R1 is the whole
circuit's configuration, R2 to R8 the configurations of rodwell_cascode,
rodwell_comparator, rodwell_converter, the macro, rodwell_mirror,
rodwell_source and rodwell_startup, and M the recorded `make mismatch`.

The trim bench runs the whole circuit in ngspice with the SAR logic in Icarus
through d_cosim. The range pin is held low through the search and the mode
pins ask for another mode, so the logic itself must force iout_a sinking
5 uA and the other outputs off. The fused code is latched from trim_code on
trim_done, trim_en is dropped, a tester relay holds iout_a at 0.9 V, and
every output is measured in both ranges sinking and then sourcing.

The crossings of the ranges (slow and cold at 1.98 V, fast and hot at
1.62 V, and transistors against resistors at both temperature ends) were run
outside CI with `make crossings` on the two-output design. Their figures and
trim codes are in the document Crossings of the ranges; they have not been
rerun on the four outputs, and signoff/pending says so.

The figures above come from the whole .ci/run on a clean clone of commit
b3d524e with an empty HOME, which took 487 minutes of CPU (user time) in
75 minutes 53 s of wall time on this 8-core machine, with nothing else
running. Every configuration in signoff/ ended SIGNOFF PASS there, and
doc/datasheet.rst is that run's `make datasheet`.

## Model

model/rodwell_bias_model.sv is a real-number SystemVerilog model of the four
pin currents, written as the design's equations: the string and R_ref
resistors with their first- and second-order coefficients, the PMOS copy
ratio k_copy, the mirror's source difference D (a PTAT term that grows with
ln(I_ref / 5 uA), plus a linear term), the supply slope, the range fingers,
the PMOS ratio k_p of the sourcing range and the off state. An output sinks
fingers(range) times the unit current, sources k_p times that, and carries
nothing when off.

The model bench (benches/model.py) takes every parameter from block
simulations at the corner it runs, and fits nothing to the whole circuit:
the resistor pieces alone at -40, 27 and 125 C, the string inside the
converter, k_copy and the supply slope from the converter feeding the mirror,
D from rodwell_mirror alone fed the converter's currents at codes 0, 16 and
31 with its drains held at the cascodes' source level, and k_p from
rodwell_source alone. It then trims the transistors by the DC search, gives
the model that code and half state, and compares the two at the trim code
and codes 0, 6, 24 and 31, at -40, 0, 27, 85 and 125 C, in both ranges,
sinking and sourcing, at 1.8 V and the corner's supply, and every output off
at the trim code. `make model-check` runs it at one corner.

## Trim logic and flow

rtl/rodwell_trim.sv holds the SAR and the mode decoder. In normal mode the
decoder gives sink = en & ~src and source = en & src for each output and
passes the range pin on; while trim_en is high it gives iout_a sinking in
the 5 uA range and the other outputs off, whatever en, src and range say. It
is checked by two benches in Icarus. The RTL testbench (tb/rodwell_trim_tb.sv,
`make rtl-test`) runs the SAR against a threshold and every mode. The logic
bench (tb/rodwell_logic_tb.sv, `make logic`) runs it around the model, with
the pin settling through the 200 kohm tester load, a comparator with an
offset of either sign and the 50 kHz trim_clk, and checks the fused code
against the model's best code for 148 parts at both ends of the range, in
the middle and within microvolts of a code boundary, aborts at every cycle of
the search, second trims, reset in the middle of a search, all 256
combinations of en and src in both ranges against the model, the override
during trim, mode pins changed at every cycle of a search, and that no output
ever has its sink and source lines high together. The reset test
(tb/rodwell_reset_tb.sv) counts outputs left X or Z after reset, with the
mode pins known, unknown and partly unknown. In normal mode a sink or source
line whose own en or src pin is unknown follows that pin, so it is listed by
the test and not counted; every other unknown bit counts.

flow/ takes rodwell_trim through the machine's stock OpenROAD flow for
sky130hd (`make flow`), with CORNERS = slow fast (ss_n40C_1v60 and
ff_n40C_1v95), a 5% derate, trim_clk at 50 kHz and every port constrained.
The mode decoder and its 16 pins need a 65 x 65 um die. flow/run.py reads the
flow's own reports and fails on any that is missing.

## Planted faults

Each is a patch in tests/faults/, applied by signoff to a copy of the
project, and must fail a row that passes without it.

| Fault | Where | Caught by |
|---|---|---|
| iref_four_units: the reference leg's PMOS copy has four units, not five | rodwell_converter (drawn, with build = make layout) | trim_code_margin |
| comparator_output_inverted: the output buffer is driven from hold, not holdb | rodwell_comparator (drawn, with build = make layout) | function_typical |
| pmos_reference_three_units: the PMOS reference of the sourcing range has three units, not four | rodwell_source (drawn, with build = make layout) | source_function, every sourcing output about 34% high |
| steering_one_phase: the dump-side gate driver of finger 1 of iout_a takes the pin side's lines | rodwell_cascode (drawn, with build = make layout) | function_typical |
| unit_leg_finger_short: leg b1 drawn with three fingers | layout/core.py | lvs of rodwell_mirror (W=30 in the layout, 40 in the schematic) |
| sar_polarity: the SAR keeps a bit on the inverse of comp_out | rtl/rodwell_trim.sv | logic_bench |

Every circuit fault sits in a drawn block, so each patches the block's
schematic and layout/core.py together and `make layout` draws the same slip.
LVS still matches under each of them, so a row of the specification catches
it, not LVS; only unit_leg_finger_short, a slip of the layout alone, is
caught by LVS. layout/core.py places and wires the cascode block from the
devices and nets of ip/rodwell_cascode.spice.

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole circuit trimmed by its own logic at the typical corner, printing the code and every output in both ranges, sinking and sourcing |
| `make layout` | draws the six blocks and the macro, with its LEF, into build/layout |
| `make pex` | extracts the blocks and the macro (capacitance only) into build/extracted |
| `make test` | what CI runs: the layout, the RTL testbench, the tests of the benches' measurement code, `signoff run` on every configuration in signoff/, the datasheet, and the pending list |

`make trim` runs the trim bench at the three corners with its mismatch
samples, `make crossings` runs every bench once at the crossings of the
ranges, and `make rtl-test` runs the SAR's own testbench. `make model-check`
compares the model with the transistors at one corner (CORNER=slow for
another), `make logic` runs the logic bench and the reset test, and
`make flow` the OpenROAD flow. `make datasheet` writes doc/datasheet.rst and
its plots from the last whole run in build/signoff, running the model for the
long sweeps. Four sweeps run outside CI and are recorded:

| Command | What it records |
|---|---|
| `make mismatch` | the project's own mismatch rows of the whole circuit (loop_dc_phase, drift_mismatch and its stretch, source_drift_mismatch), 30 samples a corner, from benches/mismatch.toml into doc/mismatch_values.csv |
| `make schematic` | every bench on the schematic at every corner without mismatch, into doc/schematic_values.csv, the datasheet's schematic column |
| `make crossings` | every bench at the six crossings of the ranges, into doc/crossings.rst |
| `make vbg-down` | the outputs with vbg held at 0 V at nine corners, quoted in the datasheet |

The mismatch rows of the project left CI when every block came to be
simulated extracted: one trim run at typical took 42 s of CPU with every
block extracted against 14 s on the schematic (ngspice run alone on the
deck that signoff wrote), and with their 150 runs make test would pass
30 minutes. The
specification's own mismatch rows (trimmed_error and its sourcing twin,
comparator_offset) and every other row stay in CI.
ip/rodwell_mirror.py and ip/rodwell_source.py type out the two regular
netlists beside them.

## Sign-off

The project needs the `signoff` command, installed on the machine, which runs
the benches at the locked corners and holds each figure to the locked limits
(`signoff help` describes it). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints. That list also names every part of the
specification that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one block a file, rodwell_bias.spice (the analog top), and the scripts that type out the mirror and source netlists |
| rtl | rodwell_trim.sv (SAR, code multiplexer and mode decoder) and its d_cosim wrapper |
| model | rodwell_bias_model.sv, the real-number model of the pin currents |
| tb | the SAR's own testbench, the logic bench around the model and the reset test |
| flow | the OpenROAD configuration, constraints and script of rodwell_trim |
| layout | core.py, the klayout.db script of the six blocks, and top.py, which places them in the macro and writes its LEF |
| benches | the ngspice decks, their shared fixture, the DC trim search, the model and logic benches, and the crossings' configuration |
| signoff | the models configuration of the whole circuit, the copied limits, one analog configuration a drawn block and one for the macro, and the pending list |
| tests | tests of the benches', flow's and datasheet's measurement code, with their stand-in inputs, and the planted faults |
| doc | the datasheet and its generator with its recorded schematic sweep, design review table, design failures, crossings of the ranges and their generator, and the plots |

## Drawn IP

layout/core.py draws every block with klayout.db, one cell a block. The
devices are the kit's own, made by Magic's device generators, and the script
places and wires them on fixed tracks. layout/top.py reads the six blocks'
GDS and places them in one macro, rodwell_bias.

| Block | Drawing |
|---|---|
| rodwell_converter | the OTA's input pair and its load each as a common-centroid quad with dummies; the PMOS copies (pass, iref, ibias, isense) as two fingers of W=50 L=20 a unit in two common-centroid rows, the second turned end for end, with dummies at both ends; the tail-bias copies with their interleaved degeneration strips; the string's body and step strips in one array with dummy strips; the Miller capacitor (MiM) and its nulling strip; switches and inverters in their own row; ptap guard ring |
| rodwell_startup | the sense pair (xsense, xcompare) between two dummies with the pgate pull-down (xkick) beside them, the four-device pull-up stack in its nwell above; vdd and vss on met4 straps across the block |
| rodwell_comparator | the input pair as a cross-coupled quad with dummies, the StrongARM latch mirrored about one centre line, the logic apart; vdd and vss on met4 straps |
| rodwell_mirror | 27 devices of four W=10 L=2 fingers in one common-centroid array with the reference pair at the centre and the four outputs' legs and the feeders placed symmetrically about it, a dummy at the end of every row; the res_high_po strips of the 25 legs and R_ref in one interleaved array with dummy strips; the res_generic_po pieces of R_ref in their own array with dummies; six MiM plates on the gate line; ptap guard ring |
| rodwell_cascode | the 20 steering pairs interleaved by output and the five feeder cascodes in one row between dummies, each pair's sources joined in the middle and taken up to met4 for the mirror's legs; the bias diode and its strips beside them; gate drivers, inverters and the output rails with their MiM outside the matched row, grounded met1 between the gate risers and vss shields between the gate lines and the logic tracks; ptap guard ring |
| rodwell_source | the PMOS reference of four units and the 20 output fingers in one common-centroid array with dummies, each unit two W=30 L=5 halves, their degeneration strips interleaved as in the mirror; the cascodes and switch pairs by output, each output's switch lines in a group of their own behind a vss shield; nwell ring |

Every block passes the kit's KLayout DRC deck and Magic's full rules with no
error, and LVS (Magic and netgen) matches, in its own configuration in
signoff/. Each block's ports are labelled at its edge on met2 or above, so
that the macro reaches them on straight straps. `make layout` writes the
GDS of the blocks and the macro, with the macro's LEF, under build/layout,
and `make pex` the extracted netlists. Neither is committed. The pictures in
doc are drawn from the GDS by `layout/core.py --png` and
`layout/top.py --png`.

### The macro

layout/top.py places the blocks in one row of columns: the start-up above
the comparator, then the converter, then the cascode block with the mirror
turned over above it, then the source block. Each port leaves its block
sideways on a straight strap to a met3 column in the gap beside it, which
runs down to one met4 track a net in the channel below the blocks. The
cascode's 25 leg ports rise on met4 straight into the mirror's drain tracks.
Each block's vdd and vss reach a vss ring (met1) and a vdd ring (met2) around
the macro, on met5 straps or on the block's own met3 rail carried straight
down. Every pin is a met3 rectangle on the lower edge. The LEF abstract,
build/layout/rodwell_bias.lef, is a CLASS BLOCK with its pins and every
other piece of metal (li1 to met5) as obstructions.
signoff/rodwell_macro.toml lists the macro's top cell alone, so its DRC, LVS
and extraction see the wiring between the blocks, and its one row trims the
whole circuit on the macro's own extraction at typical.

| Pin | Layer | Function |
|---|---|---|
| vdd, vss | met3, 1 um | supply, from the rings |
| vbg | met3 | 1.2 V from the bandgap |
| iout_a to iout_d | met3 | the four outputs |
| range, sink0 to sink3, source0 to source3 | met3 | decoded mode lines from rodwell_trim |
| code0 to code4, half | met3 | trim code from rodwell_trim |
| trim_ref | met3 | 0.8 V comparison level |
| comp_clk, comp_en, comp_out | met3 | comparator clock, enable and decision, to and from rodwell_trim |

The macro is 1292.6 x 497.2 um (0.643 mm2), as `make layout` draws it; most of
its area is the converter's and the source block's resistor arrays.

### Metal in series with the resistors

Extraction is capacitance only, so the metal in series with the degeneration
and string resistors is estimated from the drawn track lengths rather than
simulated. Each shifts the output by a fixed amount that the trim removes,
and with about 3900 ppm/K for the metal moves the drift by the amounts below.

| Path | Metal | Share | Drift at 125 C |
|---|---|---|---|
| R_ref (mirror) | about 100 ohm on 1.5 um tracks, 60 ohm of it in the seven jumpers of the res_generic_po chain | 0.25% of R_ref | under 0.1% |
| unit leg (mirror) | about 250 ohm | 0.11% of R_unit | under 0.1% with R_ref |
| string at code 31 (converter) | about 140 ohm: 82 in the 34 strip jumpers, 45 in the vss return | 0.04% of 325 kohm | about 0.02% |
| string at code 0 (converter) | about 120 ohm, besides the switches' 49 ohm each in the schematic | 0.06% of 185 kohm | about 0.02% |
| tail-bias strips (converter) | about 150 ohm a chain | 0.04% of 360 kohm | negligible |
| PMOS unit leg (source) | 284 to 446 ohm, reference units 294 ohm on average | 0.13 to 0.20% of 226 kohm | under 0.03%, from the 35 to 150 ohm between reference and finger |
| common vdd feed (source) | about 165 ohm carrying the 25 uA of the strips, 4 mV shared by reference and fingers | none | none |

## Departures from the specification's description

Two departures are forced by the kit. Both were run as variants, outside CI,
with the drift bench at the three locked corners (``signoff sim
signoff/rodwell_bias.toml drift``, no mismatch), on the sources before the
trim string was widened, where the design gave 1.31%, 1.53% and 1.07% at
typical, slow and fast.

| Departure | Variant as the description has it | Its drift at typical, slow, fast |
|---|---|---|
| The mirror's reference leg runs at 2.5 times the unit legs' current density (two unit devices at 5 uA) | equal density: five unit devices on R_ref = R_unit / 5, all res_high_po | 5.39%, 5.43%, 5.30%, over the 5% limit |
| The string is all res_high_po and the res_generic_po share sits in R_ref | a quarter of the string body in res_generic_po, R_ref all res_high_po | 3.65%, 4.00%, 3.23% |

With equal density the ratio of the mirror is flat in temperature and the
output drifts like V/R of res_high_po. A res_generic_po share in the string
only steepens the fall of V/R, while in R_ref it raises the PTAT slope of P.

## Departures from the plan

The converter has separate fb (the OTA's feedback input) and top (the string
top) ports, which the analog top ties together, so that the loop bench can open
the loop at the OTA input without changing the block. The mirror's reference
resistor is about 75% res_generic_po, because the simulated gate-voltage
difference of the mirror is 28 mV rather than 33 mV. The trim_ref pin is loaded
with 10 pF in every bench, like the iout_a pin, which balances the comparator's
kickback.

The OTA's tail-bias copies are twelve units wide (W=48, L=2) with 360 kohm
of res_high_po in each source, about 0.17 V of drop, and carry about 0.47 uA
each rather than 1 uA. That holds the inner loop through pgate, the copies,
the tail and the load diode to a gain of 0.27 to 0.37 without mismatch, where
90 mV of degeneration left 0.53 at fast.

The trim step is 4.44 kohm of string, an output step of about 1.4% rather
than 1.1%. The kit's MOS corners also move the poly sheets, so a slow part
with low resistors and a fast part with high ones are 16% high and 20% low at
mid code, and the 31 steps must span both with three codes to spare.

The PMOS units of the sourcing range are W 60, L 5 (W*L 300 um2, W/L 12)
rather than W/L 40 or more. At W 90, L 2 a unit has only 0.18 V of Vsg at
fast, 125 C, the reference's cascode leaves saturation and k_p reads 1.0058.
Each reference unit has the fingers' lvt cascode in its drain, so that
reference and fingers see the same drain voltage.

The mirror's gate line carries 10.8 pF of MiM in the mirror and 23 pF of lvt
moscaps in the converter, on its iref port, and every output has a bias rail
of its own for its cascode gates (153 kohm from ibias and 1 pF). Steering an
output's fingers still couples charge into both lines, which the plan's
steering alone was to avoid (Design failures, "Mode change").

The cascode block's layout is placed and wired from the devices and nets of
its schematic, so its LVS checks the drawing and not a second, independent
entry of the circuit.
