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

TRIM_CASE = dict(code_step=0.02, right_code=13, offset_sink_b0=-0.02, offset_sink_b1=0.035, offset_source_c1=-0.04,
                 offset_sink_d0=-0.01, supply_slope=0, temperature_slope=0, comparator_works=1, comparator_stuck=0)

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

    # a parameter of the stand-in that the case leaves out is 0
    if bias:
        named = re.findall(r"\{([A-Za-z_]\w*)", (CASES / bias).read_text())
        params = dict.fromkeys(named, 0) | params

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
    ratio_27 = 1 - 0.25 * case["code_step"] + case["offset_sink_b0"] + case["supply_slope"] * (vdd - 1.8)
    expected = 100 * case["temperature_slope"] * (125 - 27) / ratio_27
    assert run.figure("drift_pct") == pytest.approx(expected, rel=1e-3)


# drift

@pytest.mark.parametrize("ppm, sink, source", [
    (dict(hot_sink_a0=200, cold_sink_a0=200, hot_sink_b0=-300, cold_sink_b0=-300, hot_source_a0=50), 2.94, 0.49),
    (dict(hot_sink_c0=50, cold_sink_c0=50, hot_sink_d1=250, cold_sink_d1=250, hot_source_b1=-400), 2.45, 3.92),
    (dict(hot_sink_a0=100, cold_sink_a0=100, cold_source_c1=300, hot_source_d0=-200), 0.98, 2.01),
], ids=["sink_b_hot_1ua", "sink_d_hot_5ua", "source_c_cold_5ua"])
def test_drift_pct_worst_output(tmp_path, ppm, sink, source):
    run = run_bench(tmp_path, "drift.sp", "bias_drift.spice", **ppm)
    assert run.figure("drift_pct") == pytest.approx(sink, rel=1e-3)
    assert run.figure("source_drift_pct") == pytest.approx(source, rel=1e-3)


# line regulation

@pytest.mark.parametrize("slopes, sink, source", [
    (dict(line_sink_a0=0.25, line_sink_b0=-0.1, line_sink_c1=0.05, line_source_d0=0.02), 9.0, 0.72),
    (dict(line_sink_d0=0.05, line_sink_b1=-0.2, line_source_a1=-0.1, line_source_c0=0.3), 7.2, 10.8),
], ids=["sink_a_1ua", "sink_b_5ua_source_c"])
def test_line_pct_worst_output(tmp_path, slopes, sink, source):
    run = run_bench(tmp_path, "line.sp", "bias_line.spice", **slopes)
    assert run.figure("line_pct") == pytest.approx(sink, rel=1e-3)
    assert run.figure("source_line_pct") == pytest.approx(source, rel=1e-3)


# output resistance

def rout_case(**given):
    return {f"rout_{mode}_{pin}": 1e12 for mode in ("sink", "source") for pin in "abcd"} | given


@pytest.mark.parametrize("given, sink, source", [
    (dict(rout_sink_a=500e6, rout_sink_b=2e9, rout_source_c=80e6), 500, 80),
    (dict(rout_sink_a=2e9, rout_sink_d=500e6, rout_source_a=50e6, rout_source_b=60e6), 500, 50),
    (dict(rout_sink_c=50e6, rout_sink_b=80e6, rout_source_d=3e9), 50, 3000),
], ids=["sink_a_source_c", "sink_d_source_a", "sink_c_source_d"])
def test_rout_mohm_smaller_output(tmp_path, given, sink, source):
    # 10 Mohm in the 5 uA range, which the bench must not measure
    run = run_bench(tmp_path, "rout.sp", "bias_rout.spice", **rout_case(**given))
    assert run.figure("rout_mohm") == pytest.approx(sink, rel=1e-3)
    assert run.figure("source_rout_mohm") == pytest.approx(source, rel=1e-3)


# compliance

def compliance_case(**given):
    return {f"knee_source_{pin}": 5 for pin in "abcd"} | given


