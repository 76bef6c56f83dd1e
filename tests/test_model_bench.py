import csv
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the bench as a module; its folder is not a package, and a plain import of "model" would find model/
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TEMPS = (-40.0, 27.0, 125.0)

# figures of the recorded run (signoff sim signoff/rodwell_bias.toml model --corner typical)
RECORDED = dict(error_pct=0.6147, code=12, vbg_v=1.2, t0_c=27, a_high_ppm=502.0194, b_high_ppm=1.208778,
                a_generic_ppm=891.6, b_generic_ppm=0.8443, r_body0_kohm=185.3494, r_step0_kohm=4.433954,
                k_copy=1.013265, r_ref_high0_kohm=9.550943, r_ref_generic0_kohm=30.70912, r_unit0_kohm=229.2226,
                d0_mv=27.62481, d1_uv=-39.19371, d2_mv=1.197846, s_line_pct=-0.47444, k_p=0.9999869)
RECORDED_WORST = "out_31_180_27_1_sink_b"

FAKE_NGSPICE = """#!{python}
import json, os, sys
from pathlib import Path

stem = Path(sys.argv[-1]).stem
recorded = Path(os.environ["FAKE_CASES"], f"model_typical_{{stem}}")
log = recorded.with_suffix(".log").read_text()
notes = recorded.with_suffix(".err").read_text()
edits = [edit for edit in json.loads(os.environ.get("FAKE_EDIT", "[]")) if edit["stem"] == stem]
for edit in edits:
    if "name" in edit:
        lines = []
        for line in log.splitlines():
            if line.split(" = ")[0] == edit["name"]:
                if edit["value"] is None:
                    continue
                line = edit["name"] + " = " + edit["value"]
            lines.append(line)
        if "\\n".join(lines) + "\\n" == log:
            sys.exit("fake ngspice: " + edit["name"] + " is not in " + stem + ".log")
        log = "\\n".join(lines) + "\\n"
    log += edit.get("append", "")
    notes += edit.get("stderr", "")
sys.stdout.write(log)
sys.stderr.write(notes)
sys.exit(max([edit.get("rc", 0) for edit in edits], default=0))
"""


def tempco(r0, a, b):
    return {temp: r0 * (1 + a * (temp - 27) + b * (temp - 27) ** 2) for temp in TEMPS}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


# resistor fits

@pytest.mark.parametrize("r0, a, b", [(38203.77, 502.0e-6, 1.21e-6), (3838.64, -891.6e-6, 2.5e-6)])
def test_fit_tempco_known_coefficients(r0, a, b):
    fitted = bench.fit_tempco(tempco(r0, a, b))
    assert fitted == pytest.approx((r0, a, b), rel=1e-9)


def test_fit_tempco_any_order_of_points():
    points = tempco(40e3, 500e-6, 1.2e-6)
    reversed_points = dict(reversed(list(points.items())))
    assert bench.fit_tempco(reversed_points) == pytest.approx(bench.fit_tempco(points), rel=1e-12)


@pytest.mark.parametrize("points", [{-40.0: 39e3, 125.0: 42e3}, {-40.0: 39e3, 27.0: 0.0, 125.0: 42e3}],
                         ids=["two_points", "zero_resistance"])
def test_fit_tempco_refuses(points):
    with pytest.raises(bench.BenchError):
        bench.fit_tempco(points)


# fit of the source difference

def difference(d0, d1, d2, temp, iref):
    return (d0 + d2 * math.log(iref / 5e-6)) * (temp + 273.15) / 300.15 + d1 * (temp - 27)


def test_fit_difference_on_its_surface():
    d0, d1, d2 = 27.4e-3, -37.8e-6, 1.2e-3
    points = [(temp, iref, difference(d0, d1, d2, temp, iref), drop * share)
              for temp, drop in ((-40.0, 0.24), (27.0, 0.23), (125.0, 0.21))
              for iref, share in ((6.6e-6, 1.0), (4.7e-6, 0.9), (3.7e-6, 0.8))]
    assert bench.fit_difference(points) == pytest.approx((d0, d1, d2), rel=1e-9)


