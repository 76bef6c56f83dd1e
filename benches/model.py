import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "rodwell_bias_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"

T0 = 27.0
TEMPS = {"cold": -40.0, "room": 27.0, "hot": 125.0}
LINE_SUPPLIES = {"low": 1.62, "high": 1.98}
NOMINAL_SUPPLY = 1.8
STEPS = 31
OUTPUTS = "abcd"
LEGS = [f"{side}{index}" for side in "abcdf" for index in range(1, 6)]

# the mirror's reference leg is fed with the converter's current at these codes, its drains held at the
# cascodes' source level, as mirror.sp holds them
FIT_CODES = (0, 16, STEPS)
CASCODE_SOURCE = 0.375
I_NOMINAL = 5e-6

# compared cases: none of them is used by a fit
COMPARED_CODES = (None, 0, 6, 24, STEPS)
COMPARED_TEMPS = {"m40": -40.0, "0": 0.0, "27": 27.0, "85": 85.0, "125": 125.0}
MODES = {"sink": (1, 0), "source": (0, 1), "off": (0, 0)}
QUANTITIES = ["temp", "supply", "code", "half", "range", "sink", "source"] + [f"out_{pin}" for pin in OUTPUTS]

# one ngspice run lasts a few seconds; this only catches a hung run
TIMEOUT_S = 900

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|undefined parameter|"
    r"unable to open|is not a valid|too (few|many) parameters|failed!\s*$|could not find|stepping failed",
    re.I,
)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    pass


# parsing

def read_figures(log, names, source):
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{source} reported:\n" + "\n".join(errors[:6]))

    wanted = set(names)
    figures = {}
    for line in log.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, text = match[1], match[2]
        if name in figures:
            raise BenchError(f"{source} printed {name} twice")
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"{source} printed {name} = {text!r}, not a number")
        figures[name] = float(text)

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    return figures


def resistor_pieces(text, cell):
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"no subcircuit {cell}")
    pieces = {}
    for line in body[0].splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__res_")]
        if not models:
            continue
        sizes = dict(token.lower().split("=", 1) for token in tokens[models[0] + 1:] if "=" in token)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"{tokens[0]} in {cell} has no w or l")
        pieces[tokens[0].lower()] = dict(nodes=tokens[1:models[0]], model=tokens[models[0]], w=float(sizes["w"]),
                                         l=float(sizes["l"]))
    return pieces


def resistor_group(pieces, pattern):
    # a group of equal pieces, all between the same two nodes or chained end to end
    group = [piece for name, piece in pieces.items() if re.fullmatch(pattern, name)]
    if not group:
        raise BenchError(f"no resistor pieces named {pattern}")
    if len({(piece["model"], piece["w"], piece["l"], len(piece["nodes"])) for piece in group}) != 1:
        raise BenchError(f"pieces {pattern} differ in size")

    ends = [tuple(piece["nodes"][:2]) for piece in group]
    if len(group) == 1 or len({frozenset(pair) for pair in ends}) == 1:
        joined = "parallel"
    else:
        count = {}
        for pair in ends:
            for node in pair:
                count[node] = count.get(node, 0) + 1
        if sorted(count.values()) != [1, 1] + [2] * (len(group) - 1):
            raise BenchError(f"pieces {pattern} are neither in series nor in parallel")
        joined = "series"
    return dict(group[0], count=len(group), joined=joined)


def mirror_structure(text):
    pieces = resistor_pieces(text, "rodwell_mirror")
    structure = dict(ref_high=resistor_group(pieces, r"xrr\d+"), ref_generic=resistor_group(pieces, r"xrg\d+"),
                     unit=resistor_group(pieces, r"xra1_\d+"))
    expected = dict(ref_high=("res_high_po", "parallel"), ref_generic=("res_generic_po", "series"),
                    unit=("res_high_po", "series"))
    for part, (kind, joined) in expected.items():
        piece = structure[part]
        if not piece["model"].endswith(kind) or (piece["count"] > 1 and piece["joined"] != joined):
            raise BenchError(f"the mirror's {part} pieces are not {kind} in {joined}")
    return structure


