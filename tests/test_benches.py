import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|undefined parameter|"
    r"unable to open|is not a valid|too (few|many) parameters|failed!\s*$",
    re.I,
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{folder}' )
"""

TRIM_CASE = dict(code_step=0.02, right_code=13, offset_b0=-0.02, offset_b1=0.035, supply_slope=0, temperature_slope=0,
                 comparator_works=1, comparator_stuck=0)


class Run:
    def __init__(self, log):
        self.log = log
        self.errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
        self.figures = {}
        for line in log.splitlines():
            if match := FIGURE.match(line):
                self.figures[match[1]] = float(match[2])

    def figure(self, name):
        assert not self.errors, "ngspice reported:\n" + "\n".join(self.errors[:6])
        assert name in self.figures, f"no figure {name} in the output:\n{self.log[-3000:]}"
        return self.figures[name]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run_bench(folder, bench, bias=None, cells=(), temp=27, vdd=1.8, logic=None, blocks=None, **params):
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "ip").mkdir()
    if bias:
        shutil.copy(CASES / bias, folder / "ip" / "rodwell_bias.spice")

    # stand-ins of blocks that a bench includes from ip/ by name
    for block, case in (blocks or {}).items():
        shutil.copy(CASES / case, folder / "ip" / f"{block}.spice")
    if logic:
        (folder / "build").mkdir()
        shutil.copy(logic, folder / "build" / "rodwell_trim_cosim.vvp")

    # header as the sign-off tool writes it, stand-in cells in place of the kit and the library
    lines = [f"* {bench} against behavioural stand-ins", f".temp {temp}", f".param vdd={vdd} vbg=1.2 vtester=1.8 vtrim_ref=0.8"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [(CASES / cell).read_text() for cell in cells]

    # the bench's title line is dropped, as in the tool's deck
    # $ROOT is written relative, since ngspice lowers the case of a path in sim_args
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1].replace("$ROOT", ".")
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    (folder / ".spiceinit").write_text(SPICEINIT.format(folder=folder))

    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout)
    return Run(done.stdout)


def compile_logic(folder, top, *sources):
    output = folder / "rodwell_trim_cosim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(output), "-s", top, *map(str, sources)], check=True)
    return output


@pytest.fixture(scope="session")
def trim_logic(tmp_path_factory):
    # the cosim wrapper goes first, since its timescale covers rodwell_trim.sv
    return compile_logic(tmp_path_factory.mktemp("logic"), "rodwell_trim_cosim", ROOT / "rtl" / "rodwell_trim_cosim.sv",
                         ROOT / "rtl" / "rodwell_trim.sv")


@pytest.fixture(scope="session")
def stalled_logic(tmp_path_factory):
    return compile_logic(tmp_path_factory.mktemp("stalled"), "trim_never_done", CASES / "trim_never_done.sv",
                         ROOT / "rtl" / "rodwell_trim_cosim.sv", ROOT / "rtl" / "rodwell_trim.sv")


def drift_case(**ppm):
    names = [f"{edge}_{pin}{range_}" for edge in ("hot", "cold") for pin in "ab" for range_ in "01"]
    return {name: ppm.get(name, 0) for name in names}


# dc trim search

@pytest.mark.parametrize("right_code", [0, 1, 13, 30, 31])
def test_code_dc_search(tmp_path, right_code):
    run = run_bench(tmp_path, "drift.sp", "bias_trim.spice", **(TRIM_CASE | dict(right_code=right_code)))
    assert run.figure("code") == right_code


@pytest.mark.parametrize("temp, vdd", [(-40, 1.62), (125, 1.98)], ids=["slow", "fast"])
def test_code_dc_search_at_27c_and_1v8(tmp_path, temp, vdd):
    # about 3 codes away from 13 at either corner
    case = TRIM_CASE | dict(supply_slope=0.2, temperature_slope=4e-4)
    run = run_bench(tmp_path, "drift.sp", "bias_trim.spice", temp=temp, vdd=vdd, **case)
    assert run.figure("code") == 13

    # drift is then taken at the corner supply, worst on b in the 1 uA range at 125 C
    ratio_27 = 1 - 0.25 * case["code_step"] + case["offset_b0"] + case["supply_slope"] * (vdd - 1.8)
    expected = 100 * case["temperature_slope"] * (125 - 27) / ratio_27
    assert run.figure("drift_pct") == pytest.approx(expected, rel=1e-3)


# drift

@pytest.mark.parametrize("ppm, expected", [
    (dict(hot_a0=200, cold_a0=200, hot_b0=-300, cold_b0=-300, hot_a1=50, cold_a1=50, hot_b1=-50, cold_b1=-50), 2.94),
    (dict(hot_a0=50, cold_a0=50, hot_b0=-100, cold_b0=-100, hot_a1=250, cold_a1=250, hot_b1=-100, cold_b1=-100), 2.45),
    (dict(hot_a0=100, cold_a0=100, cold_b1=300), 2.01),
], ids=["b_hot_range_1ua", "a_hot_range_5ua", "b_cold_range_5ua"])
def test_drift_pct_worst_output(tmp_path, ppm, expected):
    run = run_bench(tmp_path, "drift.sp", "bias_drift.spice", **drift_case(**ppm))
    assert run.figure("drift_pct") == pytest.approx(expected, rel=1e-3)


# line regulation

@pytest.mark.parametrize("slopes, expected", [
    (dict(line_a0=0.25, line_b0=-0.1, line_a1=0.05, line_b1=0.02), 9.0),
    (dict(line_a0=0.05, line_b0=0.02, line_a1=-0.1, line_b1=-0.2), 7.2),
], ids=["a_range_1ua", "b_range_5ua"])
def test_line_pct_worst_output(tmp_path, slopes, expected):
    run = run_bench(tmp_path, "line.sp", "bias_line.spice", **slopes)
    assert run.figure("line_pct") == pytest.approx(expected, rel=1e-3)


# output resistance

@pytest.mark.parametrize("rout_a, rout_b", [(500e6, 2e9), (2e9, 500e6), (50e6, 80e6), (80e6, 50e6)],
                         ids=["a_500m", "b_500m", "a_50m", "b_50m"])
def test_rout_mohm_smaller_output(tmp_path, rout_a, rout_b):
    # 10 Mohm in the 5 uA range, which the bench must not measure
    run = run_bench(tmp_path, "rout.sp", "bias_rout.spice", rout_a0=rout_a, rout_b0=rout_b, rout_a1=10e6, rout_b1=10e6)
    assert run.figure("rout_mohm") == pytest.approx(min(rout_a, rout_b) / 1e6, rel=1e-3)


# compliance

@pytest.mark.parametrize("knees, expected", [
    (dict(knee_a=0.6, slope_a=1, knee_b=0.55, slope_b=0.5), 15.0),
    (dict(knee_a=0.5, slope_a=0.4, knee_b=0.7, slope_b=0.5), 12.5),
], ids=["a", "b"])
def test_error_pct_compliance_worst_output(tmp_path, knees, expected):
    run = run_bench(tmp_path, "compliance.sp", "bias_compliance.spice", **knees)
    assert run.figure("error_pct") == pytest.approx(expected, rel=1e-3)


# start-up

STARTUP_CASES = {
    "a_range_1ua": (dict(tau_a0=5e-6, tau_b0=2e-6, tau_a1=3e-6, tau_b1=1e-6,
                         error_a0=0.02, error_b0=-0.01, error_a1=0.01, error_b1=-0.03), 5e-6, 3.0),
    "b_range_5ua": (dict(tau_a0=1e-6, tau_b0=2e-6, tau_a1=3e-6, tau_b1=6e-6,
                         error_a0=-0.04, error_b0=0.01, error_a1=0.02, error_b1=-0.01), 6e-6, 4.0),
}


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_settle_us_slowest_output(tmp_path, case):
    params, tau, _ = STARTUP_CASES[case]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=1, **params)

    # the last point outside 1% lies at most one 0.1 us step before the crossing
    expected = 1e6 * tau * math.log(100)
    assert expected - 0.11 <= run.figure("settle_us") <= expected + 0.01


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_final_error_pct_startup_worst_output(tmp_path, case):
    params, _, expected = STARTUP_CASES[case]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=1, **params)
    assert run.figure("final_error_pct") == pytest.approx(expected, rel=1e-3)


def test_final_error_pct_startup_never_starts(tmp_path):
    params, _, _ = STARTUP_CASES["a_range_1ua"]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=0, **params)
    assert run.figure("final_error_pct") == pytest.approx(100, rel=1e-4)


# supply current

@pytest.mark.parametrize("idd_1ua, idd_5ua", [(12.5, 20), (20, 12.5)])
def test_idd_ua_range_1ua(tmp_path, idd_1ua, idd_5ua):
    run = run_bench(tmp_path, "supply.sp", "bias_supply.spice", idd_ua0=idd_1ua, idd_ua1=idd_5ua)
    assert run.figure("idd_ua") == pytest.approx(idd_1ua, rel=1e-4)


# converter loop

def two_pole_loop(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, margin


def loop_case(gain, pole1, pole2, **codes):
    # codes maps 0, 16 or 31 to that code's own (gain, pole1, pole2)
    params = {}
    for code in (0, 16, 31):
        params[f"loop_gain_{code}"], params[f"loop_pole1_{code}"], params[f"loop_pole2_{code}"] = \
            codes.get(f"code{code}", (gain, pole1, pole2))
    return params


def run_loop(folder, params):
    return run_bench(folder, "loop.sp", cells=["loop_cells.spice"], **params)


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 2e6), (1000, 1e3, 5e5), (3000, 100, 1e6)],
                         ids=["66deg", "39deg", "74deg"])
def test_phase_margin_deg_two_poles(tmp_path, gain, pole1, pole2):
    run = run_loop(tmp_path, loop_case(gain, pole1, pole2))
    unity, margin = two_pole_loop(gain, pole1, pole2)
    assert run.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)
    assert run.figure("unity_hz") == pytest.approx(unity, rel=0.01)
    assert run.figure("dc_gain_db") == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert run.figure("dc_phase_deg") == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("worst, other", [("code0", "code31"), ("code31", "code0")])
def test_phase_margin_deg_worst_code(tmp_path, worst, other):
    # 39 degrees at one end of the trim range, 66 at the other and 74 at mid-scale
    codes = {worst: (1000, 1e3, 5e5), other: (1000, 1e3, 2e6), "code16": (3000, 100, 1e6)}
    run = run_loop(tmp_path, loop_case(*codes["code16"], **codes))
    unity, margin = two_pole_loop(*codes[worst])
    assert run.figure("phase_margin_deg") == pytest.approx(margin, abs=0.5)

    # the highest crossover and the lowest gain, wherever they lie
    assert run.figure("unity_hz") == pytest.approx(two_pole_loop(*codes[other])[0], rel=0.01)
    assert run.figure("dc_gain_db") == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("negative", ["code0", "code16", "code31"])
def test_dc_phase_deg_negative_gain_at_one_code(tmp_path, negative):
    # a loop that is negative at dc reads 180 degrees, whichever code it is at
    run = run_loop(tmp_path, loop_case(1000, 1e3, 2e6, **{negative: (-1000, 1e3, 2e6)}))
    assert run.figure("dc_phase_deg") == pytest.approx(180, abs=0.01)


def test_dc_phase_deg_negative_gain_at_every_code(tmp_path):
    run = run_loop(tmp_path, loop_case(-3000, 100, 1e6))
    assert run.figure("dc_phase_deg") == pytest.approx(180, abs=0.01)


@pytest.mark.parametrize("gain, expected", [(1000, 0.2865), (-1000, 179.7135)], ids=["positive", "negative"])
def test_dc_phase_deg_pole_near_dc(tmp_path, gain, expected):
    # a pole at 0.2 hz, as low as the bench allows, is 0.29 degrees in from the real axis at 1 mhz
    run = run_loop(tmp_path, loop_case(gain, 0.2, 2e6))
    assert run.figure("dc_phase_deg") == pytest.approx(expected, abs=0.002)


def test_dc_phase_deg_pole_at_the_lowest_frequency(tmp_path):
    # with the dominant pole at 50 mhz, 1 mhz is no longer dc, so the bench must not print the figure
    run = run_loop(tmp_path, loop_case(1000, 1e3, 2e6, code16=(1e6, 0.05, 2e6)))
    assert "dc_phase_deg" not in run.figures
    assert run.errors


def test_phase_margin_deg_gain_below_0db(tmp_path):
    run = run_loop(tmp_path, loop_case(0.5, 1e3, 5e5))
    assert run.errors
    assert "phase_margin_deg" not in run.figures


def test_phase_margin_deg_gain_below_0db_at_last_code(tmp_path):
    # the failed crossing at code 31 must not reuse the crossing found at the codes before it
    run = run_loop(tmp_path, loop_case(1000, 1e3, 2e6, code31=(0.5, 1e3, 5e5)))
    assert run.errors
    assert "phase_margin_deg" not in run.figures


# whole trim with the sar logic in icarus

def test_error_pct_trim_known_code(tmp_path, trim_logic):
    run = run_bench(tmp_path, "trim.sp", "bias_trim.spice", logic=trim_logic, **TRIM_CASE)
    assert run.figure("code") == 13

    # code 16 before the trim is 3.25 steps of 2% low, and b is 2% lower still in the 1 uA range
    assert run.figure("untrimmed_pct") == pytest.approx(-8.5, abs=0.01)

    # a quarter step low after the trim, b at -2.5% in the 1 uA range and +3% in the 5 uA range
    assert run.figure("error_pct") == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("stuck, code, expected", [(0, 0, 29.0), (1, 31, 38.5)], ids=["low", "high"])
def test_error_pct_trim_comparator_stuck(tmp_path, trim_logic, stuck, code, expected):
    # the search runs its five steps whatever the comparator says, so it ends at an end of the range
    case = TRIM_CASE | dict(comparator_works=0, comparator_stuck=stuck)
    run = run_bench(tmp_path, "trim.sp", "bias_trim.spice", logic=trim_logic, **case)
    assert run.figure("code") == code
    assert run.figure("error_pct") == pytest.approx(expected, abs=0.01)


def test_error_pct_trim_search_never_done(tmp_path, stalled_logic):
    run = run_bench(tmp_path, "trim.sp", "bias_trim.spice", logic=stalled_logic, **TRIM_CASE)
    assert "error_pct" not in run.figures
    assert "trim_done was low when trim_en fell" in run.log


# comparator offset

@pytest.mark.parametrize("offset_mv", [1.30, -0.70, 10.42])
def test_offset_mv_known_offset(tmp_path, offset_mv):
    run = run_bench(tmp_path, "comparator.sp", cells=["comparator_offset.spice", "logic_load.spice"],
                    comparator_offset=offset_mv * 1e-3)
    assert run.figure("offset_mv") == pytest.approx(offset_mv, abs=0.05)
