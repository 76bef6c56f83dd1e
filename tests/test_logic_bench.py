import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def project_copy(folder, logic=None, reset=None):
    for path in ("benches/logic.py", "rtl/rodwell_trim.sv", "model/rodwell_bias_model.sv",
                 "tb/rodwell_logic_tb.sv", "tb/rodwell_reset_tb.sv"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)

    # stand-in benches from the cases
    if logic:
        shutil.copy(CASES / logic, folder / "tb" / "rodwell_logic_tb.sv")
    if reset:
        shutil.copy(CASES / reset, folder / "tb" / "rodwell_reset_tb.sv")
    return folder


def plant(folder, old, new):
    rtl = folder / "rtl" / "rodwell_trim.sv"
    text = rtl.read_text()
    assert old in text, f"the planted change no longer applies: {old!r}"
    rtl.write_text(text.replace(old, new, 1))


def run_script(folder, *arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(folder / "benches" / "logic.py"), *map(str, arguments)], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.match(line):
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = int(match[2])
    return found


@pytest.fixture(scope="module", autouse=True)
def tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on the PATH")


# parsing and judging, with stand-in benches

def test_known_answer(tmp_path):
    folder = project_copy(tmp_path / "project", "logic_two_failures.sv", "logic_reset_three_unknowns.sv")
    done = run_script(folder, signoff_dir=tmp_path / "run")
    assert figures(done) == {"failures": 2, "reset_unknowns": 3}
    assert "FAIL range against trim_en and range_pin" in done.stdout
    assert "UNKNOWN before any clock edge" in done.stdout
    assert (tmp_path / "run" / "logic.vvp").is_file()


def test_folder_on_the_command_line(tmp_path):
    folder = project_copy(tmp_path / "project", "logic_two_failures.sv", "logic_reset_three_unknowns.sv")
    done = run_script(folder, tmp_path / "by_hand")
    assert figures(done) == {"failures": 2, "reset_unknowns": 3}
    assert (tmp_path / "by_hand" / "reset.log").is_file()


@pytest.mark.parametrize("logic, reset", [
    ("logic_garbled.sv", "logic_reset_three_unknowns.sv"),
    ("logic_missing.sv", "logic_reset_three_unknowns.sv"),
    ("logic_twice.sv", "logic_reset_three_unknowns.sv"),
    ("logic_stops_early.sv", "logic_reset_three_unknowns.sv"),
    ("logic_fatal.sv", "logic_reset_three_unknowns.sv"),
    ("logic_syntax_error.sv", "logic_reset_three_unknowns.sv"),
    ("logic_two_failures.sv", "logic_reset_garbled.sv"),
], ids=["garbled", "missing", "twice", "stops_early", "fatal", "syntax_error", "reset_garbled"])
def test_bad_bench_fails(tmp_path, logic, reset):
    folder = project_copy(tmp_path / "project", logic, reset)
    done = run_script(folder, tmp_path / "run")
    assert done.returncode != 0
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


def test_missing_model_fails(tmp_path):
    folder = project_copy(tmp_path / "project", "logic_two_failures.sv", "logic_reset_three_unknowns.sv")
    (folder / "model" / "rodwell_bias_model.sv").unlink()
    done = run_script(folder, tmp_path / "run")
    assert done.returncode != 0
    assert "model/rodwell_bias_model.sv" in done.stderr


def test_no_output_folder_fails(tmp_path):
    folder = project_copy(tmp_path / "project", "logic_two_failures.sv", "logic_reset_three_unknowns.sv")
    assert run_script(folder).returncode != 0


# planted faults in a copy of the logic, with the project's own benches

def test_wrong_comparison_polarity(tmp_path):
    folder = project_copy(tmp_path / "project")
    plant(folder, "sar[bit_index] <= comp_out;", "sar[bit_index] <= ~comp_out;")
    plant(folder, "{sar[4:1], comp_out}", "{sar[4:1], ~comp_out}")
    done = run_script(folder, tmp_path / "run")
    assert figures(done)["failures"] > 0
    assert "FAIL trim_code against the best code" in done.stdout


def test_register_left_out_of_reset(tmp_path):
    folder = project_copy(tmp_path / "project")
    plant(folder, "      result       <= 5'd0;\n", "")
    done = run_script(folder, tmp_path / "run")
    assert figures(done)["reset_unknowns"] > 0


@pytest.mark.parametrize("old, new, message", [
    ("assign sink   = trim_en ? 4'b0001 : en & ~src;", "assign sink   = trim_en ? 4'b0001 : en;",
     "FAIL sink and source high together"),
    ("assign sink   = trim_en ? 4'b0001 : en & ~src;", "assign sink   = trim_en ? 4'b0001 : en & src;",
     "FAIL mode after a pin change"),
    ("4'b0001 : en & ~src", "{en[3:1] & ~src[3:1], 1'b1} : en & ~src", "FAIL override when trim_en rises"),
], ids=["sink_ignores_src", "sink_on_src", "override_leaves_outputs_on"])
def test_wrong_output_mode(tmp_path, old, new, message):
    folder = project_copy(tmp_path / "project")
    plant(folder, old, new)
    done = run_script(folder, tmp_path / "run")
    assert figures(done)["failures"] > 0
    assert message in done.stdout


def test_source_left_out_of_the_override(tmp_path):
    # unknown en and src then reach source during trim, which the reset test counts
    folder = project_copy(tmp_path / "project")
    plant(folder, "assign source = trim_en ? 4'b0000 : en & src;", "assign source = en & src;")
    done = run_script(folder, tmp_path / "run")
    found = figures(done)
    assert found["reset_unknowns"] > 0
    assert found["failures"] > 0
