import pytest

from test_benches import run_bench

OUTPUTS = "abcd"


def run_source(folder, **case):
    block = {f"copy_{output}": 1.0 for output in OUTPUTS} | {f"fingers_{output}": 5 for output in OUTPUTS}
    return run_bench(folder, "source.sp", cells=["source_copy.spice"], **(block | {"leak_b": 0} | case))


# finger of iout_a against a quarter of the reference

@pytest.mark.parametrize("ratio", [1.0, 0.9962, 1.0047])
def test_copy_pct_known_copy(tmp_path, ratio):
    run = run_source(tmp_path, copy_a=ratio, copy_b=0.997, copy_d=1.004)
    assert run.figure("copy_pct") == pytest.approx(100 * ratio, abs=1e-3)
    assert run.figure("k_p") == pytest.approx(ratio, abs=1e-5)


def test_copy_pct_three_unit_reference(tmp_path):
    # four feeders through three reference units give every finger a third of the reference
    run = run_source(tmp_path, **{f"copy_{output}": 4 / 3 for output in OUTPUTS})
    assert run.figure("copy_pct") == pytest.approx(400 / 3, abs=1e-3)


def test_copy_pct_reference_through_sink_resistance(tmp_path):
    # the 1 Gohm beside the 4 uA sink adds about 1.2 nA at the stand-in's 1.2 V, which the ratio must divide out
    run = run_source(tmp_path)
    reference_ua = 1e6 * (4e-6 + 1.8 / 1e9) / (1 + 150e3 / 1e9)
    assert run.figure("reference_ua") == pytest.approx(reference_ua, abs=2e-5)
    assert run.figure("copy_pct") == pytest.approx(100, abs=1e-3)


# 5 uA range and the off state

@pytest.mark.parametrize("fingers", [5, 4])
def test_k_p_large_and_range_ratio(tmp_path, fingers):
    run = run_source(tmp_path, copy_a=1.002, fingers_a=fingers)
    assert run.figure("k_p_large") == pytest.approx(1.002 * fingers / 5, abs=1e-5)
    assert run.figure("range_ratio") == pytest.approx(fingers, abs=1e-5)


def test_off_na_worst_output(tmp_path):
    run = run_source(tmp_path, leak_b=0.3e-9)
    assert run.figure("off_na") == pytest.approx(0.3, abs=1e-4)


# broken circuits print no figure

@pytest.mark.parametrize("output, ratio", [("a", 0.0), ("c", -1.0)], ids=["finger_off", "finger_sinking"])
def test_copy_pct_output_not_sourcing(tmp_path, output, ratio):
    run = run_source(tmp_path, **{f"copy_{output}": ratio})
    assert run.errors
    assert "copy_pct" not in run.figures


def test_copy_pct_source_missing(tmp_path):
    run = run_bench(tmp_path, "source.sp")
    assert run.errors
    assert "copy_pct" not in run.figures