def test_fit_difference_weighted_by_drop():
    # the two clashing points at 27 C and 5 uA meet at their mean weighted by 1/drop^2, 27.6 mV, where an
    # unweighted mean would give 28.5 mV; the other two points then fix D1 and D2 exactly
    points = [(27.0, 5e-6, 0.027, 0.2), (27.0, 5e-6, 0.030, 0.4), (125.0, 5e-6, 0.036, 0.25),
              (27.0, 2.5e-6, 0.025, 0.3)]
    d0, d1, d2 = bench.fit_difference(points)
    assert d0 == pytest.approx(0.0276, rel=1e-9)
    assert d1 == pytest.approx((0.036 - 0.0276 * 398.15 / 300.15) / 98, rel=1e-9)
    assert d2 == pytest.approx((0.025 - 0.0276) / math.log(0.5), rel=1e-9)


@pytest.mark.parametrize("points", [
    [(27.0, 5e-6, 0.027, 0.2), (27.0, 4e-6, 0.028, 0.3), (27.0, 6e-6, 0.026, 0.25)],
    [(-40.0, 5e-6, 0.027, 0.2), (27.0, 5e-6, 0.028, 0.3), (125.0, 5e-6, 0.026, 0.25)],
], ids=["one_temperature", "one_reference_current"])
def test_fit_difference_refuses(points):
    with pytest.raises(bench.BenchError):
        bench.fit_difference(points)


# worst case

@pytest.mark.parametrize("cases, expected, where", [
    ([("a", 1.004e-6, 1.0e-6, None), ("b", 0.991e-6, 1.0e-6, None)], 0.9, "b"),
    ([("b", 0.991e-6, 1.0e-6, None), ("a", 1.004e-6, 1.0e-6, None)], 0.9, "b"),
    ([("a", 1.012e-6, 1.0e-6, None), ("b", 4.98e-6, 5.0e-6, None)], 1.2, "a"),
    ([("b", 4.98e-6, 5.0e-6, None), ("a", 1.012e-6, 1.0e-6, None)], 1.2, "a"),
    ([("a", -1.012e-6, -1.0e-6, None), ("b", -4.98e-6, -5.0e-6, None)], 1.2, "a"),
    ([("b", -4.98e-6, -5.0e-6, None), ("a", -1.012e-6, -1.0e-6, None)], 1.2, "a"),
], ids=["negative_last", "negative_first", "positive_first", "positive_last", "sourcing_first",
        "sourcing_last"])
def test_worst_error_largest_either_sign(cases, expected, where):
    error, worst = bench.worst_error(cases)
    assert error == pytest.approx(expected, rel=1e-9)
    assert worst == where


@pytest.mark.parametrize("cases, expected, where", [
    ([("on", 1.004e-6, 1.0e-6, None), ("off", 0.0, 2e-9, 1e-7)], 2.0, "off"),
    ([("off", 0.0, 2e-9, 1e-7), ("on", 1.004e-6, 1.0e-6, None)], 2.0, "off"),
    ([("on", 1.004e-6, 1.0e-6, None), ("off", 0.0, -3e-9, 1e-6)], 0.4, "on"),
    ([("off", 0.0, -3e-9, 1e-6), ("on", 1.004e-6, 1.0e-6, None)], 0.4, "on"),
    ([("on", 1.001e-6, 1.0e-6, None), ("off", 0.0, -3e-9, 1e-6)], 0.3, "off"),
], ids=["off_worse_last", "off_worse_first", "on_worse_last", "on_worse_first", "off_sourcing"])
def test_worst_error_off_against_on_current(cases, expected, where):
    error, worst = bench.worst_error(cases)
    assert error == pytest.approx(expected, rel=1e-9)
    assert worst == where


