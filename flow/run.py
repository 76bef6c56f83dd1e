#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP_SLACK = re.compile(rf"^(\S+)\s+({NUMBER})$")

# the stock finish stage reports the worst slack over all corners at once, so this
# hook, sourced after it on the extracted layout, writes each corner's own slack
CORNER_HOOK = """\
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]
foreach scene $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "scene $scene $delay"
    close $channel
    report_checks -scenes $scene -path_delay $delay -format slack_only >> $report
  }
}
"""


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: can't be read ({error.strerror})") from None


def read_slacks(path):
    slacks = {}
    section = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        words = line.split()
        if words[0] == "scene" and len(words) == 3 and words[2] in ("max", "min"):
            section = (words[1], words[2])
            if section in slacks:
                raise ReportError(f"{path}:{number}: scene {words[1]} {words[2]} reported twice")
            slacks[section] = []
            continue
        match = GROUP_SLACK.match(line)
        if section is None or not match:
            raise ReportError(f"{path}:{number}: can't parse '{line}'")
        slacks[section].append(float(match[2]))

    worst = {}
    for delay in ("max", "min"):
        for corner in CORNERS:
            if not slacks.get((corner, delay)):
                raise ReportError(f"{path}: no {delay} slack for corner {corner}")
        worst[delay] = min(min(slacks[(corner, delay)]) for corner in CORNERS)
    return worst["max"], worst["min"]


def read_route(metrics_path, drc_path):
    # keys repeat in the stage's metrics, and the last one is the final check
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: can't parse ({error})") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{metrics_path}: no count {key}")
        counts[key] = value

    listed = sum(1 for line in read_text(drc_path).splitlines() if line.strip().startswith("violation type:"))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise ReportError(f"{drc_path}: lists {listed} violations where {metrics_path} counts "
                          f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def read_derate(path):
    text = read_text(path)
    if "Created by write_sdc" not in text:
        raise ReportError(f"{path}: not written by the timer's write_sdc")
    margins = {"-early": [], "-late": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = words[1:-1]
        sides = [side for side in margins if side in options]
        if not re.fullmatch(NUMBER, words[-1]) or len(sides) != 1 or not all(word.startswith("-") for word in options):
            raise ReportError(f"{path}:{number}: can't parse '{line.strip()}'")
        factor = float(words[-1])
        margins[sides[0]].append(1 - factor if sides[0] == "-early" else factor - 1)
    for side, values in margins.items():
        if not values:
            raise ReportError(f"{path}: no set_timing_derate {side}")
    return round(100 * min(min(values) for values in margins.values()), 3)


def read_figures(work):
    setup, hold = read_slacks(work / "reports" / "6_corner_slack.rpt")
    violations = read_route(work / "logs" / "5_2_route.json", work / "reports" / "5_route_drc.rpt")
    derate = read_derate(work / "results" / "6_final.sdc")
    return dict(setup_slack_ns=setup, hold_slack_ns=hold, route_violations=violations, derate_pct=derate)


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on the PATH")

    # a fresh run every time, since the flow's make does not see a changed configuration
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    hook = work / "corner_slack.tcl"
    hook.write_text(CORNER_HOOK)

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"RESULTS_DIR={work / 'results'}", f"LOG_DIR={work / 'logs'}", f"REPORTS_DIR={work / 'reports'}",
               f"OBJECTS_DIR={work / 'objects'}", f"NUM_CORES={CORES}", f"POST_FINAL_REPORT_TCL={hook}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise ReportError(f"the flow failed (exit {done.returncode}), see {log}:\n{tail}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        run_flow(work.resolve())
        figures = read_figures(work.resolve())
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
