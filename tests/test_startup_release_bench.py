import pytest

from test_benches import run_bench


def run_release(folder, **case):
    given = dict(pulldown_na=0.0, pulldown_slope_na=0.0, sense_ohm=700e3) | case
    return run_bench(folder, "startup_release.sp", cells=["startup_pulldown.spice"], temp=125, vdd=1.98, **given)


# largest pull-down current over the pgate sweep

@pytest.mark.parametrize("current", [0.04, 0.8, 1.6])
def test_pulldown_na_known_current(tmp_path, current):
    run = run_release(tmp_path, pulldown_na=current)
    assert run.figure("pulldown_na") == pytest.approx(current, rel=1e-3)


@pytest.mark.parametrize("slope, volts", [(0.5, 1.0), (-0.5, 0.3)], ids=["rising", "falling"])
def test_pulldown_na_largest_over_the_sweep(tmp_path, slope, volts):
    # the largest current sits at opposite ends of the sweep in the two cases
    run = run_release(tmp_path, pulldown_na=0.6, pulldown_slope_na=slope)
    assert run.figure("pulldown_na") == pytest.approx(0.6 + slope * volts, rel=1e-3)


def test_pulldown_na_sourcing_reads_negative(tmp_path):
    run = run_release(tmp_path, pulldown_na=-0.3)
    assert run.figure("pulldown_na") == pytest.approx(-0.3, rel=1e-3)


# broken circuits print no figure

@pytest.mark.parametrize("sense_ohm", [1e15, 1.0], ids=["sense_open", "sense_shorted"])
def test_pulldown_na_sense_not_working(tmp_path, sense_ohm):
    run = run_release(tmp_path, sense_ohm=sense_ohm)
    assert run.errors
    assert "pulldown_na" not in run.figures


def test_pulldown_na_startup_missing(tmp_path):
    run = run_bench(tmp_path, "startup_release.sp", temp=125, vdd=1.98)
    assert run.errors
    assert "pulldown_na" not in run.figures