@pytest.mark.parametrize("case", [
    ("a", 1e-6, 0.0, None),
    ("a", 1e-6, -1e-6, None),
    ("a", -1e-6, 1e-6, None),
    ("a", math.nan, 1e-6, None),
    ("a", 1e-6, math.inf, None),
    ("a", 1e-9, 0.0, 1e-6),
    ("a", 0.0, 1e-12, 0.0),
    ("a", 0.0, math.nan, 1e-6),
], ids=["no_current", "sinks_against_sourcing", "sources_against_sinking", "model_nan", "transistors_inf",
        "off_model_carries", "off_no_on_current", "off_transistors_nan"])
@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_worst_error_refuses(case, first):
    good = ("b", 1e-6, 1e-6, None)
    with pytest.raises(bench.BenchError):
        bench.worst_error([case, good] if first else [good, case])


def test_worst_error_nothing_compared():
    with pytest.raises(bench.BenchError):
        bench.worst_error([])


# model equations

MODEL_CASE = dict(VBG=1.2, T0=27.0, A_HIGH=1e-3, B_HIGH=1e-6, A_GENERIC=2e-3, B_GENERIC=0.0, R_BODY0=200e3,
                  R_STEP0=4e3, K_COPY=1.02, R_REF_HIGH0=10e3, R_REF_GENERIC0=30e3, R_UNIT0=230e3, D0=0.025,
                  D1=-20e-6, D2=2e-3, S_LINE=0.01, K_P=0.95)


def hand_unit(steps):
    # MODEL_CASE at 2.0 V and 127 C, 100 K above T0: res_high_po at 1.11, res_generic_po at 1.2
    high, generic = 1 + 0.1 + 0.01, 1 + 0.2
    iref = 1.02 * 1.2 / ((200e3 + steps * 4e3) * high)
    source_difference = (0.025 + 2e-3 * math.log(iref / 5e-6)) * 400.15 / 300.15 - 20e-6 * 100
    return (iref * (10e3 * high + 30e3 * generic) + source_difference) / (230e3 * high) * (1 + 0.01 * 0.2)


MODEL_POINTS = [(0, 1, "sink", 20.5, 5.0), (1, 1, "sink", 20.0, 5.0), (0, 0, "sink", 20.5, 1.0),
                (0, 1, "source", 20.5, -4.75), (1, 0, "source", 20.0, -0.95), (0, 1, "off", 20.5, 0.0)]
MODEL_IDS = ["sink_half_in_5ua", "sink_half_shorted_5ua", "sink_half_in_1ua", "source_half_in_5ua",
             "source_half_shorted_1ua", "off"]


@pytest.mark.parametrize("half, range_, mode, steps, factor", MODEL_POINTS, ids=MODEL_IDS)
def test_pin_current_hand_computed(half, range_, mode, steps, factor):
    current = bench.pin_current(MODEL_CASE, 2.0, 127.0, 20, half, range_, mode)
    assert current == pytest.approx(factor * hand_unit(steps), rel=1e-12, abs=0.0)


def test_reference_current_hand_computed():
    assert bench.reference_current(MODEL_CASE, 127.0, 20, 0) == pytest.approx(1.02 * 1.2 / (282e3 * 1.11), rel=1e-12)


# parameters from the block simulations

KNOWN = dict(VBG=1.2, T0=27.0, A_HIGH=502e-6, B_HIGH=1.21e-6, A_GENERIC=891.6e-6, B_GENERIC=0.844e-6,
             R_BODY0=185e3, R_STEP0=4.4e3, K_COPY=1.0126, R_REF_HIGH0=9.5e3, R_REF_GENERIC0=30.7e3,
             R_UNIT0=229.2e3, D0=27.4e-3, D1=-37.8e-6, D2=1.2e-3, S_LINE=-4.9e-3, K_P=0.985)
STRUCTURE = dict(unit=dict(count=6), ref_high=dict(count=4), ref_generic=dict(count=8))