# arithmetic

def solve(matrix, vector):
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [left - factor * right for left, right in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def fit_tempco(resistance):
    # exact through three points, about T0, in units of 100 K for conditioning
    if len(resistance) != 3 or min(resistance.values()) <= 0:
        raise BenchError(f"a temperature fit needs three positive resistances, got {resistance}")
    temps = sorted(resistance)
    scaled = [(temp - T0) / 100 for temp in temps]
    c0, c1, c2 = solve([[1, x, x * x] for x in scaled], [resistance[temp] for temp in temps])
    return c0, c1 / c0 / 100, c2 / c0 / 1e4


def tempco(a, b, temp):
    return 1 + a * (temp - T0) + b * (temp - T0) ** 2


def ptat(temp):
    return (temp + 273.15) / (T0 + 273.15)


def fit_difference(points):
    # points: (temp, I_ref, D, drop across R_unit); least squares of
    # (D0 + D2 ln(I_ref / 5 uA)) * PTAT + D1 * (T - T0) - D over the drop, which is the relative error of the output
    if len({temp for temp, _, _, _ in points}) < 2 or len({round(iref, 12) for _, iref, _, _ in points}) < 2:
        raise BenchError("the fit of D needs two temperatures and two reference currents or more")
    rows = []
    for temp, iref, difference, drop in points:
        rows.append(((ptat(temp) / drop, (temp - T0) / 100 / drop, ptat(temp) * math.log(iref / I_NOMINAL) / drop),
                     difference / drop))
    normal = [[sum(row[i] * row[j] for row, _ in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in rows) for i in range(3)]
    d0, d1, d2 = solve(normal, right)
    return d0, d1 / 100, d2


def worst_error(cases):
    # largest |model / transistors - 1| in percent, and the case it was found in; an output that is off
    # counts its current against the current it carries when on
    worst = None
    for label, model, transistors, on_current in cases:
        if not (math.isfinite(model) and math.isfinite(transistors)):
            raise BenchError(f"{label}: model {model}, transistors {transistors}")
        if on_current is None:
            if model * transistors <= 0 or abs(transistors) < 1e-9:
                raise BenchError(f"{label}: model {model:.4e} A, transistors {transistors:.4e} A")
            error = 100 * abs(model / transistors - 1)
        else:
            if model != 0 or not on_current > 0:
                raise BenchError(f"{label}: an off output with model {model} A against {on_current} A when on")
            error = 100 * abs(transistors) / on_current
        if worst is None or error > worst[0]:
            worst = (error, label)
    if worst is None:
        raise BenchError("no case compared")
    return worst


def reference_current(values, temp, code, half):
    high = tempco(values["A_HIGH"], values["B_HIGH"], temp)
    r_string = (values["R_BODY0"] + (code + (0 if half else 0.5)) * values["R_STEP0"]) * high
    return values["K_COPY"] * values["VBG"] / r_string


def unit_current(values, vdd, temp, code, half):
    high = tempco(values["A_HIGH"], values["B_HIGH"], temp)
    generic = tempco(values["A_GENERIC"], values["B_GENERIC"], temp)
    iref = reference_current(values, temp, code, half)
    r_ref = values["R_REF_HIGH0"] * high + values["R_REF_GENERIC0"] * generic
    difference = (values["D0"] + values["D2"] * math.log(iref / I_NOMINAL)) * ptat(temp) + values["D1"] * (temp - T0)
    return (iref * r_ref + difference) / (values["R_UNIT0"] * high) * (1 + values["S_LINE"] * (vdd - NOMINAL_SUPPLY))


def pin_current(values, vdd, temp, code, half, range_, mode):
    # current into the pin, positive while sinking
    unit = (5 if range_ else 1) * unit_current(values, vdd, temp, code, half)
    return {"sink": unit, "source": -values["K_P"] * unit, "off": 0.0}[mode]


def parameters(structure, pieces, string, vbg, converter, mirror, source):
    # pieces: {"unit", "ref_high", "generic"} -> {temp: ohm}, one piece each
    # string: {0: ohm, 31: ohm} at T0 with the half step shorted
    # converter: {(code, temp, supply): (iref, unit leg current)} of the converter feeding the mirror, half step in
    # mirror: {(code, temp): (iref, unit leg current)} of the mirror alone, fed the converter's iref
    # source: PMOS finger current over a quarter of the reference current, rodwell_source alone
    unit0, a_high, b_high = fit_tempco(pieces["unit"])
    ref_high0, _, _ = fit_tempco(pieces["ref_high"])
    generic0, a_generic, b_generic = fit_tempco(pieces["generic"])

    values = dict(VBG=vbg, T0=T0, A_HIGH=a_high, B_HIGH=b_high, A_GENERIC=a_generic, B_GENERIC=b_generic)
    values["R_BODY0"] = string[0]
    values["R_STEP0"] = (string[STEPS] - string[0]) / STEPS
    values["R_UNIT0"] = unit0 * structure["unit"]["count"]
    values["R_REF_HIGH0"] = ref_high0 / structure["ref_high"]["count"]
    values["R_REF_GENERIC0"] = generic0 * structure["ref_generic"]["count"]
    middle = FIT_CODES[1]
    values["K_COPY"] = converter[(middle, T0, NOMINAL_SUPPLY)][0] * (
        values["R_BODY0"] + (middle + 0.5) * values["R_STEP0"]) / vbg
    values["K_P"] = source

    # D as the mirror alone shows it, against its own reference current
    points = []
    for (_, temp), (iref, unit) in mirror.items():
        high = tempco(a_high, b_high, temp)
        r_ref = values["R_REF_HIGH0"] * high + values["R_REF_GENERIC0"] * tempco(a_generic, b_generic, temp)
        drop = unit * values["R_UNIT0"] * high
        points.append((temp, iref, drop - iref * r_ref, drop))
    values["D0"], values["D1"], values["D2"] = fit_difference(points)

    line = {supply: unit for (code, temp, supply), (_, unit) in converter.items() if code == middle and temp == T0}
    low, high = min(line), max(line)
    values["S_LINE"] = (line[high] - line[low]) / ((high - low) * line[NOMINAL_SUPPLY])

    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return values


def printed(values):
    return [
        ("vbg_v", values["VBG"]),
        ("t0_c", values["T0"]),
        ("a_high_ppm", 1e6 * values["A_HIGH"]),
        ("b_high_ppm", 1e6 * values["B_HIGH"]),
        ("a_generic_ppm", 1e6 * values["A_GENERIC"]),
        ("b_generic_ppm", 1e6 * values["B_GENERIC"]),
        ("r_body0_kohm", 1e-3 * values["R_BODY0"]),
        ("r_step0_kohm", 1e-3 * values["R_STEP0"]),
        ("k_copy", values["K_COPY"]),
        ("r_ref_high0_kohm", 1e-3 * values["R_REF_HIGH0"]),
        ("r_ref_generic0_kohm", 1e-3 * values["R_REF_GENERIC0"]),
        ("r_unit0_kohm", 1e-3 * values["R_UNIT0"]),
        ("d0_mv", 1e3 * values["D0"]),
        ("d1_uv", 1e6 * values["D1"]),
        ("d2_mv", 1e3 * values["D2"]),
        ("s_line_pct", 100 * values["S_LINE"]),
        ("k_p", values["K_P"]),
    ]


# decks

def piece_line(name, node, piece):
    body = " 0" if len(piece["nodes"]) == 3 else ""
    return f"x{name} {node} 0{body} {piece['model']} w={piece['w']:g} l={piece['l']:g}"


def pieces_deck(header, netlist, structure, vbg):
    parts = dict(unit=structure["unit"], ref_high=structure["ref_high"], generic=structure["ref_generic"])
    lines = ["rodwell-bias model bench, resistor pieces and the converter's string",
             f".include {header}", f".include {netlist}", "", "* each piece alone, 0.1 V across it"]
    for name, piece in parts.items():
        lines += [f"v{name} {name} 0 0.1", piece_line(name, name, piece)]
    lines += [
        "",
        "* converter with its pass devices held off and the string top forced to vbg",
        f"vvdd vdd 0 {NOMINAL_SUPPLY}",
        "vpgate pgate vdd 0",
        f"vvbg vbg 0 {vbg}",
        f"vtop top 0 {vbg}",
        "viref iref 0 0",
        "vibias ibias 0 0",
        "visense isense 0 0",
    ]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)]
    lines += [f"vhalf half 0 {NOMINAL_SUPPLY}",
              "xconverter vdd 0 vbg top top code0 code1 code2 code3 code4 half pgate iref ibias isense rodwell_converter",
              "", ".control", "set num_threads=1"]

    names = []
    for label, temp in TEMPS.items():
        lines += [f"dc temp {temp:g} {temp:g} 1"]
        measures = {f"pieces_{label}_temp": '"temp-sweep"'}
        measures |= {f"{name}_{label}": f"-0.1/i(v{name})" for name in parts}
        lines += measure_lines(measures)
        names += list(measures)

    for code in (0, STEPS):
        lines += [f"alter vcode{bit} dc = {NOMINAL_SUPPLY if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"dc temp {T0:g} {T0:g} 1"]
        measures = {f"string_{code}_temp": '"temp-sweep"', f"string_{code}": "-v(top)/i(vtop)"}
        lines += measure_lines(measures)
        names += list(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def measure_lines(measures):
    # print shows numdgt digits, where echo of a vector gives only six
    return [line for name, expression in measures.items() for line in (f"let {name} = {expression}", f"print {name}")]


def held_drains(legs, level):
    return [f"vleg_{leg} d{leg} 0 {level}" for leg in legs]


def mirror_ports():
    return "iref ngate " + " ".join(f"d{leg}" for leg in LEGS)


def leg_mean():
    # the held drains source the legs' current, so their branch currents are negative
    return "-(" + " + ".join(f"i(vleg_{leg})" for leg in LEGS) + f")/{len(LEGS)}"


def converter_deck(header, netlist, vbg):
    # the converter with its start-up, its iref feeding the mirror through an ammeter, every mirror drain held
    lines = ["rodwell-bias model bench, converter feeding the mirror", f".include {header}", f".include {netlist}",
             "", f"vvdd vdd 0 {NOMINAL_SUPPLY}", f"vvbg vbg_source 0 {vbg}", "rvbg vbg_source vbg 10k",
             "cvbg vbg 0 1p"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)] + ["vhalf half 0 0"]
    lines += ["xconverter vdd 0 vbg top top code0 code1 code2 code3 code4 half pgate iref_pin ibias isense rodwell_converter",
              "xstartup vdd 0 pgate isense rodwell_startup", "vmeter_ref iref_pin iref 0",
              "vibias ibias 0 0.7",
              f"xmirror 0 {mirror_ports()} rodwell_mirror"]
    lines += held_drains(LEGS, CASCODE_SOURCE)
    lines += ["", ".control", "set num_threads=1"]

    names = []
    points = [(code, temp, NOMINAL_SUPPLY) for code in FIT_CODES for temp in TEMPS.values()]
    points += [(FIT_CODES[1], T0, supply) for supply in LINE_SUPPLIES.values()]
    for code, temp, supply in points:
        name = f"converter_{code}_{temp_label(temp)}_{supply_label(supply)}"
        lines += ["", f"alter vvdd dc = {supply:g}"]
        lines += [f"alter vcode{bit} dc = {supply if code >> bit & 1 else 0:g}" for bit in range(5)]
        lines += [f"dc temp {temp:g} {temp:g} 1"]
        measures = {f"{name}_temp": '"temp-sweep"', f"{name}_supply": "v(vdd)", f"{name}_iref": "i(vmeter_ref)",
                    f"{name}_unit": leg_mean()}
        lines += measure_lines(measures)
        names += list(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, points


def mirror_deck(header, netlist, currents):
    # currents: {(code, temp): iref}, each fed alone into the mirror
    lines = ["rodwell-bias model bench, mirror alone fed the converter's currents", f".include {header}",
             f".include {netlist}", "", f"vvdd vdd 0 {NOMINAL_SUPPLY}", "iiref vdd feed 5u", "rsource vdd feed 1g",
             "vmeter_ref feed iref 0", f"xmirror 0 {mirror_ports()} rodwell_mirror"]
    lines += held_drains(LEGS, CASCODE_SOURCE)
    lines += ["", ".control", "set num_threads=1"]
    names = []
    for (code, temp), iref in currents.items():
        name = f"mirror_{code}_{temp_label(temp)}"
        lines += ["", f"alter iiref dc = {iref:.10e}", f"dc temp {temp:g} {temp:g} 1"]
        measures = {f"{name}_temp": '"temp-sweep"', f"{name}_iref": "i(vmeter_ref)", f"{name}_unit": leg_mean()}
        lines += measure_lines(measures)
        names += list(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def source_deck(header, netlist):
    # the pmos range alone, fed by ideal feeders of 1 uA a unit, every output sourcing into 0.9 V
    lines = ["rodwell-bias model bench, pmos range alone", f".include {header}", f".include {netlist}", "",
             f"vvdd vdd 0 {NOMINAL_SUPPLY}", "ifeed pref_meter 0 4u", "rfeed pref_meter 0 1g",
             "vmeter_pref pref pref_meter 0", "ibias pbias 0 1u", "rbias pbias 0 1g", "vrange range 0 0"]
    lines += [f"vsource{index} source{index} 0 {NOMINAL_SUPPLY}" for index in range(4)]
    lines += [f"vpin_{pin} iout_{pin} 0 0.9" for pin in OUTPUTS]
    lines += ["xsource vdd 0 pref pbias range source0 source1 source2 source3 iout_a iout_b iout_c iout_d rodwell_source",
              "", ".control", "set num_threads=1"]
    names = []
    for label, temp in TEMPS.items():
        lines += [f"dc temp {temp:g} {temp:g} 1"]
        measures = {f"source_{label}_temp": '"temp-sweep"', f"source_{label}_pref": "i(vmeter_pref)"}
        measures |= {f"source_{label}_{pin}": f"i(vpin_{pin})" for pin in OUTPUTS}
        lines += measure_lines(measures)
        names += list(measures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def temp_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def supply_label(supply):
    return f"{round(supply * 100):d}"


def circuit_points(corner_supply):
    # name, supply, temp, code (None: the trim code), range, mode
    supplies = sorted({NOMINAL_SUPPLY, corner_supply})
    points = []
    for code in COMPARED_CODES:
        for supply in supplies:
            for label, temp in COMPARED_TEMPS.items():
                for range_ in (0, 1):
                    for mode in ("sink", "source"):
                        name = f"out_{'trim' if code is None else code}_{supply_label(supply)}_{label}_{range_}_{mode}"
                        points.append((name, supply, temp, code, range_, mode))
    for supply in supplies:
        for range_ in (0, 1):
            points.append((f"out_trim_{supply_label(supply)}_27_{range_}_off", supply, T0, None, range_, "off"))
    return points


def circuit_deck(header, netlist, points, trim):
    lines = ["rodwell-bias model bench, whole circuit " + ("trimmed" if trim else "at fixed codes"),
             f".include {header}", f".include {netlist}", ".include benches/fixture.inc"]
    if trim:
        lines.append(".include benches/trim_dc.ctl")
    lines += [".control", "set num_threads=1"]
    if not trim:
        lines += ["alter rtester = 1", "alter vtester dc = 0.9"]

    names = ["code"] if trim else []
    for name, supply, temp, code, range_, mode in points:
        sinks, sources = MODES[mode]
        lines += ["", f"* {name}", f"alter vvdd dc = {supply:g}", "alter vhalf_set dc = 0",
                  f"alter vrange_set dc = {range_}"]
        lines += [f"alter vsink{index}_set dc = {sinks}" for index in range(4)]
        lines += [f"alter vsource{index}_set dc = {sources}" for index in range(4)]
        if code is not None:
            lines += [f"alter vcode{bit}_set dc = {code >> bit & 1}" for bit in range(5)]
        code_bits = " + ".join(f"{1 << bit} * (v(code{bit}) gt v(vdd)/2)" for bit in range(5))
        measures = {
            "temp": '"temp-sweep"',
            "supply": "v(vdd)",
            "code": code_bits,
            "half": "v(half) gt v(vdd)/2",
            "range": "v(range) gt v(vdd)/2",
            "sink": " + ".join(f"{1 << index} * (v(sink{index}) gt v(vdd)/2)" for index in range(4)),
            "source": " + ".join(f"{1 << index} * (v(source{index}) gt v(vdd)/2)" for index in range(4)),
            "out_a": "-i(vtester)",
            "out_b": "-i(vload_b)",
            "out_c": "-i(vload_c)",
            "out_d": "-i(vload_d)",
        }
        lines += [f"dc temp {temp:g} {temp:g} 1"]
        lines += measure_lines({f"{name}_{quantity}": measures[quantity] for quantity in QUANTITIES})
        names += [f"{name}_{quantity}" for quantity in QUANTITIES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def check_point(figures, point, trim_code):
    name, supply, temp, code, range_, mode = point
    sinks, sources = MODES[mode]
    expected = dict(temp=temp, code=trim_code if code is None else code, half=0, range=range_, sink=15 * sinks,
                    source=15 * sources)
    for quantity, value in expected.items():
        if abs(figures[f"{name}_{quantity}"] - value) > 1e-6:
            raise BenchError(f"{name} ran with {quantity} = {figures[f'{name}_{quantity}']:g}, not {value:g}")
    if abs(figures[f"{name}_supply"] - supply) > 1e-3:
        raise BenchError(f"{name} ran at {figures[f'{name}_supply']:g} V, not {supply:g} V")


def check_ran(figures, expected):
    # expected: {name of a temperature or supply figure: value it must have}
    for name, value in expected.items():
        if abs(figures[name] - value) > 1e-6:
            raise BenchError(f"{name} is {figures[name]:g}, not {value:g}")


# runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def ngspice(folder, stem, deck, names):
    (folder / f"{stem}.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([tool("ngspice"), "-b", f"{stem}.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice {stem}.sp ran over {TIMEOUT_S} s")

    # notes on stderr would split the lines of stdout, so the two are kept apart
    (folder / f"{stem}.log").write_text(done.stdout)
    (folder / f"{stem}.err").write_text(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice {stem}.sp exited with {done.returncode}, see {folder / stem}.log")
    read_figures(done.stderr, [], f"ngspice {stem}.sp")
    return read_figures(done.stdout, names, f"ngspice {stem}.sp")


def model_parameter_names():
    text = MODEL.read_text()
    return re.findall(r"parameter\s+real\s+(\w+)", text)


def run_model(values, cases, folder):
    # cases: (vdd, temp, code, half, range, mode); returns the four pin currents of each
    if sorted(values) != sorted(model_parameter_names()):
        raise BenchError(f"the model's parameters are {model_parameter_names()}, the bench gives {sorted(values)}")
    cases_file = folder / "model_cases.txt"
    lines = []
    for vdd, temp, code, half, range_, mode in cases:
        sinks, sources = MODES[mode]
        lines.append(f"{vdd:.6f} {temp:.3f} {code} {half} {range_} {15 * sinks} {15 * sources}\n")
    cases_file.write_text("".join(lines))
    overrides = [f"-Pmodel_tb.{name}={value:.12e}" for name, value in values.items()]
    compiled = folder / "model.vvp"
    commands = [
        [tool("iverilog"), "-g2012", "-s", "model_tb", "-o", str(compiled), *overrides, str(TESTBENCH), str(MODEL)],
        [tool("vvp"), "-n", str(compiled), f"+cases={cases_file}"],
    ]
    log = ""
    for command in commands:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
        log += done.stdout
        if done.returncode != 0 or re.search(r"error|warning|fatal", done.stdout, re.I):
            (folder / "model.log").write_text(log)
            raise BenchError(f"{Path(command[0]).name} failed:\n{done.stdout[-2000:]}")
    (folder / "model.log").write_text(log)

    names = ["cases"] + [f"iout_{pin}_{index}" for index in range(len(cases)) for pin in OUTPUTS]
    figures = read_figures(log, names, "the model in Icarus")
    if figures["cases"] != len(cases):
        raise BenchError(f"the model ran {figures['cases']:g} cases of {len(cases)}")
    return [tuple(figures[f"iout_{pin}_{index}"] for pin in OUTPUTS) for index in range(len(cases))]


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not re.fullmatch(NUMBER, text.strip()):
        raise BenchError(f"${name} is {text!r}, not a number")
    return float(text)


def environment_file(name):
    text = os.environ.get(name)
    if not text or not Path(text).is_file():
        raise BenchError(f"${name} is {text!r}, not a file")
    return Path(text)


def simulate(folder, header, netlist, structure, points, vbg):
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    trimmed = [point for point in points if point[3] is None]
    fixed = [point for point in points if point[3] is not None]
    half = len(fixed) // 2
    converter, converter_names, converter_points = converter_deck(header, netlist, vbg)
    decks = [
        ("converter", converter, converter_names),
        ("pieces", *pieces_deck(header, netlist, structure, vbg)),
        ("source", *source_deck(header, netlist)),
        ("trimmed", *circuit_deck(header, netlist, trimmed, trim=True)),
        ("codes_low", *circuit_deck(header, netlist, fixed[:half], trim=False)),
        ("codes_high", *circuit_deck(header, netlist, fixed[half:], trim=False)),
    ]

    # at most three ngspice runs at once; the mirror waits for the converter's currents
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {stem: pool.submit(ngspice, folder, stem, deck, names) for stem, deck, names in decks}
        runs = {"converter": futures["converter"].result()}
        check_ran(runs["converter"], {f"converter_{code}_{temp_label(temp)}_{supply_label(supply)}_{quantity}": value
                                      for code, temp, supply in converter_points
                                      for quantity, value in (("temp", temp), ("supply", supply))})
        currents = {(code, temp): runs["converter"][f"converter_{code}_{temp_label(temp)}_180_iref"]
                    for code in FIT_CODES for temp in TEMPS.values()}
        futures["mirror"] = pool.submit(ngspice, folder, "mirror", *mirror_deck(header, netlist, currents))
        runs |= {stem: future.result() for stem, future in futures.items() if stem != "converter"}
    return runs, converter_points, currents


def block_figures(runs, converter_points, currents):
    converter = {}
    for code, temp, supply in converter_points:
        name = f"converter_{code}_{temp_label(temp)}_{supply_label(supply)}"
        iref, unit = runs["converter"][f"{name}_iref"], runs["converter"][f"{name}_unit"]
        if not 1e-6 < iref < 20e-6 or unit <= 0:
            raise BenchError(f"{name}: the converter gives {iref:.4e} A and the legs {unit:.4e} A")
        converter[(code, temp, supply)] = (iref, unit)

    mirror = {}
    for code, temp in currents:
        name = f"mirror_{code}_{temp_label(temp)}"
        check_ran(runs["mirror"], {f"{name}_temp": temp})
        iref, unit = runs["mirror"][f"{name}_iref"], runs["mirror"][f"{name}_unit"]
        if abs(iref / currents[(code, temp)] - 1) > 1e-3:
            raise BenchError(f"{name} took {iref:.4e} A of the {currents[(code, temp)]:.4e} A fed to it")
        mirror[(code, temp)] = (iref, unit)

    check_ran(runs["source"], {f"source_{label}_temp": temp for label, temp in TEMPS.items()})
    reference = runs["source"]["source_room_pref"]
    fingers = [runs["source"][f"source_room_{pin}"] for pin in OUTPUTS]
    if not 3e-6 < reference < 5e-6 or min(fingers) <= 0:
        raise BenchError(f"the pmos range takes {reference:.4e} A and sources {min(fingers):.4e} A at the least")
    source = sum(fingers) / len(fingers) / (reference / 4)
    return converter, mirror, source


def evaluate(runs, points, structure, vbg, folder, converter_points, currents):
    code = runs["trimmed"]["code"]
    if code != int(code) or not 0 <= code <= STEPS:
        raise BenchError(f"the trim search gave code {code:g}")
    code = int(code)

    # every point must have run in the state it was set to
    circuit = runs["trimmed"] | runs["codes_low"] | runs["codes_high"]
    for point in points:
        check_point(circuit, point, code)
    pieces_run = runs["pieces"]
    ran = {f"pieces_{label}_temp": temp for label, temp in TEMPS.items()}
    ran |= {f"string_{steps}_temp": T0 for steps in (0, STEPS)}
    check_ran(pieces_run, ran)

    pieces = {part: {temp: pieces_run[f"{part}_{label}"] for label, temp in TEMPS.items()}
              for part in ("unit", "ref_high", "generic")}
    string = {steps: pieces_run[f"string_{steps}"] for steps in (0, STEPS)}
    converter, mirror, source = block_figures(runs, converter_points, currents)
    values = parameters(structure, pieces, string, vbg, converter, mirror, source)

    # the model in icarus against the transistors, at the same points; an off output is held to the
    # current the model gives it when on
    cases = [(supply, temp, code if point_code is None else point_code, 0, range_, mode)
             for _, supply, temp, point_code, range_, mode in points]
    rows = []
    compared = []
    for point, case, currents_model in zip(points, cases, run_model(values, cases, folder)):
        expected = pin_current(values, *case)
        on_current = None if case[5] != "off" else (5 if case[4] else 1) * unit_current(values, *case[:4])
        for pin, model in zip(OUTPUTS, currents_model):
            if abs(model - expected) > 1e-9 * abs(expected):
                raise BenchError(f"the model gives {model:.6e} A at {point[0]}, its equations {expected:.6e} A")
            transistors = circuit[f"{point[0]}_out_{pin}"]
            rows.append((f"{point[0]}_{pin}", *case, model, transistors))
            compared.append((f"{point[0]}_{pin}", model, transistors, on_current))
    with open(folder / "model_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "vdd", "temp", "code", "half", "range", "mode", "model", "transistors"])
        writer.writerows(rows)
    error_pct, worst = worst_error(compared)
    return error_pct, worst, code, values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    corner_supply = environment_number("SIGNOFF_VDD")
    vbg = environment_number("SIGNOFF_VBG")
    folder.mkdir(parents=True, exist_ok=True)

    structure = mirror_structure((ROOT / "ip" / "rodwell_mirror.spice").read_text())
    points = circuit_points(corner_supply)
    runs, converter_points, currents = simulate(folder, header, netlist, structure, points, vbg)
    error_pct, worst, code, values = evaluate(runs, points, structure, vbg, folder, converter_points, currents)

    print(f"error_pct = {error_pct:.4f}")
    print(f"code = {code}")
    for name, value in printed(values):
        print(f"{name} = {value:.7g}")
    sys.stdout.flush()
    print(f"largest error at {worst}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