@pytest.mark.parametrize("knees, sink, source", [
    (dict(knee_sink_a=0.6, slope_sink_a=1, knee_sink_b=0.55, slope_sink_b=0.5, knee_source_d=1.2, slope_source_d=0.1), 15.0, 1.5),
    (dict(knee_sink_d=0.5, slope_sink_d=0.4, knee_sink_c=0.7, slope_sink_c=0.5, knee_source_a=1.0, slope_source_a=0.2), 12.5, 7.0),
], ids=["sink_a_source_d", "sink_c_source_a"])
def test_error_pct_compliance_worst_output(tmp_path, knees, sink, source):
    # at 1.8 V the sourcing sweep ends at 1.35 V
    run = run_bench(tmp_path, "compliance.sp", "bias_compliance.spice", **compliance_case(**knees))
    assert run.figure("error_pct") == pytest.approx(sink, rel=1e-3)
    assert run.figure("source_error_pct") == pytest.approx(source, rel=1e-3)


# start-up

def startup_case(**given):
    return {f"tau_{mode}_{pin}{range_}": 1e-6 for mode in ("sink", "source") for pin in "abcd" for range_ in "01"} | given


STARTUP_CASES = {
    "sink_a_1ua": (dict(tau_sink_a0=5e-6, tau_sink_b0=2e-6, tau_sink_c1=3e-6, tau_source_d1=4e-6,
                        error_sink_a0=0.02, error_sink_b0=-0.01, error_sink_d1=0.01, error_source_b1=-0.03),
                   (5e-6, 2.0), (4e-6, 3.0)),
    "sink_b_5ua": (dict(tau_sink_a0=1e-6, tau_sink_b1=6e-6, tau_source_c0=2e-6, tau_source_a1=3e-6,
                        error_sink_c0=-0.04, error_sink_b1=0.01, error_source_d0=0.02, error_source_c1=-0.01),
                   (6e-6, 4.0), (3e-6, 2.0)),
}


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_settle_us_slowest_output(tmp_path, case):
    params, (sink_tau, _), (source_tau, _) = STARTUP_CASES[case]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=1, **startup_case(**params))

    # the last point outside 1% lies at most one 0.1 us step before the crossing
    for name, tau in (("settle_us", sink_tau), ("source_settle_us", source_tau)):
        expected = 1e6 * tau * math.log(100)
        assert expected - 0.11 <= run.figure(name) <= expected + 0.01, name


@pytest.mark.parametrize("case", STARTUP_CASES)
def test_final_error_pct_startup_worst_output(tmp_path, case):
    params, (_, sink), (_, source) = STARTUP_CASES[case]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=1, **startup_case(**params))
    assert run.figure("final_error_pct") == pytest.approx(sink, rel=1e-3)
    assert run.figure("source_final_error_pct") == pytest.approx(source, rel=1e-3)


def test_final_error_pct_startup_never_starts(tmp_path):
    params, _, _ = STARTUP_CASES["sink_a_1ua"]
    run = run_bench(tmp_path, "startup.sp", "bias_startup.spice", started=0, **startup_case(**params))
    assert run.figure("final_error_pct") == pytest.approx(100, rel=1e-4)
    assert run.figure("source_final_error_pct") == pytest.approx(100, rel=1e-4)


# supply current

@pytest.mark.parametrize("states, low, high", [
    (dict(idd_sink=1, idd_source=3, idd_off=2), 22, 32),
    (dict(idd_sink=1, idd_source=2, idd_off=3), 22, 32),
    (dict(idd_sink=3, idd_source=1, idd_off=2), 22, 32),
], ids=["sourcing_highest", "off_highest", "sinking_highest"])
def test_idd_ua_largest_mode(tmp_path, states, low, high):
    # a sourcing output's own 1 or 5 uA comes from vdd and must not count
    run = run_bench(tmp_path, "supply.sp", "bias_supply.spice", idd_base0=10, idd_base1=20, **states)
    assert run.figure("idd_ua") == pytest.approx(low, rel=1e-4)
    assert run.figure("idd_5ua_ua") == pytest.approx(high, rel=1e-4)