def known_block_figures():
    # measurements made up from KNOWN with the model's equations, half step in
    def high(temp):
        return 1 + 502e-6 * (temp - 27) + 1.21e-6 * (temp - 27) ** 2

    def generic(temp):
        return 1 + 891.6e-6 * (temp - 27) + 0.844e-6 * (temp - 27) ** 2

    def iref(temp, code):
        return 1.0126 * 1.2 / ((185e3 + (code + 0.5) * 4.4e3) * high(temp))

    def unit(vdd, temp, code):
        current = iref(temp, code)
        offset = (27.4e-3 + 1.2e-3 * math.log(current / 5e-6)) * (temp + 273.15) / 300.15 - 37.8e-6 * (temp - 27)
        r_ref = 9.5e3 * high(temp) + 30.7e3 * generic(temp)
        return (current * r_ref + offset) / (229.2e3 * high(temp)) * (1 - 4.9e-3 * (vdd - 1.8))

    pieces = dict(unit=tempco(229.2e3 / 6, 502e-6, 1.21e-6), ref_high=tempco(9.5e3 * 4, 502e-6, 1.21e-6),
                  generic=tempco(30.7e3 / 8, 891.6e-6, 0.844e-6))
    string = {0: 185e3, 31: 185e3 + 31 * 4.4e3}
    converter = {(code, temp, 1.8): (iref(temp, code), unit(1.8, temp, code)) for code in (0, 16, 31) for temp in TEMPS}
    converter |= {(16, 27.0, vdd): (iref(27.0, 16), unit(vdd, 27.0, 16)) for vdd in (1.62, 1.98)}
    mirror = {(code, temp): (iref(temp, code), unit(1.8, temp, code)) for code in (0, 16, 31) for temp in TEMPS}
    return pieces, string, converter, mirror


def test_parameters_known_answer():
    pieces, string, converter, mirror = known_block_figures()
    values = bench.parameters(STRUCTURE, pieces, string, 1.2, converter, mirror, 0.985)
    assert sorted(values) == sorted(KNOWN)
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-7, abs=1e-15), name


