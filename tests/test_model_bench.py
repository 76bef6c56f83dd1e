import importlib.util
import json
import math
import os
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
RECORDED = dict(error_pct=0.6426, code=12, k_copy=1.012614, d0_mv=27.43114, d1_uv=-37.76982, r_step0_kohm=4.433954)

FAKE_NGSPICE = """#!{python}
import json, os, sys
from pathlib import Path

stem = Path(sys.argv[-1]).stem
log = Path(os.environ["FAKE_CASES"], f"model_typical_{{stem}}.log").read_text()
edit = json.loads(os.environ.get("FAKE_EDIT", "{{}}"))
if edit.get("stem") != stem:
    edit = {{}}
if "name" in edit:
    lines = []
    for line in log.splitlines():
        if line.split(" = ")[0] == edit["name"]:
            if edit["value"] is None:
                continue
            line = edit["name"] + " = " + edit["value"]
        lines.append(line)
    log = "\\n".join(lines) + "\\n"
sys.stdout.write(log)
sys.stderr.write(edit.get("stderr", ""))
sys.exit(edit.get("rc", 0))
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

def test_fit_difference_on_its_line():
    d0, d1 = 27.4e-3, -37.8e-6
    points = [(temp, d0 * (temp + 273.15) / 300.15 + d1 * (temp - 27), drop)
              for temp, drop in ((-40.0, 0.24), (27.0, 0.23), (125.0, 0.21), (27.0, 0.18))]
    assert bench.fit_difference(points) == pytest.approx((d0, d1), rel=1e-9)


def test_fit_difference_weighted_by_drop():
    # the line meets each temperature at the mean weighted by 1/drop^2: 27.6 mV at 27 C, where an
    # unweighted mean would give 28.5 mV
    points = [(27.0, 0.027, 0.2), (27.0, 0.030, 0.4), (125.0, 0.036, 0.25)]
    d0, d1 = bench.fit_difference(points)
    assert d0 == pytest.approx(0.0276, rel=1e-9)
    assert d1 == pytest.approx((0.036 - 0.0276 * 398.15 / 300.15) / 98, rel=1e-9)


def test_fit_difference_one_temperature():
    with pytest.raises(bench.BenchError):
        bench.fit_difference([(27.0, 0.027, 0.2), (27.0, 0.028, 0.3)])


# worst case

@pytest.mark.parametrize("cases, expected, where", [
    ([("a", 1.004, 1.0), ("b", 0.991, 1.0)], 0.9, "b"),
    ([("b", 0.991, 1.0), ("a", 1.004, 1.0)], 0.9, "b"),
    ([("a", 1.012e-6, 1.0e-6), ("b", 4.98e-6, 5.0e-6)], 1.2, "a"),
    ([("b", 4.98e-6, 5.0e-6), ("a", 1.012e-6, 1.0e-6)], 1.2, "a"),
], ids=["negative_last", "negative_first", "positive_first", "positive_last"])
def test_worst_error_largest_either_sign(cases, expected, where):
    error, worst = bench.worst_error(cases)
    assert error == pytest.approx(expected, rel=1e-9)
    assert worst == where


@pytest.mark.parametrize("case", [("a", 1e-6, 0.0), ("a", 1e-6, -1e-6), ("a", math.nan, 1e-6)],
                         ids=["no_current", "sourcing", "model_nan"])
def test_worst_error_refuses(case):
    with pytest.raises(bench.BenchError):
        bench.worst_error([("b", 1e-6, 1e-6), case])


# parameters from the block simulations

def test_parameters_known_answer():
    # measurements made up from known parameters with the model's equations, which the bench must return
    known = dict(VBG=1.2, T0=27.0, A_HIGH=502e-6, B_HIGH=1.21e-6, A_GENERIC=891.6e-6, B_GENERIC=0.844e-6,
                 R_BODY0=185e3, R_STEP0=4.4e3, K_COPY=1.0126, R_REF_HIGH0=9.5e3, R_REF_GENERIC0=30.7e3,
                 R_UNIT0=229.2e3, D0=27.4e-3, D1=-37.8e-6, S_LINE=-4.9e-3)
    structure = dict(unit=dict(count=6), ref_high=dict(count=4), ref_generic=dict(count=8))
    pieces = dict(unit=tempco(229.2e3 / 6, 502e-6, 1.21e-6), ref_high=tempco(9.5e3 * 4, 502e-6, 1.21e-6),
                  generic=tempco(30.7e3 / 8, 891.6e-6, 0.844e-6))
    string = {0: 185e3, 31: 185e3 + 31 * 4.4e3}
    code = 12

    def unit(vdd, temp, steps):
        high = 1 + 502e-6 * (temp - 27) + 1.21e-6 * (temp - 27) ** 2
        generic = 1 + 891.6e-6 * (temp - 27) + 0.844e-6 * (temp - 27) ** 2
        iref = 1.0126 * 1.2 / ((185e3 + (steps + 0.5) * 4.4e3) * high)
        difference = 27.4e-3 * (temp + 273.15) / 300.15 - 37.8e-6 * (temp - 27)
        return (iref * (9.5e3 * high + 30.7e3 * generic) + difference) / (229.2e3 * high) * (1 - 4.9e-3 * (vdd - 1.8))

    copy_current = 1.0126 * 1.2 / (185e3 + 12.5 * 4.4e3)
    units = {(steps, temp): unit(1.8, temp, steps) for steps in (code, 0, 31) for temp in TEMPS}
    line = {vdd: unit(vdd, 27, code) for vdd in (1.62, 1.8, 1.98)}
    values = bench.parameters(structure, pieces, string, code, copy_current, units, line, 1.2)
    assert sorted(values) == sorted(known)
    for name, value in known.items():
        assert values[name] == pytest.approx(value, rel=1e-7, abs=1e-15), name


def test_parameters_copy_ratio_follows_iref():
    # a copy built from four units instead of five gives four fifths of the copy ratio
    structure = dict(unit=dict(count=6), ref_high=dict(count=4), ref_generic=dict(count=8))
    pieces = dict(unit=tempco(38e3, 5e-4, 1e-6), ref_high=tempco(38e3, 5e-4, 1e-6), generic=tempco(3.8e3, 9e-4, 8e-7))
    string = {0: 185e3, 31: 322e3}
    units = {(steps, temp): 1e-6 for steps in (0, 31) for temp in TEMPS}
    line = {1.62: 1e-6, 1.8: 1e-6, 1.98: 1e-6}
    five = bench.parameters(structure, pieces, string, 10, 5e-6, units, line, 1.2)
    four = bench.parameters(structure, pieces, string, 10, 4e-6, units, line, 1.2)
    assert four["K_COPY"] / five["K_COPY"] == pytest.approx(0.8, rel=1e-12)
    assert five["K_COPY"] == pytest.approx(5e-6 * (185e3 + 10.5 * (322e3 - 185e3) / 31) / 1.2, rel=1e-12)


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
    log = "Note: a note\ncode = 12\nfit_trim_room_iref = 5.0468004239e-06\n  out_a = -1.5E+00  \nother = x\n"
    figures = bench.read_figures(log, ["code", "fit_trim_room_iref", "out_a"], "log")
    assert figures == dict(code=12.0, fit_trim_room_iref=5.0468004239e-06, out_a=-1.5)


@pytest.mark.parametrize("text", ["5.0468e-0.6", "nan", "inf", "", "1.2.3", "5.0468e-06 A"])
def test_read_figures_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(f"code = 12\nfit_trim_room_iref = {text}\n", ["code", "fit_trim_room_iref"], "log")


@pytest.mark.parametrize("log", [
    "code = 12\n",
    "code = 12\nfit_trim_room_iref = 5e-6\nfit_trim_room_iref = 5e-6\n",
    "code = 12\nfit_trim_room_iref = 5e-6\nError: no such vector vmeter_ref#branch\n",
    "code = 12\nfit_trim_room_iref = 5e-6\ndoAnalyses: iteration limit reached\nsimulation(s) aborted\n",
], ids=["missing", "twice", "error_line", "aborted"])
def test_read_figures_refuses(log):
    with pytest.raises(bench.BenchError):
        bench.read_figures(log, ["code", "fit_trim_room_iref"], "log")


# the model in icarus

MODEL_CASE = dict(VBG=1.2, T0=27.0, A_HIGH=1e-3, B_HIGH=1e-6, A_GENERIC=2e-3, B_GENERIC=0.0, R_BODY0=200e3,
                  R_STEP0=4e3, K_COPY=1.0, R_REF_HIGH0=10e3, R_REF_GENERIC0=30e3, R_UNIT0=230e3, D0=0.025,
                  D1=-20e-6, S_LINE=0.01)


@pytest.mark.parametrize("half, range_, steps, fingers", [(0, 1, 5.5, 5), (1, 1, 5.0, 5), (0, 0, 5.5, 1)],
                         ids=["half_in_5ua", "half_shorted_5ua", "half_in_1ua"])
def test_model_hand_computed(tmp_path, half, range_, steps, fingers):
    tool("iverilog")
    # 127 C is 100 K above T0: res_high_po at 1.11, res_generic_po at 1.2
    high, generic = 1 + 0.1 + 0.01, 1 + 0.2
    iref = 1.2 / ((200e3 + steps * 4e3) * high)
    difference = 0.025 * 400.15 / 300.15 - 20e-6 * 100
    unit = (iref * (10e3 * high + 30e3 * generic) + difference) / (230e3 * high) * (1 + 0.01 * 0.2)
    currents = bench.run_model(MODEL_CASE, [(2.0, 127.0, 5, half, range_)], tmp_path)
    assert currents[0] == pytest.approx((fingers * unit, fingers * unit), rel=1e-9)


def test_model_every_parameter_passed(tmp_path):
    tool("iverilog")
    partial = dict(MODEL_CASE)
    del partial["S_LINE"]
    with pytest.raises(bench.BenchError):
        bench.run_model(partial, [(1.8, 27.0, 5, 0, 1)], tmp_path)


def test_model_unknown_control_gives_nan(tmp_path):
    compiled = tmp_path / "unknown.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "model_unknown_code", "-o", str(compiled),
                    str(CASES / "model_unknown_code.sv"), str(ROOT / "model" / "rodwell_bias_model.sv")], check=True)
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, check=True)
    currents = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines() if " " in line}
    assert currents["unknown_code"] == ["nan", "nan"]
    assert currents["floating_range"] == ["nan", "nan"]
    assert all(0 < float(value) < 1e-5 for value in currents["known_code"])


# the whole script on the recorded ngspice output of a typical run

def run_script(tmp_path, edit=None, environment=None):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* stand-in header\n")
    (tmp_path / "cells.spice").write_text("* stand-in cells\n")
    (tmp_path / "run").mkdir(exist_ok=True)

    variables = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_CASES=str(CASES),
                     FAKE_EDIT=json.dumps(edit or {}), SIGNOFF_DIR=str(tmp_path / "run"),
                     SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                     SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VBG="1.2")
    variables |= environment or {}
    variables = {name: value for name, value in variables.items() if value is not None}
    done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=variables, capture_output=True,
                          text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def test_script_recorded_typical(tmp_path):
    tool("iverilog")
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    for name, value in RECORDED.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name
    assert len(figures) == 17


@pytest.mark.parametrize("edit", [
    dict(stem="ends", name="out_31_1_hot_out_a", value="3.8E-0.6"),
    dict(stem="ends", name="out_31_1_hot_out_a", value="nan"),
    dict(stem="trimmed", name="fit_trim_room_iref", value=None),
    dict(stem="trimmed", name="code", value=None),
    dict(stem="pieces", name="generic_hot", value=None),
    dict(stem="pieces", name="string_31", value="-"),
    dict(stem="trimmed", name="fit_trim_hot_temp", value="2.7000000000e+01"),
    dict(stem="ends", name="out_0_1_cold_code", value="1.0000000000e+00"),
    dict(stem="trimmed", name="code", value="32"),
    dict(stem="ends", rc=1),
    dict(stem="pieces", stderr="Error: unknown subckt: xconverter\n"),
], ids=["garbled_value", "nan_value", "missing_iref", "missing_code", "missing_piece", "garbled_string",
        "stale_temperature", "wrong_code", "code_out_of_range", "ngspice_exit", "ngspice_error"])
def test_script_fails_on_bad_simulation(tmp_path, edit):
    done, figures = run_script(tmp_path, edit)
    assert done.returncode != 0
    assert "error_pct" not in figures
    assert "model bench:" in done.stderr


@pytest.mark.parametrize("environment", [dict(SIGNOFF_NETLIST=None), dict(SIGNOFF_VBG="1.2V"),
                                         dict(SIGNOFF_VDD="1.62")],
                         ids=["no_netlist", "garbled_vbg", "other_supply"])
def test_script_fails_on_bad_environment(tmp_path, environment):
    done, figures = run_script(tmp_path, environment=environment)
    assert done.returncode != 0
    assert "error_pct" not in figures
