# rodwell-bias

rodwell-bias is a trimmed sink-current reference IP on SKY130. Two cascoded
outputs (iout_a, iout_b) each sink 1 uA or 5 uA, chosen by the range pin. A
V-to-I converter turns the bandgap's 1.2 V into 5 uA through a 5-bit trimmed
res_high_po string. A PMOS copy of that current feeds a ratioed,
source-degenerated nfet_01v8_lvt mirror whose reference leg runs at 2.5 times
the current density of its ten 1 uA unit legs, so the PTAT difference of the
gate voltages cancels the unit resistors' temperature coefficient. The unit
legs are cascoded, and the range pin switches fingers 2 to 5 of each output.
At test, an on-chip clocked comparator and a SystemVerilog SAR find the trim
code at 27 C and 1.8 V, and a tester fuses it into the trim pins.

```
 vbg -> OTA -> pass pfet -> trim string (code0..4, half) -> vss      5 uA = vbg / R_string
         ^        |   \___________________ top ___|
         |        |
         fb       +-- iref 5 uA --> reference leg (2 devices, R_ref) --+ ngate
                  +-- ibias 1 uA -> cascode bias                       |
                  +-- isense 1 uA -> start-up (pulls pgate down)       v
                                  unit legs, 10 x 1 uA, R_unit 229 kohm each
                                  cascodes, fingers 2-5 switched by range
                                        |                 |
                                     iout_a            iout_b
 iout_a, trim_ref -> comparator -> rodwell_trim (SAR) -> code0..4, half, range
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vbg | analog in | 1.2 V from the bandgap |
| iout_a, iout_b | analog out | sink 1 uA (range low) or 5 uA (range high), 0.45 V to vdd |
| range | digital in | 0 for 1 uA, 1 for 5 uA, both outputs; forced to 5 uA while trim_en is high |
| rst_n | digital in | power-on reset, clears the SAR and its result |
| trim[4:0] | digital in | fused code, used while trim_en is low |
| trim_en | digital in | trim mode, started by its rising edge on trim_clk |
| trim_clk | digital in | tester clock, 50 kHz |
| trim_ref | analog in | 0.8 V comparison level |
| trim_code[4:0], trim_done | digital out | SAR result, held after trim_en falls |

For a trim, iout_a is tied through 200 kohm (0.1%) to a 1.8 V tester rail and
trim_en is raised. trim_en must stay high until trim_done is asserted, about
15 clock cycles (300 us) later. A trim_en that falls earlier aborts the search
with comp_en and trim_done low. trim_done is low from the rising edge of
trim_en until the new result is ready, so a second trim never shows the old
result as done. The tester then fuses trim_code into trim[4:0] and drops
trim_en. During trim the half-step segment of the string is shorted, and in
normal mode it is in circuit, which centres the one-sided SAR result within
half a step.

## Results

Figures of the whole `signoff run signoff/rodwell_bias.toml`, run on the
schematic of every block (no block is drawn yet), with the corners of the
locked limits: typical (tt, 27 C, 1.8 V), slow (ss, -40 C, 1.62 V, res and
cap high) and fast (ff, 125 C, 1.98 V, res and cap low). Every figure below
comes from that whole run on the sources of this commit (report in
build/signoff/rodwell_bias/report.json), and every one is from the schematic.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical | at most 3% | 0.088% | typical |
| function_corners | at most 3% | 0.548% | fast |
| trimmed_error | at most 3% | 1.233% | fast at 27 C and 1.8 V, mismatch sample 24 of 30 |
| drift | at most 5% (stretch 3%) | 1.524% | slow |
| line | at most 2% | 0.247% | fast |
| output_resistance | at least 50 Mohm (stretch 200) | 1545 Mohm | slow at 125 C |
| compliance | at most 1% | 0.042% | slow |
| startup | at most 50 us | 0.75 us | typical at 1.62 V |
| startup_final (project row) | at most 8.15% | 1.29% | fast at 1.62 V |
| stability | at least 50 deg | 62.4 deg | fast |
| supply_current | at most 30 uA | 16.05 uA | typical |
| comparator_offset | sigma at most 3 mV | 1.49 mV | fast at 27 C and 1.8 V, 30 samples |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | pending |

Drift, line, output resistance and compliance are specified on the extracted
layout. They run on the schematic until the core is drawn, and the pending
list says so.

The trim bench runs the whole circuit in ngspice with the SAR logic in Icarus
through d_cosim. The range pin is held low through the search, so the logic
itself must force the 5 uA range. The fused code is latched from trim_code on
trim_done, trim_en is dropped, and both outputs are measured in both ranges.
Over the 30 mismatch samples at 27 C and 1.8 V the fused codes are 10 to 14
at typical, 4 to 7 at slow and 23 to 27 at fast, so no sample reaches an end
code. At the unfused code (16) the outputs are -13.8% to +11.2% off target
across those samples.

CPU time on this 8-core machine: one trim run (slow corner, one mismatch
sample) takes 6.7 s, and the whole `signoff run` takes 17 minutes of CPU in
2 minutes 15 s of wall time.

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole circuit trimmed by its own logic at the typical corner, printing the code and both outputs in both ranges |
| `make test` | what CI runs: the RTL testbench, the tests of the benches' measurement code, then `signoff run` on every configuration in signoff/, and the pending list |

`make trim` runs the trim bench at the three corners with its mismatch
samples, and `make rtl-test` runs the SAR's own testbench.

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
| ip | one block a file, and rodwell_bias.spice, the analog top |
| rtl | rodwell_trim.sv (SAR and code multiplexer) and its d_cosim wrapper |
| tb | the SAR's self-checking testbench |
| benches | the ngspice decks, their shared fixture and the DC trim search |
| signoff | the configuration, the copied limits and the pending list |
| tests | tests of the benches' measurement code, with their stand-in netlists |
| doc | design review table and design failures |

## Departures from the plan

The converter has separate fb (the OTA's feedback input) and top (the string
top) ports, which the analog top ties together, so that the loop bench can open
the loop at the OTA input without changing the block. The mirror's reference
resistor is about 75% res_generic_po, because the simulated gate-voltage
difference of the mirror is 28 mV rather than 33 mV. The trim_ref pin is loaded
with 10 pF in every bench, like the iout_a pin, which balances the comparator's
kickback.
