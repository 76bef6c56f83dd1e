import pytest

from test_benches import run_bench

LEGS = [f"{side}{index}" for side in "abcdf" for index in range(1, 6)]


def copies(**ratios):
    return {f"copy_{leg}": ratios.get(leg, 1.0) for leg in LEGS}


def spread_pct(ratios):
    values = list(copies(**ratios).values())
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


# unit leg against a fifth of the reference

@pytest.mark.parametrize("ratio", [1.0, 0.9962, 1.0047])
def test_unit_ratio_pct_known_copy(tmp_path, ratio):
    ratios = dict(a1=ratio, a3=0.998, b2=1.003)
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_copy.spice"], **copies(**ratios))
    assert run.figure("unit_ratio_pct") == pytest.approx(100 * ratio, abs=1e-3)
    assert run.figure("unit_ua") == pytest.approx(ratio * run.figure("reference_ua") / 5, rel=1e-5)


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_unit_ratio_pct_factor_of_two(tmp_path, ratio):
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_copy.spice"], **copies(a1=ratio))
    assert run.figure("unit_ratio_pct") == pytest.approx(100 * ratio, abs=1e-3)


def test_unit_ratio_pct_reference_through_source_resistance(tmp_path):
    # the 1 Gohm beside the 5 uA source adds about 1.3 nA at the stand-in's 0.5 V, which the ratio must divide out
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_copy.spice"], **copies())
    reference_ua = 1e6 * (5e-6 + 1.8 / 1e9) / (1 + 100e3 / 1e9)
    assert run.figure("reference_ua") == pytest.approx(reference_ua, abs=2e-5)
    assert run.figure("unit_ratio_pct") == pytest.approx(100, abs=1e-3)


# spread of the 25 legs, largest and smallest in both orders

@pytest.mark.parametrize("ratios", [dict(a2=1.01, d4=0.98), dict(a2=0.98, d4=1.01), dict(f5=1.02, c3=0.995),
                                    dict(f1=0.97, b5=1.004)],
                         ids=["a_high", "d_high", "feeder_last", "feeder_low"])
def test_spread_pct_largest_and_smallest(tmp_path, ratios):
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_copy.spice"], **copies(**ratios))
    assert run.figure("spread_pct") == pytest.approx(spread_pct(ratios), abs=1e-3)


# broken circuits print no figure

def test_unit_ratio_pct_open_reference(tmp_path):
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_open_reference.spice"])
    assert run.errors
    assert "unit_ratio_pct" not in run.figures


@pytest.mark.parametrize("leg, ratio", [("b3", 0.0), ("d2", -1.0), ("f4", 0.0)],
                         ids=["leg_off", "leg_sourcing", "feeder_off"])
def test_unit_ratio_pct_leg_not_sinking(tmp_path, leg, ratio):
    run = run_bench(tmp_path, "mirror.sp", cells=["mirror_copy.spice"], **copies(**{leg: ratio}))
    assert run.errors
    assert "unit_ratio_pct" not in run.figures


def test_unit_ratio_pct_mirror_missing(tmp_path):
    run = run_bench(tmp_path, "mirror.sp")
    assert run.errors
    assert "unit_ratio_pct" not in run.figures
