#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = [
    dict(name="logic", top="rodwell_logic_tb", figure="failures", end="end of logic bench",
         sources=["tb/rodwell_logic_tb.sv", "model/rodwell_bias_model.sv", "rtl/rodwell_trim.sv"]),
    dict(name="reset", top="rodwell_reset_tb", figure="reset_unknowns", end="end of reset test",
         sources=["tb/rodwell_reset_tb.sv", "rtl/rodwell_trim.sv"]),
]

# lines of the benches' logs passed on to the reader
MESSAGE = re.compile(r"^(FAIL|UNKNOWN|note:)")


class BenchError(Exception):
    pass


def read_figure(log, name, end):
    lines = log.splitlines()
    printed = [index for index, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
    if not printed:
        raise BenchError(f"no {name} line")
    if len(printed) > 1:
        raise BenchError(f"{name} printed {len(printed)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[printed[0]].strip())
    if not match:
        raise BenchError(f"garbled figure line: {lines[printed[0]].strip()!r}")

    finished = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(finished) != 1 or finished[0] < printed[0]:
        raise BenchError(f"did not reach its end ({end!r} missing after the figure)")
    return int(match[1])


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    return done.returncode, done.stdout


def run_bench(bench, folder):
    sources = [ROOT / source for source in bench["sources"]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source.relative_to(ROOT)}")

    program = folder / f"{bench['name']}.vvp"
    status, output = run(["iverilog", "-g2012", "-o", str(program), "-s", bench["top"], *map(str, sources)], folder)
    (folder / f"{bench['name']}.compile.log").write_text(output)
    if status != 0:
        raise BenchError(f"iverilog exited with {status}:\n{output.strip()}")

    status, log = run(["vvp", "-n", str(program)], folder)
    (folder / f"{bench['name']}.log").write_text(log)
    if status != 0:
        raise BenchError(f"vvp exited with {status}:\n" + "\n".join(log.strip().splitlines()[-20:]))
    return read_figure(log, bench["figure"], bench["end"]), log


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: python3 benches/logic.py [FOLDER]")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: no output folder (give one, or set SIGNOFF_DIR)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for bench in BENCHES:
        try:
            value, log = run_bench(bench, folder)
        except BenchError as error:
            print(f"logic: {bench['name']} bench: {error}", file=sys.stderr)
            return 1
        for line in log.splitlines():
            if MESSAGE.search(line):
                print(f"{bench['name']}: {line}")
        figures[bench["figure"]] = value

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
