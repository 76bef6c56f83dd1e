import pytest

from test_benches import run_bench

OUTPUTS = "abcd"
BLOCK = {f"{name}_{output}": value for output in OUTPUTS
         for name, value in (("current", 1e-6), ("rout", 1e9), ("leak", 0))}


def run_cascode(folder, mirror=True, **case):
    blocks = {"rodwell_mirror": "cascode_mirror.spice"} if mirror else None
    return run_bench(folder, "cascode.sp", cells=["cascode_block.spice"], temp=125, vdd=1.62, blocks=blocks,
                     **(BLOCK | case))


# output resistance

@pytest.mark.parametrize("output", OUTPUTS)
@pytest.mark.parametrize("low, high", [(500e6, 2e9), (60e6, 80e6)], ids=["500m", "60m"])
def test_rout_mohm_smaller_output(tmp_path, output, low, high):
    routs = {f"rout_{name}": (low if name == output else high) for name in OUTPUTS}
    run = run_cascode(tmp_path, **routs)
    assert run.figure("rout_mohm") == pytest.approx(low / 1e6, rel=1e-3)


@pytest.mark.parametrize("output", ["b", "d"])
def test_rout_mohm_open_output(tmp_path, output):
    run = run_cascode(tmp_path, **{f"current_{output}": 0, f"rout_{output}": 1e15})
    assert "rout_mohm" not in run.figures
    assert any(f"iout_{output}" in line for line in run.errors)


def test_rout_mohm_without_mirror(tmp_path):
    run = run_cascode(tmp_path, mirror=False)
    assert run.errors
    assert "rout_mohm" not in run.figures


# off-finger leakage

@pytest.mark.parametrize("output", OUTPUTS)
def test_off_leak_na_larger_output(tmp_path, output):
    leaks = {f"leak_{name}": (30e-12 if name == output else 5e-12) for name in OUTPUTS}
    run = run_cascode(tmp_path, **leaks)
    assert run.figure("off_leak_na") == pytest.approx(4 * 30e-3, rel=1e-3)