# off leakage

@pytest.mark.parametrize("given, expected", [
    (dict(leak_high_c=-0.7e-9, leak_low_a=0.2e-9, leak_low_d=0.3e-9), 0.7),
    (dict(leak_low_b=0.4e-9, leak_high_a=-0.35e-9, leak_scale1=2), 0.8),
    (dict(leak_low_d=0.9e-9, leak_high_b=0.3e-9, leak_scale1=0.5), 0.9),
], ids=["c_high", "b_low_5ua", "d_low_1ua"])
def test_off_leak_na_largest(tmp_path, given, expected):
    case = {f"on_{pin}": 1e-6 for pin in "abcd"} | dict(leak_scale1=1) | given
    run = run_bench(tmp_path, "leakage.sp", "bias_leakage.spice", **case)

    # with klu the solver leaves about 1 pA at these pin levels
    assert run.figure("off_leak_na") == pytest.approx(expected, abs=2e-3)


def test_off_leak_na_output_that_never_carries(tmp_path):
    case = {f"on_{pin}": 1e-6 for pin in "abcd"} | dict(on_c=0.1e-6, leak_scale1=1, leak_low_a=0.2e-9)
    run = run_bench(tmp_path, "leakage.sp", "bias_leakage.spice", **case)
    assert "off_leak_na" not in run.figures
    assert run.errors


# mode change

@pytest.mark.parametrize("lags, kicks, settle, excursion", [
    (dict(tau_a=1e-6, tau_b=0.1e-6, tau_c=0.1e-6, tau_d=0.1e-6), dict(kick_b=0.02, kick_c=0.005), math.log(200), 4.0),
    (dict(tau_a=1e-6, tau_b=0.1e-6, tau_c=0.1e-6, tau_d=2e-6), dict(kick_b=0.005, kick_d=0.03), 2 * math.log(80), 6.0),
], ids=["reversal_slowest_b_moves", "range_change_slowest_d_moves"])
def test_mode_change_settle_and_excursion(tmp_path, lags, kicks, settle, excursion):
    # iout_a's reversal is a step of twice its current, which moves the others by twice their kick; the
    # receiving diodes of 1 kohm with 1 pF on each pin lag the others by 1 ns, far short of every lag here
    run = run_bench(tmp_path, "modechange.sp", "bias_modechange.spice", cells=["diode_load.spice"], **lags, **kicks)
    assert settle - 0.11 <= run.figure("settle_us") <= settle + 0.01
    assert run.figure("excursion_pct") == pytest.approx(excursion, rel=2e-2)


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

    # code 16 before the trim is 3.25 steps of 2% low, and d is 1% lower still in the 1 uA range
    assert run.figure("untrimmed_pct") == pytest.approx(-7.5, abs=0.01)

    # a quarter step low after the trim, b at -2.5% in the 1 uA range and +3% in the 5 uA range sinking,
    # c at -4.5% sourcing in the 5 uA range
    assert run.figure("error_pct") == pytest.approx(3.0, abs=0.01)
    assert run.figure("source_error_pct") == pytest.approx(4.5, abs=0.01)


@pytest.mark.parametrize("stuck, code, sink, source", [(0, 0, 29.0, 25.5), (1, 31, 38.5, 40.5)], ids=["low", "high"])
def test_error_pct_trim_comparator_stuck(tmp_path, trim_logic, stuck, code, sink, source):
    # the search runs its five steps whatever the comparator says, so it ends at an end of the range
    case = TRIM_CASE | dict(comparator_works=0, comparator_stuck=stuck)
    run = run_bench(tmp_path, "trim.sp", "bias_trim.spice", logic=trim_logic, **case)
    assert run.figure("code") == code
    assert run.figure("error_pct") == pytest.approx(sink, abs=0.01)
    assert run.figure("source_error_pct") == pytest.approx(source, abs=0.01)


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
