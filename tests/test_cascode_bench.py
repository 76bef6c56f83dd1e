import pytest

from test_benches import run_bench

BLOCK = dict(current_a=1e-6, current_b=1e-6, rout_a=1e9, rout_b=1e9, leak_a=0, leak_b=0)


def run_cascode(folder, mirror=True, **case):
    blocks = {"rodwell_mirror": "cascode_mirror.spice"} if mirror else None
    return run_bench(folder, "cascode.sp", cells=["cascode_block.spice"], temp=125, vdd=1.62, blocks=blocks,
                     **(BLOCK | case))


# output resistance

@pytest.mark.parametrize("rout_a, rout_b", [(500e6, 2e9), (2e9, 500e6), (60e6, 80e6), (80e6, 60e6)],
                         ids=["a_500m", "b_500m", "a_60m", "b_60m"])
def test_rout_mohm_smaller_output(tmp_path, rout_a, rout_b):
    run = run_cascode(tmp_path, rout_a=rout_a, rout_b=rout_b)
    assert run.figure("rout_mohm") == pytest.approx(min(rout_a, rout_b) / 1e6, rel=1e-3)


def test_rout_mohm_open_output(tmp_path):
    run = run_cascode(tmp_path, current_b=0, rout_b=1e15)
    assert "rout_mohm" not in run.figures
    assert any("iout_b" in line for line in run.errors)


def test_rout_mohm_without_mirror(tmp_path):
    run = run_cascode(tmp_path, mirror=False)
    assert run.errors
    assert "rout_mohm" not in run.figures


# off-finger leakage

@pytest.mark.parametrize("leak_a, leak_b", [(30e-12, 5e-12), (5e-12, 30e-12)], ids=["a", "b"])
def test_off_leak_na_larger_output(tmp_path, leak_a, leak_b):
    run = run_cascode(tmp_path, leak_a=leak_a, leak_b=leak_b)
    assert run.figure("off_leak_na") == pytest.approx(4 * max(leak_a, leak_b) * 1e9, rel=1e-3)