def test_parameters_any_order_of_points():
    pieces, string, converter, mirror = known_block_figures()
    forward = bench.parameters(STRUCTURE, pieces, string, 1.2, converter, mirror, 0.985)
    backward = bench.parameters(STRUCTURE, pieces, string, 1.2, dict(reversed(list(converter.items()))),
                                dict(reversed(list(mirror.items()))), 0.985)
    for name, value in forward.items():
        assert backward[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name


def test_parameters_copy_ratio_follows_iref():
    # a copy built from four units instead of five gives four fifths of the copy ratio
    pieces, string, converter, mirror = known_block_figures()
    five = bench.parameters(STRUCTURE, pieces, string, 1.2, converter, mirror, 1.0)
    iref, unit = converter[(16, 27.0, 1.8)]
    converter[(16, 27.0, 1.8)] = (0.8 * iref, unit)
    four = bench.parameters(STRUCTURE, pieces, string, 1.2, converter, mirror, 1.0)
    assert four["K_COPY"] / five["K_COPY"] == pytest.approx(0.8, rel=1e-12)


def test_parameters_refuse_garbled_mirror():
    pieces, string, converter, mirror = known_block_figures()
    mirror[(16, 27.0)] = (mirror[(16, 27.0)][0], math.nan)
    with pytest.raises(bench.BenchError):
        bench.parameters(STRUCTURE, pieces, string, 1.2, converter, mirror, 1.0)


# block figures read from the runs

def block_runs():
    runs = dict(converter={"converter_16_27_180_iref": 4.7e-6, "converter_16_27_180_unit": 0.95e-6},
                mirror={"mirror_16_27_temp": 27.0, "mirror_16_27_iref": 4.7002e-6, "mirror_16_27_unit": 0.94e-6},
                source={"source_cold_temp": -40.0, "source_room_temp": 27.0, "source_hot_temp": 125.0,
                        "source_room_pref": 4.0e-6, "source_room_a": 0.9e-6, "source_room_b": 1.0e-6,
                        "source_room_c": 1.1e-6, "source_room_d": 1.2e-6})
    return runs, [(16, 27.0, 1.8)], {(16, 27.0): 4.7e-6}


def test_block_figures_known():
    # the fingers' mean over a quarter of the reference: 1.05 uA against 1 uA
    converter, mirror, source = bench.block_figures(*block_runs())
    assert converter == {(16, 27.0, 1.8): (4.7e-6, 0.95e-6)}
    assert mirror == {(16, 27.0): (4.7002e-6, 0.94e-6)}
    assert source == pytest.approx(1.05, rel=1e-12)


@pytest.mark.parametrize("stem, name, value", [
    ("mirror", "mirror_16_27_iref", 4.66e-6),
    ("mirror", "mirror_16_27_temp", 125.0),
    ("source", "source_room_pref", 6e-6),
    ("source", "source_room_pref", 2e-6),
    ("source", "source_room_c", -1.1e-6),
    ("source", "source_hot_temp", 27.0),
], ids=["mirror_not_fed", "mirror_stale", "source_reference_high", "source_reference_low", "finger_sinks",
        "source_stale"])
def test_block_figures_refuse(stem, name, value):
    runs, points, currents = block_runs()
    runs[stem][name] = value
    with pytest.raises(bench.BenchError):
        bench.block_figures(runs, points, currents)


# resistor pieces read from the mirror's schematic

def test_mirror_structure_counts_and_sizes():
    structure = bench.mirror_structure((CASES / "model_mirror.spice").read_text())
    found = {part: (piece["count"], piece["joined"], piece["w"], piece["l"]) for part, piece in structure.items()}
    assert found == dict(ref_high=(3, "parallel", 0.69, 50.0), ref_generic=(5, "series", 1.0, 40.0),
                         unit=(4, "series", 0.69, 70.0))


@pytest.mark.parametrize("old, new", [
    ("xrg3 g3 g2 sky130_fd_pr__res_generic_po w=1 l=40", "xrg3 g3 g2 sky130_fd_pr__res_generic_po w=1 l=41"),
    ("xrg3 g3 g2", "xrg3 g3 g9"),
    ("xrr3 rref sref", "xrr3 rref vss"),
    ("xra1_1 sa1 sa1_1 vss sky130_fd_pr__res_high_po w=0.69 l=70", "xra1_1 sa1 sa1_1 vss sky130_fd_pr__res_high_po l=70"),
], ids=["sizes_differ", "chain_broken", "not_parallel", "no_width"])
def test_mirror_structure_refuses(old, new):
    text = (CASES / "model_mirror.spice").read_text()
    assert old in text
    with pytest.raises(bench.BenchError):
        bench.mirror_structure(text.replace(old, new))


# parsing of simulator output

def test_read_figures_known():
    log = "Note: a note\ncode = 12\nconverter_16_27_180_iref = 4.7035687659e-06\n  out_a = -1.5E+00  \nother = x\n"
    figures = bench.read_figures(log, ["code", "converter_16_27_180_iref", "out_a"], "log")
    assert figures == dict(code=12.0, converter_16_27_180_iref=4.7035687659e-06, out_a=-1.5)


@pytest.mark.parametrize("text", ["4.7036e-0.6", "nan", "inf", "", "1.2.3", "4.7036e-06 A"])
def test_read_figures_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(f"code = 12\nconverter_16_27_180_iref = {text}\n", ["code", "converter_16_27_180_iref"],
                           "log")


@pytest.mark.parametrize("log", [
    "code = 12\n",
    "code = 12\nconverter_16_27_180_iref = 5e-6\nconverter_16_27_180_iref = 5e-6\n",
    "code = 12\nconverter_16_27_180_iref = 5e-6\nError: no such vector vmeter_ref#branch\n",
    "code = 12\nconverter_16_27_180_iref = 5e-6\ndoAnalyses: iteration limit reached\nsimulation(s) aborted\n",
], ids=["missing", "twice", "error_line", "aborted"])
def test_read_figures_refuses(log):
    with pytest.raises(bench.BenchError):
        bench.read_figures(log, ["code", "converter_16_27_180_iref"], "log")


# the model in icarus

@pytest.mark.parametrize("half, range_, mode, steps, factor", MODEL_POINTS, ids=MODEL_IDS)
def test_model_hand_computed(tmp_path, half, range_, mode, steps, factor):
    tool("iverilog")
    currents = bench.run_model(MODEL_CASE, [(2.0, 127.0, 20, half, range_, mode)], tmp_path)
    assert currents[0] == pytest.approx((factor * hand_unit(steps),) * 4, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("name", ["D2", "K_P"])
def test_model_every_parameter_passed(tmp_path, name):
    tool("iverilog")
    partial = dict(MODEL_CASE)
    del partial[name]
    with pytest.raises(bench.BenchError):
        bench.run_model(partial, [(1.8, 27.0, 5, 0, 1, "sink")], tmp_path)


def test_model_each_output_and_unknown_controls(tmp_path):
    compiled = tmp_path / "unknown.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "model_unknown_code", "-o", str(compiled),
                    str(CASES / "model_unknown_code.sv"), str(ROOT / "model" / "rodwell_bias_model.sv")], check=True)
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, check=True)
    currents = {line.split()[0]: [float(value) for value in line.split()[1:]]
                for line in done.stdout.splitlines() if line.count(" ") == 4}
    default_k_p = float(re.search(r"parameter real K_P\s*=\s*(\S+?),?\s", (ROOT / "model" / "rodwell_bias_model.sv")
                                  .read_text())[1])

    # a sinks, b sources, c and d are off
    sinking, sourcing, off_c, off_d = currents["known_code"]
    assert 4e-6 < sinking < 6e-6
    assert sourcing == pytest.approx(-default_k_p * sinking, rel=1e-6)
    assert (off_c, off_d) == (0.0, 0.0)

    # d with both lines high, then the whole model with an unknown code or range; an output that is off
    # carries nothing whatever the code
    assert currents["both_lines"][:3] == currents["known_code"][:3]
    assert math.isnan(currents["both_lines"][3])
    for label in ("unknown_code", "floating_range"):
        assert [math.isnan(value) for value in currents[label]] == [True, True, False, True], label
        assert currents[label][2] == 0.0
    unknown_sink = currents["unknown_sink"]
    assert math.isnan(unknown_sink[0]) and math.isnan(unknown_sink[3])
    assert unknown_sink[1:3] == currents["known_code"][1:3]


# the whole script on the recorded ngspice output of a typical run

def run_script(tmp_path, *edits, environment=None):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* stand-in header\n")
    (tmp_path / "cells.spice").write_text("* stand-in cells\n")
    (tmp_path / "run").mkdir(exist_ok=True)

    variables = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_CASES=str(CASES),
                     FAKE_EDIT=json.dumps(edits), SIGNOFF_DIR=str(tmp_path / "run"),
                     SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                     SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VBG="1.2")
    variables |= {name: value.format(tmp=tmp_path, bin=folder) if isinstance(value, str) else value
                  for name, value in (environment or {}).items()}
    variables = {name: value for name, value in variables.items() if value is not None}
    done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=variables, capture_output=True,
                          text=True, timeout=300)
    for notes in (tmp_path / "run").glob("*.err"):
        if "fake ngspice:" in notes.read_text():
            pytest.fail(notes.read_text().splitlines()[-1])
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def compared_case(tmp_path, label):
    with open(tmp_path / "run" / "model_cases.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["case"] == label]
    assert len(rows) == 1, label
    return float(rows[0]["model"]), float(rows[0]["transistors"])


def test_script_recorded_typical(tmp_path):
    tool("iverilog")
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures.keys() == RECORDED.keys()
    for name, value in RECORDED.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name
    assert f"largest error at {RECORDED_WORST}" in done.stderr


@pytest.mark.parametrize("stem, name, scale, label", [
    ("codes_high", "out_31_180_125_1_source_out_c", 1.05, "out_31_180_125_1_source_c"),
    ("codes_low", "out_6_180_0_0_sink_out_b", 1 / 1.03, "out_6_180_0_0_sink_b"),
    ("trimmed", "out_trim_180_27_0_off_out_d", 4e4, "out_trim_180_27_0_off_d"),
], ids=["source_low", "sink_high", "off_leaks"])
def test_script_finds_worst_case(tmp_path, stem, name, scale, label):
    # one transistor figure moved: the script must name that case and give its error, against the current
    # the output carries when on for an off output
    tool("iverilog")
    recorded = float(re.search(rf"^{name} = (\S+)$", (CASES / f"model_typical_{stem}.log").read_text(), re.M)[1])
    done, figures = run_script(tmp_path, dict(stem=stem, name=name, value=f"{recorded * scale:.10e}"))
    assert done.returncode == 0, done.stderr
    assert f"largest error at {label}" in done.stderr
    model, transistors = compared_case(tmp_path, label)
    if name.startswith("out_trim_180_27_0_off"):
        on_model, _ = compared_case(tmp_path, label.replace("_off_", "_sink_"))
        expected = 100 * abs(transistors) / on_model
    else:
        expected = 100 * abs(model / transistors - 1)
    assert expected > 2 * RECORDED["error_pct"]
    assert figures["error_pct"] == pytest.approx(expected, abs=1e-4)


BAD_RUNS = {
    "converter_garbled": [dict(stem="converter", name="converter_16_27_180_iref", value="4.70e-0.6")],
    "converter_missing": [dict(stem="converter", name="converter_31_125_180_unit", value=None)],
    "converter_stale_temperature": [dict(stem="converter", name="converter_0_m40_180_temp", value="2.7e+01")],
    "converter_stale_supply": [dict(stem="converter", name="converter_16_27_198_supply", value="1.8e+00")],
    "converter_no_current": [dict(stem="converter", name="converter_0_27_180_iref", value="0.0")],
    "converter_reversed_current": [dict(stem="converter", name="converter_0_27_180_iref", value="-6.4598636227e-06"),
                                   dict(stem="mirror", name="mirror_0_27_iref", value="-6.4598636227e-06")],
    "mirror_garbled": [dict(stem="mirror", name="mirror_16_27_unit", value="9.4e-07 A")],
    "mirror_missing": [dict(stem="mirror", name="mirror_31_125_iref", value=None)],
    "mirror_stale_temperature": [dict(stem="mirror", name="mirror_0_m40_temp", value="2.7e+01")],
    "mirror_not_fed": [dict(stem="mirror", name="mirror_16_27_iref", value="4.75e-06")],
    "pieces_garbled": [dict(stem="pieces", name="string_31", value="-")],
    "pieces_missing": [dict(stem="pieces", name="generic_hot", value=None)],
    "pieces_stale_temperature": [dict(stem="pieces", name="pieces_hot_temp", value="2.7e+01")],
    "pieces_stale_string": [dict(stem="pieces", name="string_31_temp", value="1.25e+02")],
    "pieces_negative": [dict(stem="pieces", name="unit_cold", value="-3.7126076614e+04")],
    "source_garbled": [dict(stem="source", name="source_room_b", value="1.0e-6.0")],
    "source_missing": [dict(stem="source", name="source_room_pref", value=None)],
    "source_stale_temperature": [dict(stem="source", name="source_cold_temp", value="2.7e+01")],
    "source_reference_high": [dict(stem="source", name="source_room_pref", value="8.0e-06")],
    "source_finger_sinks": [dict(stem="source", name="source_room_c", value="-1.0e-06")],
    "trimmed_missing_code": [dict(stem="trimmed", name="code", value=None)],
    "trimmed_code_out_of_range": [dict(stem="trimmed", name="code", value="32")],
    "trimmed_code_fraction": [dict(stem="trimmed", name="code", value="12.5")],
    "trimmed_garbled": [dict(stem="trimmed", name="out_trim_180_27_1_sink_out_c", value="nan")],
    "trimmed_missing": [dict(stem="trimmed", name="out_trim_180_85_1_source_out_a", value=None)],
    "trimmed_stale_temperature": [dict(stem="trimmed", name="out_trim_180_85_1_source_temp", value="2.7e+01")],
    "trimmed_off_ran_sinking": [dict(stem="trimmed", name="out_trim_180_27_0_off_sink", value="1.5e+01")],
    "trimmed_wrong_sign": [dict(stem="trimmed", name="out_trim_180_85_1_source_out_a", value="5.013545744e-06")],
    "codes_low_garbled": [dict(stem="codes_low", name="out_0_180_m40_0_sink_out_a", value="1.26E-0.6")],
    "codes_low_missing": [dict(stem="codes_low", name="out_6_180_125_1_source_out_d", value=None)],
    "codes_low_wrong_code": [dict(stem="codes_low", name="out_0_180_m40_0_sink_code", value="1.0e+00")],
    "codes_low_wrong_range": [dict(stem="codes_low", name="out_6_180_0_0_sink_range", value="1.0e+00")],
    "codes_low_wrong_sign": [dict(stem="codes_low", name="out_6_180_0_0_sink_out_b", value="-1.1195784687e-06")],
    "codes_high_garbled": [dict(stem="codes_high", name="out_31_180_125_1_source_out_b", value="inf")],
    "codes_high_missing": [dict(stem="codes_high", name="out_24_180_27_0_sink_temp", value=None)],
    "codes_high_stale_supply": [dict(stem="codes_high", name="out_31_180_125_1_source_supply", value="1.62e+00")],
    "codes_high_not_sourcing": [dict(stem="codes_high", name="out_31_180_125_1_source_source", value="0.0e+00")],
    "codes_high_no_current": [dict(stem="codes_high", name="out_31_180_125_1_source_out_a", value="0.0")],
    "codes_high_twice": [dict(stem="codes_high", append="out_24_180_27_0_sink_out_a = 1.0e-06\n")],
    "converter_exit": [dict(stem="converter", rc=1)],
    "mirror_exit": [dict(stem="mirror", rc=1)],
    "codes_high_exit": [dict(stem="codes_high", rc=139)],
    "pieces_error": [dict(stem="pieces", stderr="Error: unknown subckt: xconverter\n")],
    "trimmed_aborted": [dict(stem="trimmed", append="doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")],
}


@pytest.mark.parametrize("edits", BAD_RUNS.values(), ids=BAD_RUNS.keys())
def test_script_fails_on_bad_simulation(tmp_path, edits):
    done, figures = run_script(tmp_path, *edits)
    assert done.returncode != 0
    assert "error_pct" not in figures
    assert "model bench:" in done.stderr


BAD_ENVIRONMENTS = {
    "no_netlist": dict(SIGNOFF_NETLIST=None),
    "netlist_not_a_file": dict(SIGNOFF_NETLIST="{tmp}/absent.spice"),
    "no_header": dict(SIGNOFF_HEADER=None),
    "garbled_vbg": dict(SIGNOFF_VBG="1.2V"),
    "no_supply": dict(SIGNOFF_VDD=None),
    "other_supply": dict(SIGNOFF_VDD="1.62"),
    "no_ngspice": dict(PATH="{tmp}"),
    "no_iverilog": dict(PATH="{bin}"),
}


@pytest.mark.parametrize("environment", BAD_ENVIRONMENTS.values(), ids=BAD_ENVIRONMENTS.keys())
def test_script_fails_on_bad_environment(tmp_path, environment):
    done, figures = run_script(tmp_path, environment=environment)
    assert done.returncode != 0
    assert "error_pct" not in figures
    assert "model bench:" in done.stderr
