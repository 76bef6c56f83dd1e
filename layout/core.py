import argparse
import math
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# sky130 gds layers
NWELL, TAP, LICON, LI, MCON = (64, 20), (65, 44), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, MET1_RES = (93, 44), (94, 20), (68, 13)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)


# kit device cells from magic

def generate(devices, folder):
    """devices maps a cell name to (generator, {parameter: value}); returns the gds of each"""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (generator, params) in devices.items():
        # magic's load reads a cell left by an earlier run, and the generator would paint over it
        for old in (folder / f"{name}.mag", folder / f"{name}.gds"):
            old.unlink(missing_ok=True)
        script.append(f"load {name}")
        script.append(f"set p [sky130::sky130_fd_pr__{generator}_defaults]")
        script += [f"dict set p {key} {value}" for key, value in params.items()]
        script.append(f"sky130::sky130_fd_pr__{generator}_draw $p")
        script.append(f"save {name}")
        script.append(f"gds write {name}.gds")
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")
    rcfile = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(folder / "generate.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True, timeout=300)
    paths = {name: folder / f"{name}.gds" for name in devices}
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise SystemExit(f"magic wrote no {', '.join(missing)}, see {folder / 'generate.log'}")
    return paths


def import_cell(layout, path):
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    return cell


# shapes, contacts and vias

def snap(value):
    """to the 5 nm manufacturing grid"""
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    """via2 and via3 stacked, met2 to met4"""
    via2(cell, x, y)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def contact_row(cell, layer, x1, y1, x2, y2, margin, pitch):
    """0.17 um contacts on a horizontal or vertical line, evenly spread, none within margin of its ends"""
    length = abs(x2 - x1) + abs(y2 - y1)
    count = max(1, int((length - 2 * margin - 0.17) / pitch) + 1)
    step_x, step_y = ((x2 - x1) / length, (y2 - y1) / length) if length else (0, 0)
    for index in range(count):
        offset = (index - (count - 1) / 2) * pitch
        x, y = snap((x1 + x2) / 2 + offset * step_x), snap((y1 + y2) / 2 + offset * step_y)
        box(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def tap_bar(cell, x1, y1, x2, y2, implant=PSDM, metal=True, inset=0.0):
    """0.4 um of tap on a horizontal or vertical centre line, with li and optionally met1, no licon within inset of
    its ends"""
    # the ends in ascending order, so that the implant grows past both ends whichever way the bar is given
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    half_x, half_y = (0.0, 0.2) if y1 == y2 else (0.2, 0.0)
    for layer in (TAP, LI, MET1) if metal else (TAP, LI):
        box(cell, layer, x1 - half_x, y1 - half_y, x2 + half_x, y2 + half_y)
    box(cell, implant, x1 - half_x - 0.125, y1 - half_y - 0.125, x2 + half_x + 0.125, y2 + half_y + 0.125)
    contact_row(cell, LICON, x1, y1, x2, y2, 0.12 + inset, 0.5)
    if metal:
        contact_row(cell, MCON, x1, y1, x2, y2, 0.1, 0.5)


def guard_ring(cell, x1, y1, x2, y2):
    """ptap ring on the centre lines x1, x2, y1, y2, 0.4 um wide, with li and met1"""
    tap_bar(cell, x1 - 0.2, y1, x2 + 0.2, y1)
    tap_bar(cell, x1 - 0.2, y2, x2 + 0.2, y2)
    tap_bar(cell, x1, y1 + 0.2, x1, y2 - 0.2)
    tap_bar(cell, x2, y1 + 0.2, x2, y2 - 0.2)


# routing channel: one met2 track a net, met1 drops with a via

class Channel:
    def __init__(self, cell, nets, y_first, pitch=0.6, width=0.3, wide=None):
        self.cell = cell
        self.widths = {net: (wide or {}).get(net, width) for net in nets}
        self.y = {}
        sign, gap = (1 if pitch > 0 else -1), abs(pitch) - width
        edge = None
        for net in nets:
            half = self.widths[net] / 2
            self.y[net] = y_first if edge is None else edge + sign * (gap + half)
            edge = self.y[net] + sign * half
        self.last = self.y[nets[-1]]
        self.span = {}

    def drop(self, net, x, y_from, width=0.3):
        """met1 from a device terminal at y_from to the net's track"""
        y = self.y[net]
        reach = 0.16 if y > y_from else -0.16
        box(self.cell, MET1, x - width / 2, y_from, x + width / 2, y + reach)
        self.via(net, x)

    def connect(self, net, *pins):
        """met1 from each device pin, a DBox on met1 overlapped by 0.1 um, to the net's track"""
        for pin in pins:
            inside = pin.top - 0.1 if self.y[net] > pin.top else pin.bottom + 0.1
            self.drop(net, pin.center().x, inside, min(pin.width(), 0.5))

    def via(self, net, x):
        self.extend(net, x)
        via1(self.cell, x, self.y[net])

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y, half = self.y[net], self.widths[net] / 2
            box(self.cell, MET2, low - 0.16, y - half, high + 0.16, y + half)


# rodwell_mirror

FINGER_PITCH = 3.4
HIGH_PO_PITCH = 1.17
GENERIC_PO_PITCH = 1.21

# terminals of the generated cells, from their origins
FINGER_SD_X = 1.145
FINGER_SD_END = 5.0
HIGH_PO_HEAD = 41.0
GENERIC_PO_HEAD = 38.6


def mirror_nets(device):
    if device == "dummy":
        return "vss", "vss"
    if device.startswith("r"):
        return "sref", "ngate"
    return "s" + device, "d" + device


def mirror(layout, cells):
    top = layout.create_cell("rodwell_mirror")
    finger, high_po, generic_po = cells["mirror_nfet"], cells["core_high_po"], cells["mirror_generic_po"]
    legs = [f"{side}{index}" for index in range(1, 6) for side in "abcdf"]

    # device rows, reference pair at the centre, the legs mirrored about it, the second row with a/b and c/d swapped.
    # the legs of one output sit together, so that a steered drain runs beside no other output's drop.
    half = sorted(legs) + ["r1", "r2"]
    row1 = ["dummy"] + half + half[::-1] + ["dummy"]
    partner = {"a": "b", "b": "a", "c": "d", "d": "c", "f": "f"}
    swapped = [partner[name[0]] + name[1] for name in sorted(legs)] + ["r2", "r1"]
    row2 = ["dummy"] + swapped + swapped[::-1] + ["dummy"]

    # high_po strips: every leg three strips a side and r_ref two, mirrored so each centroid sits at the centre
    strips_half = legs * 3 + ["ref", "ref"]
    strips = ["dummy"] + strips_half + strips_half[::-1] + ["dummy"]

    # vertical stack, in um from the bottom of the ring
    row_width = (len(row1) - 1) * FINGER_PITCH + FINGER_PITCH / 2
    resistor_width = (len(strips) - 1) * HIGH_PO_PITCH + 3.0 + 9 * GENERIC_PO_PITCH
    x_strips = 8.0
    x_devices = x_strips + max(0.0, (resistor_width - row_width) / 2)
    x_generic = x_strips + (len(strips) - 1) * HIGH_PO_PITCH + 3.0
    x_columns = max(x_devices + row_width, x_generic + 9 * GENERIC_PO_PITCH) + 2.0
    capacitor = cells["mirror_mim"]
    cap_box = capacitor.dbbox()
    x_caps = x_columns + len(legs) + 4.0 - cap_box.left
    x_ring_left, x_ring_right = 1.0, x_caps + cap_box.right + 2.0

    bottom_nets = ["vss", "rref"] + [f"{node}{leg}" for leg in legs for node in ("m1_", "m3_", "m5_")]
    bottom_nets += [f"g{index}" for index in (2, 4, 6)]
    top_nets = ["vss", "sref"] + [f"s{leg}" for leg in legs] + [f"{node}{leg}" for leg in legs for node in ("m2_", "m4_")]
    top_nets += [f"g{index}" for index in (1, 3, 5, 7)]
    # drain tracks grouped by output with a vss shield between groups, so that a switched finger's drain
    # couples onto no other output's drain
    device_nets = [f"s{leg}" for leg in legs] + ["sref", "ngate", "vss"]
    shields = []
    for side in "abcdf":
        if side != "a":
            shields.append(f"shield_{side}")
            device_nets.append(shields[-1])
        device_nets += [f"d{side}{index}" for index in range(1, 6)]

    # the r_ref path carries 5 uA in series with 40 kohm, so its tracks are wide
    wide = {"sref": 1.5, "rref": 1.5}
    y_ring = 0.0
    bottom = Channel(top, bottom_nets[::-1], y_ring + 1.2, wide=wide)
    y_strips = bottom.last + 43.2
    upper = Channel(top, top_nets, y_strips + 43.0, wide=wide)
    y_row1 = upper.last + 6.2
    middle = Channel(top, device_nets, y_row1 + 6.9, wide=wide)
    y_row2 = middle.last + 6.9
    y_ring_top = y_row2 + 6.3

    # mirror devices: source left, drain right, gate contact on the side away from the channel
    for row, y, flip in ((row1, y_row1, False), (row2, y_row2, True)):
        sign = -1 if flip else 1
        x_row = x_devices + (FINGER_PITCH / 2 if flip else 0)
        transform = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(0, y))
        gates = []
        for index, device in enumerate(row):
            x = x_row + index * FINGER_PITCH
            top.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(db.DVector(x, 0)) * transform))
            source, drain = mirror_nets(device)
            middle.drop(source, x - FINGER_SD_X, y + sign * FINGER_SD_END, 0.23)
            middle.drop(drain, x + FINGER_SD_X, y + sign * FINGER_SD_END, 0.23)
            if device == "dummy":
                # gate, source and drain shorted on met1
                box(top, MET1, x - 1.26, y - sign * 5.235, x + 1.26, y - sign * 4.845)
            else:
                gates.append(x)
        box(top, MET1, gates[0] - 0.98, y - sign * 5.4, gates[-1] + 0.98, y - sign * 5.005)
        tap_bar(top, x_ring_left, y + sign * 5.9, x_ring_right, y + sign * 5.9, metal=False, inset=1.0)

    # gate line: both gate rails and the ngate track on one met3 column at the centre
    x_gate = x_devices + (len(row1) - 1) / 2 * FINGER_PITCH + FINGER_PITCH / 4
    y_rail1, y_rail2 = y_row1 - 5.2, y_row2 + 5.2
    for y in (y_rail1, y_rail2):
        via1(top, x_gate, y)
        via2(top, x_gate, y)
    via2(top, x_gate, middle.y["ngate"])
    box(top, MET3, x_gate - 0.2, y_rail1, x_gate + 0.2, y_rail2)

    # high_po strips
    strip_array(top, high_po, x_strips, y_strips, strips, upper, bottom,
                lambda name: [f"s{name}"] + [f"m{step}_{name}" for step in range(1, 6)] + ["vss"],
                {"dummy": ("vss", "vss"), "ref": ("sref", "rref")})

    # generic_po pieces of r_ref in series, dummies at both ends
    nodes = ["rref"] + [f"g{step}" for step in range(1, 8)] + ["vss"]
    for index in range(10):
        x = x_generic + index * GENERIC_PO_PITCH
        top.insert(db.DCellInstArray(generic_po.cell_index(), db.DTrans(db.DVector(x, y_strips))))
        if index in (0, 9):
            upper_net, lower_net = "vss", "vss"
        elif index % 2:
            lower_net, upper_net = nodes[index - 1], nodes[index]
        else:
            upper_net, lower_net = nodes[index - 1], nodes[index]
        upper.drop(upper_net, x, y_strips + GENERIC_PO_HEAD)
        bottom.drop(lower_net, x, y_strips - GENERIC_PO_HEAD)

    # sources and sref down to the resistor tops on met3 columns, sref's wide with a row of vias at each end
    for column, net in enumerate([f"s{leg}" for leg in legs] + ["sref"]):
        x = x_columns + column * 1.0
        half = 0.2
        if net == "sref":
            x, half = x + 0.5, 0.6
        for channel in (middle, upper):
            channel.extend(net, x + half - 0.2)
            for offset in ((-0.45, 0.0, 0.45) if net == "sref" else (0.0,)):
                via2(top, x, channel.y[net] + offset)
        reach = 0.7 if net == "sref" else 0.0
        box(top, MET3, x - half, upper.y[net] - reach, x + half, middle.y[net] + reach)

    # gate-line capacitor: top plates joined above the array and taken up to ngate, bottom plates below and to vss
    top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DVector(x_caps, y_strips))))
    layer = top.layout().layer(*MET4)
    plates = db.Region(capacitor.begin_shapes_rec(layer)).merged()
    plates = sorted((piece.bbox().to_dtype(top.layout().dbu) for piece in plates.each()), key=lambda piece: piece.left)
    y_plate_top, y_plate_bottom = y_strips + cap_box.top, y_strips + cap_box.bottom
    for piece in plates:
        left, right = x_caps + piece.left, x_caps + piece.right
        if piece.width() > 1.0:
            box(top, MET4, left, y_plate_top - 0.1, right, y_plate_top + 1.4)
        else:
            box(top, MET4, left, y_plate_bottom + 0.1, right, y_plate_bottom - 1.4)
    x_first, x_last = x_caps + plates[0].left, x_caps + plates[-1].right
    box(top, MET4, x_first, y_plate_top + 0.6, x_last, y_plate_top + 1.4)
    box(top, MET4, x_first, y_plate_bottom - 0.6, x_last, y_plate_bottom - 1.4)
    x_riser = x_first + 1.0
    box(top, MET4, x_riser - 0.5, y_plate_top + 1.0, x_riser + 0.5, middle.y["ngate"])
    via3(top, x_riser, middle.y["ngate"])
    middle.extend("ngate", x_riser)
    box(top, MET4, x_riser - 0.5, y_plate_bottom - 1.0, x_riser + 0.5, bottom.y["vss"])
    via3(top, x_riser, bottom.y["vss"])
    bottom.extend("vss", x_riser)

    # guard ring, with every vss track tied to both sides
    guard_ring(top, x_ring_left, y_ring, x_ring_right, y_ring_top)
    for channel in (bottom, upper, middle):
        for x in (x_ring_left, x_ring_right):
            channel.via("vss", x)
    for net in shields:
        for x in (x_ring_left, x_ring_right):
            middle.via(net, x)

    # iref joins ngate through a metal link, so that the two ports stay apart in the netlist
    y_link = middle.y["ngate"]
    x_link = x_devices - 3.5
    middle.via("ngate", x_link)
    box(top, MET1, x_link + 0.16, y_link - 0.5, x_link - 2.2, y_link + 0.5)
    box(top, MET1_RES, x_link - 0.5, y_link - 0.5, x_link - 1.5, y_link + 0.5)
    via1(top, x_link - 1.95, y_link)
    box(top, MET2, x_ring_left - 1.5, y_link - 0.16, x_link - 1.79, y_link + 0.16)
    label(top, MET2_LABEL, x_ring_left - 1.5, y_link, "iref")

    # every drain track and shield runs the whole width of the array, so that the cascode's legs below can reach
    # each of them on a straight strap
    drains = [net for net in device_nets if net.startswith("d")]
    low = min(middle.span[net][0] for net in drains)
    high = max(middle.span[net][1] for net in drains)
    for net in drains + shields:
        middle.extend(net, low)
        middle.extend(net, high)

    # ports
    for net in device_nets:
        if net.startswith("d"):
            label(top, MET2_LABEL, middle.span[net][0], middle.y[net], net)
    label(top, MET2_LABEL, middle.span["ngate"][1], middle.y["ngate"], "ngate")
    label(top, MET1_LABEL, x_ring_left, (y_ring + y_ring_top) / 2, "vss")

    for channel in (bottom, upper, middle):
        channel.draw()
    return top


# rodwell_cascode

STRIP_PITCH = 2.2
RISER_PITCH = 0.9


class Device:
    """a placed mosfet with its gate contact at the bottom, the gate pad on y, and its met1 pins"""

    def __init__(self, top, cell, x, mirror=False, y=0.0):
        layout = top.layout()
        region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
        pins = sorted((piece.bbox().to_dtype(layout.dbu) for piece in region.each()), key=lambda pin: pin.bottom)
        gate, *stripes = pins
        left, right = sorted(stripes, key=lambda pin: pin.left)
        outline = cell.dbbox()
        flip = db.DTrans(db.DTrans.M90) if mirror else db.DTrans()
        outline = flip * outline
        transform = db.DTrans(db.DVector(x - outline.left, y - gate.bottom)) * flip
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.gate, self.source, self.drain = (transform * pin for pin in (gate, left, right))
        self.left, self.right = x, x + outline.width()
        self.top = (transform * outline).top


def via_stack(cell, x, y, top_layer):
    """met1 up to met3 or met4 at one point"""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top_layer == MET4:
        box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def strip_array(top, cell, x_strips, y_strips, strips, upper, lower, chain_nodes, fixed):
    """res_high_po strips on one pitch, each named chain zig-zagging between the upper and lower tracks in the
    order its strips stand, and the fixed strips on their own nets"""
    chain = {}
    for index, name in enumerate(strips):
        x = x_strips + index * HIGH_PO_PITCH
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y_strips))))
        if name in fixed:
            upper_net, lower_net = fixed[name]
        else:
            order = chain[name] = chain.get(name, 0) + 1
            nodes = chain_nodes(name)
            if order % 2:
                upper_net, lower_net = nodes[order - 1], nodes[order]
            else:
                upper_net, lower_net = nodes[order], nodes[order - 1]
        upper.drop(upper_net, x, y_strips + HIGH_PO_HEAD)
        lower.drop(lower_net, x, y_strips - HIGH_PO_HEAD)

    # one p+ implant over the whole array, since the strips' own implants leave gaps under psdm.1
    box(top, PSDM, x_strips - 0.455, y_strips - 42.19, x_strips + (len(strips) - 1) * HIGH_PO_PITCH + 0.455,
        y_strips + 42.19)


def cascode_devices():
    """the mosfets of the schematic, by name: (kit device such as pfet_01v8_lvt, drain, gate, source, w, l)"""
    devices = {}
    text = (ROOT / "ip" / "rodwell_cascode.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("xm"):
            continue
        params = dict(word.split("=") for word in words[6:] if "=" in word)
        kind = words[5].removeprefix("sky130_fd_pr__")
        devices[words[0]] = (kind, words[1], words[2], words[3], float(params["w"]), float(params["l"]))
    return devices


def device_cell(kind, w, l):
    return f"cascode_{kind}_w{w:g}_l{l:g}".replace(".", "p")


def cascode(layout, cells):
    top = layout.create_cell("rodwell_cascode")
    devices = cascode_devices()
    outputs = "abcd"

    # matched row: dummy, the steering pairs interleaved by output, the feeders, dummy
    # the pin side is mirrored so that each pair's two sources meet in the middle
    row = [("dummy", False)]
    for finger in range(1, 6):
        for output in outputs:
            row += [(f"xmp{output}{finger}", True), (f"xmq{output}{finger}", False)]
    row += [(f"xmcf{index}", False) for index in range(1, 6)] + [("dummy", False), ("xmb", False)]
    def group_of(name):
        return "range" if name.startswith("xmrg") else name[3]

    # logic beside the row, one group an output, each with its nfets, then its pfets in their own nwell
    logic = [name for name in devices if name not in dict(row)]
    groups_x = ["range"] + list(outputs)

    placed = {}
    dummies = []
    x = 0.0
    for name, mirror in row:
        cell = cells[device_cell("nfet_01v8", 4, 0.4)] if name == "dummy" else cells[device_cell(*devices[name][0:1],
                                                                                            *devices[name][4:])]
        device = Device(top, cell, x, mirror)
        if name == "dummy":
            dummies.append(device)
        else:
            placed[name] = device
        x = device.right + 0.6
    x_diode_riser = x + 0.4
    x_gate_risers = x_diode_riser + RISER_PITCH
    x = x_gate_risers + RISER_PITCH * 16 + 1.0
    wells, group_end = [], {}
    for group in groups_x:
        members = [name for name in logic if group_of(name) == group]
        for kind in ("nfet", "pfet"):
            if kind == "pfet":
                x_well = x + 0.4
                x = x_well + 1.0
            for name in members:
                if devices[name][0].startswith(kind):
                    placed[name] = device = Device(top, cells[device_cell(devices[name][0], *devices[name][4:])], x)
                    x = device.right + 0.6
        x_tap = x + 0.4
        wells.append((x_well, x_tap))
        x = x_tap + 1.6
        group_end[group] = x
        x += 8.0
    y_row_top = round(max(device.top for device in placed.values()), 2)

    # nwells of the pfets, each tied to vdd by an ntap bar, with an ntap bar under its pfets
    well_taps = []
    for x_well, x_tap in wells:
        box(top, NWELL, x_well, -1.3, x_tap + 0.8, y_row_top + 0.4)
        tap_bar(top, x_tap, -0.6, x_tap, y_row_top - 0.6, implant=NSDM)
        tap_bar(top, x_well + 0.8, -0.6, x_tap - 0.2, -0.6, implant=NSDM, metal=False)
        well_taps.append(db.DBox(x_tap - 0.2, 0.2, x_tap + 0.2, y_row_top - 0.6))

    # tracks above the row and below it: the quiet nets first, then the gate lines, then the logic, with a vss
    # shield between groups. a gate line floats for a moment while its finger is steered, and an edge coupled
    # onto it then kicks the unit drain, which the mirror passes on to every other output.
    upper_used, lower_used = set(), set()
    cascodes = {name for name, _ in row if name != "dummy"} - {"xmb"}
    for name, (kind, drain, gate, source, w, l) in devices.items():
        upper_used.update([drain] if name in cascodes else [drain, source])
        lower_used.add(gate)
    rails = [f"vcas_{output}" for output in outputs]
    gate_lines = {output: [f"g{output}_pin1", f"g{output}_dump1", f"g{output}_pin", f"g{output}_dump"]
                  for output in outputs}
    logic = {output: [f"{line}_{output}" for line in ("sinkb", "sinkon", "pinoff", "dumpoff")] + [f"vr{output}"]
             for output in outputs}
    quiet = ["vss"] + [f"iout_{output}" for output in outputs] + ["vdd", "pref", "pbias", "ibias", "xb"] + rails
    groups = [quiet] + [[line] for output in outputs for line in gate_lines[output]] + [sum(logic.values(), [])]
    groups[-1] += ["rangeb", "rangeon", "range"] + [f"sink{index}" for index in range(4)]
    shields = []

    def order(used, extra=()):
        nets = []
        for index, group in enumerate(groups):
            members = [net for net in group if net in used or net in extra]
            if index and members:
                shields.append(f"shield{len(shields)}")
                nets.append(shields[-1])
            nets += members
        leftover = sorted(used - set(nets))
        assert not leftover, leftover
        return nets

    # the gate lines rise in one column between the row and the logic, so below the row they span the row
    # alone and above it they run out to their drivers over the logic tracks, which are nearer the row
    groups = [quiet, groups[-1]] + groups[1:-1]
    upper_nets = order(upper_used, rails + ["ibias", "xb"])
    groups = [["vss", "ibias"]] + groups[2:] + [groups[1]]
    lower_nets = order(lower_used, ["vss"])
    upper = Channel(top, upper_nets, y_row_top + 0.8)
    lower = Channel(top, lower_nets, -0.8, pitch=-0.6)
    port_y = upper.y[upper_nets[-1]] + 0.9

    # the leg ports sit just above the quiet tracks, since a long riser beside its neighbour couples the two legs
    leg_y = max(upper.y[net] for net in quiet if net in upper.y) + 0.9

    # terminals to the tracks, cascode sources up to their ports
    for name, device in placed.items():
        kind, drain, gate, source, w, l = devices[name]
        upper.connect(drain, device.drain)
        lower.connect(gate, device.gate)
        if name in cascodes:
            pin = device.source
            box(top, MET1, pin.left, pin.top - 0.1, pin.right, leg_y + 0.16)
        else:
            upper.connect(source, device.source)
    for device in dummies:
        upper.connect("vss", device.source, device.drain)
        lower.connect("vss", device.gate)
    upper.connect("vdd", *well_taps)

    # grounded met1 between the gate drops of neighbouring pairs
    for left, right in zip(row, row[1:]):
        if left[0][3:4] != right[0][3:4] and left[0].startswith("xm") and right[0].startswith("xm"):
            x_gap = (placed[left[0]].right + placed[right[0]].left) / 2
            box(top, MET1, x_gap - 0.07, lower.y["vss"], x_gap + 0.07, lower.last - 0.2)
            via1(top, x_gap, lower.y["vss"])

    # each pair's sources joined above the tracks, one port a leg, taken up to met4 under the top of the ring so
    # that the mirror's drains reach it from above
    leg_ports = {}
    for output in outputs:
        for finger in range(1, 6):
            pin, dump = placed[f"xmp{output}{finger}"].source, placed[f"xmq{output}{finger}"].source
            box(top, MET1, pin.left, leg_y - 0.2, dump.right, leg_y + 0.16)
            leg_ports[f"d{output}{finger}"] = pin.center().x
    for index in range(1, 6):
        leg_ports[f"df{index}"] = placed[f"xmcf{index}"].source.center().x
    for net, x in leg_ports.items():
        box(top, MET1, x - 0.15, leg_y, x + 0.15, port_y)
        via_stack(top, x, port_y - 0.05, MET4)
        label(top, MET4_LABEL, x, port_y - 0.05, net)

    # nets on both sides joined by risers at the end of their group
    x_riser = {group: end for group, end in group_end.items()}
    x_riser["ibias"] = x_diode_riser
    x_riser.update({output: x_gate_risers for output in outputs})
    for net in lower_nets:
        if net in upper_nets and net != "vss":
            if net == "ibias" or net.startswith("range"):
                group = net[:5]
            elif net[0] == "g":
                group = net[1]
            else:
                group = net[2] if net.startswith("vr") else net[-1]
                x_riser.setdefault("logic_" + group, group_end[group])
                group = "logic_" + group
            lower.via(net, x_riser[group])
            upper.drop(net, x_riser[group], lower.y[net] - 0.16, 0.26)
            x_riser[group] += RISER_PITCH if net[0] == "g" else 0.6
            if net[0] == "g":
                x_riser.update({output: x_riser[group] for output in outputs})

    # grounded met1 between the gate risers and beside the ibias riser. side by side over the row, a riser
    # rising by a volt kicked the floating gate next to it by 0.1 v, and the unit drain below followed it
    gate_nets = [net for output in outputs for net in gate_lines[output]]
    y_low = min(lower.y[net] for net in gate_nets) - 0.2
    y_high = max(upper.y[net] for net in gate_nets) + 0.2
    for index in range(17):
        x_shield = x_diode_riser + RISER_PITCH * (index + 0.5)
        box(top, MET1, x_shield - 0.07, y_low, x_shield + 0.07, y_high)
        lower.via("vss", x_shield)
    x = max(x_riser.values())
    x_risers_end = x

    # resistor strips under the row: dummy, the bias chain, four segments for each output rail, dummy
    chains = [("xb", "vss", 8)] + [("ibias", rail, 4) for rail in rails]
    strip = cells["core_high_po"]
    y_first = lower.y[lower_nets[-1]] - 4.0
    count = 2 + sum(length for _, _, length in chains)
    strip_y = [y_first - STRIP_PITCH * index for index in range(count)]
    strip_x = 43.0
    for y in strip_y:
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(strip_x, y))))
    pad_left, pad_right = strip_x - 41.0, strip_x + 41.0

    # chains in series with jumpers at alternate ends, the free ends on the right to met3 columns
    ends = []
    first = 1
    for start, end, length in chains:
        for step in range(length - 1):
            x = pad_left if step % 2 == 0 else pad_right
            box(top, MET1, x - 0.3, strip_y[first + step], x + 0.3, strip_y[first + step + 1])
        ends += [(start, strip_y[first]), (end, strip_y[first + length - 1])]
        first += length

    # extent of the ring
    caps_y = strip_y[-1] - 4.0
    left_ring = min(pad_left - 2.0, -2.0)
    x_column = max(pad_right + 1.5, 0.0)
    columns_needed = sum(1 for net, _ in ends if net != "vss")
    right_ring = max(x_risers_end, x_column + 0.8 * columns_needed, 0) + 2.0

    for net, y in ends:
        if net == "vss":
            box(top, MET1, pad_right, y - 0.3, right_ring, y + 0.3)
            continue
        box(top, MET1, pad_right, y - 0.3, x_column + 0.16, y + 0.3)
        via_stack(top, x_column, y, MET3)
        box(top, MET3, x_column - 0.2, y, x_column + 0.2, upper.y[net])
        via2(top, x_column, upper.y[net])
        upper.extend(net, x_column)
        x_column += 0.8
    for y in (strip_y[0], strip_y[-1]):
        box(top, MET1, left_ring, y - 0.3, pad_left, y + 0.3)
        box(top, MET1, pad_right, y - 0.3, right_ring, y + 0.3)

    # bias and rail capacitors below the strips, top plates up to their tracks on met4, bottom plates to vss
    capacitors = [("cascode_mim_bias", "ibias")] + [("cascode_mim_rail", rail) for rail in rails]
    x = left_ring + 2.0
    bottom_ring = min(caps_y - cells[name].dbbox().height() for name, _ in capacitors) - 3.0
    x_plate_riser = []
    for name, net in capacitors:
        cell = cells[name]
        outline = cell.dbbox()
        origin = db.DVector(x - outline.left, caps_y - outline.top)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
        plates = db.Region(cell.begin_shapes_rec(layout.layer(*MET4))).merged()
        plates = sorted((piece.bbox().to_dtype(layout.dbu).moved(origin) for piece in plates.each()),
                        key=lambda piece: piece.left)
        wide = [piece for piece in plates if piece.width() > 1.0]
        narrow = [piece for piece in plates if piece.width() <= 1.0]
        plate_top = max(piece.top for piece in plates)
        for piece in wide:
            box(top, MET4, piece.left, piece.top - 0.1, piece.right, plate_top + 1.4)
        box(top, MET4, wide[0].left, plate_top + 0.6, wide[-1].right, plate_top + 1.4)
        riser = wide[0].left + 1.0 + 1.2 * len(x_plate_riser)
        x_plate_riser.append(riser)
        box(top, MET4, riser - 0.5, plate_top + 1.0, riser + 0.5, upper.y[net])
        via3(top, riser, upper.y[net])
        upper.extend(net, riser)
        for piece in narrow:
            box(top, MET4, piece.left, piece.bottom + 0.1, piece.right, bottom_ring + 1.5)
        x += outline.width() + 3.0
    right_ring = max(right_ring, x)
    box(top, MET4, left_ring + 2.0, bottom_ring + 1.0, x - 3.0, bottom_ring + 2.0)
    for x in (left_ring + 2.5, x - 3.5):
        via_stack(top, x, bottom_ring, MET4)
        box(top, MET4, x - 0.25, bottom_ring, x + 0.25, bottom_ring + 1.5)
    top_ring = port_y + 0.75
    guard_ring(top, left_ring, bottom_ring, right_ring, top_ring)

    # ptap bar under the nfets, on li into both sides of the ring
    edges = [left_ring] + [edge for x_well, x_tap in wells for edge in (x_well - 0.6, x_tap + 1.4)] + [right_ring]
    for start, end in zip(edges[0::2], edges[1::2]):
        tap_bar(top, start, -0.6, end, -0.6, metal=False, inset=0.6)
    for channel in (upper, lower):
        channel.via("vss", left_ring)
        for net in shields:
            if net in channel.y:
                channel.via(net, left_ring)
                channel.extend(net, x_risers_end)

    # ports on metal
    for output in outputs:
        label(top, MET2_LABEL, upper.span[f"iout_{output}"][0], upper.y[f"iout_{output}"], f"iout_{output}")
    for net in ["vdd", "ibias", "pref", "pbias"]:
        label(top, MET2_LABEL, upper.span[net][0], upper.y[net], net)
    for net in ["range", "sink0", "sink1", "sink2", "sink3"]:
        label(top, MET2_LABEL, lower.span[net][0], lower.y[net], net)
    label(top, MET1_LABEL, left_ring, (bottom_ring + top_ring) / 2, "vss")

    for channel in (upper, lower):
        channel.draw()
    return top

# rodwell_converter

# pmos copies, one letter a finger and two fingers a unit, d for a dummy. the second row is the first turned end
# for end, so that every copy's centroid sits at the centre of the two rows
COPY_ROW = "dPRPRPBSRPRPRd"
COPY_NETS = {"P": "top", "R": "iref", "B": "ibias", "S": "isense", "d": "vdd"}

# string chain from the top node down, body strips first, then the one-step strips of each trim segment
STRING_NODES = (["top", "body0", "body1", "body2", "seg16"] + [f"s16_{index}" for index in range(15)] + ["seg8"]
                + [f"s8_{index}" for index in range(7)] + ["seg4"] + [f"s4_{index}" for index in range(3)]
                + ["seg2", "s2_0", "seg1", "seghalf"])
STRING_TAPS = ["top", "seg16", "seg8", "seg4", "seg2", "seg1"]
BODY_STRIPS = 4


def converter_rows():
    """device rows as (cell, drain, gate, source), a gate of None for a dummy, "well" where the pfets begin and
    None for a gap between groups"""
    nfet_dummy, pfet_dummy = ("converter_nin", "vss", None, "vss"), ("converter_pload", "vdd", None, "vdd")
    infb, inbg = ("converter_nin", "mirror", "fb", "tail"), ("converter_nin", "pgate", "vbg", "tail")
    loadd, loado = ("converter_pload", "mirror", "mirror", "vdd"), ("converter_pload", "pgate", "mirror", "vdd")
    bias0, bias1 = ("converter_pbias", "nbias", "pgate", "sbias0"), ("converter_pbias", "nbias", "pgate", "sbias1")
    tail_dummy, bias_dummy = ("converter_ntail", "vss", None, "vss"), ("converter_pbias", "vdd", None, "vdd")
    analog = [nfet_dummy, infb, inbg, inbg, infb, nfet_dummy, None,
              tail_dummy, ("converter_ntail", "nbias", "nbias", "vss"), ("converter_ntail", "tail", "nbias", "vss"),
              tail_dummy, None] + [("converter_decap", "vss", "iref", "vss")] * 4
    analog += ["well", pfet_dummy, loadd, loado, loado, loadd, pfet_dummy, None,
               bias_dummy, bias0, bias1, bias1, bias0, bias_dummy]

    # segment switches, then each input's inverters, nfets and pfets apart
    switches = [("seg16", 4, "seg8"), ("seg8", 3, "seg4"), ("seg4", 2, "seg2"), ("seg2", 1, "seg1"),
                ("seg1", 0, "seghalf")]
    logic = [("converter_switch", drain, f"on{bit}", source) for drain, bit, source in switches]
    logic.append(("converter_switch", "seghalf", "onh", "vss"))
    inverters = []
    for bit in range(5):
        inverters += [(f"in{bit}", f"code{bit}"), (f"buf{bit}", f"in{bit}"), (f"on{bit}", f"buf{bit}")]
    inverters += [("inh", "half"), ("onh", "inh")]
    logic += [None] + [("converter_ninv", output, input, "vss") for output, input in inverters]
    logic += ["well"] + [("converter_pinv", output, input, "vdd") for output, input in inverters]

    copies = [("converter_pcopy", COPY_NETS[letter], None if letter == "d" else "pgate", "vdd") for letter in COPY_ROW]
    return analog, logic, copies, copies[::-1]


def converter(layout, cells):
    top = layout.create_cell("rodwell_converter")
    analog, logic, copies1, copies2 = converter_rows()

    def nets(row, side):
        used = set()
        for entry in row:
            if isinstance(entry, tuple):
                drain, gate, source = entry[1:]
                used.update([drain, source] if side == "upper" else [gate] if gate else [])
        return used

    def order(used, first=()):
        return [net for net in first if net in used] + sorted(used - set(first))

    def place(row, x, y):
        """devices left to right with the gate pads on y; returns them, the x of each nwell's ends and the next x"""
        placed, wells = [], []
        tapped = False
        for entry in row:
            if entry is None:
                x += 3.0
                tapped = False
            elif entry == "well":
                wells.append([x + 0.4])
                x += 1.4
                tapped = False
            else:
                cell = cells[entry[0]]
                # the bar under the row is more than 15 um from the top of a tall device, so a tap column
                # stands on each side of it for the latch-up rules
                tall = cell.dbbox().height() > 15.0
                implant = NSDM if entry[0].startswith("converter_p") else PSDM
                if tall and not tapped:
                    tap_bar(top, x + 0.1, y - 0.4, x + 0.1, y + cell.dbbox().height() - 0.4, implant=implant,
                            metal=False, inset=0.5)
                    x += 0.8
                device = Device(top, cell, x, y=y)
                placed.append((device,) + entry[1:])
                x = device.right + 0.6
                tapped = tall
                if tall:
                    tap_bar(top, x + 0.1, y - 0.4, x + 0.1, device.top - 0.4, implant=implant, metal=False,
                            inset=0.5)
                    x += 0.8
        if wells:
            wells[-1].append(x + 0.4)
            x += 2.0
        return placed, wells, x

    def wire(placed, lower, upper):
        for device, drain, gate, source in placed:
            upper.connect(drain, device.drain)
            upper.connect(source, device.source)
            if gate:
                lower.connect(gate, device.gate)
            else:
                # dummy: gate to source on met1
                box(top, MET1, device.source.left, device.gate.bottom, max(device.source.right, device.gate.left + 0.3),
                    device.source.bottom + 0.2)

    def row_top(placed):
        return max(device.top for device, *_ in placed)

    # strip arrays: bias degeneration, string, nulling resistor, each strip as (cell, length, bottom, top)
    strip_cells = {191: "converter_bias_po", 97.15: "converter_body_po", 8.311: "converter_step_po",
                   105: "converter_null_po"}
    strips = [(191, "vss", "vss")]
    chains = {"a": ["vdd", "sbias0_1", "sbias0_2", "sbias0_3", "sbias0"],
              "b": ["vdd", "sbias1_1", "sbias1_2", "sbias1_3", "sbias1"]}
    done = {"a": 0, "b": 0}
    for chain in "abbaabba":
        step, nodes = done[chain], chains[chain]
        done[chain] += 1
        upper_net, lower_net = (nodes[step], nodes[step + 1]) if step % 2 == 0 else (nodes[step + 1], nodes[step])
        strips.append((191, lower_net, upper_net))
    strips.append((191, "vss", "vss"))
    x_string = (len(strips) - 1) * HIGH_PO_PITCH + 3.0
    string = [(97.15, "vss", "vss")]
    for index in range(len(STRING_NODES) - 1):
        length = 97.15 if index < BODY_STRIPS else 8.311
        entry, exit = STRING_NODES[index], STRING_NODES[index + 1]
        string.append((length, entry, exit) if index % 2 == 0 else (length, exit, entry))
    string += [(8.311, "vss", "seghalf")] * 2 + [(97.15, "vss", "vss")]
    x_null = x_string + (len(string) - 1) * HIGH_PO_PITCH + 3.5
    x_logic = x_null + 2.0

    # which strip heads go to the tracks: taps and dummies, the rest are jumpered to their neighbour
    lower_strip_nets = {net for _, net, _ in strips} | set(STRING_TAPS) | {"vss", "seghalf"}
    upper_strip_nets = {net for _, _, net in strips} | {"vss", "zero", "pgate"}

    # logic row at the bottom, its gates below it and its drains above, where the strips' lower heads also land
    wide = {net: 1.0 for net in ["seg16", "seg8", "seg4", "seg2", "seg1", "seghalf", "top", "vdd", "vss"]}
    supply = {"vdd": 1.0, "vss": 1.0}
    # the degeneration strips' ends run out to the bias copies, so their tracks are wide too
    bias = {"sbias0": 1.0, "sbias1": 1.0, **supply}
    logic_lower = Channel(top, order(nets(logic, "lower"))[::-1], -0.8, pitch=-0.6)
    placed_logic, logic_wells, x_logic_end = place(logic, x_logic, 0.0)
    logic_upper = Channel(top, order(nets(logic, "upper") | lower_strip_nets, ["vss", "vdd"]),
                          row_top(placed_logic) + 0.8, wide=wide)

    # strips stand on one line, so that every lower head is at the same height
    y_base = logic_upper.last + 2.0
    strip_upper = Channel(top, order(upper_strip_nets, ["vss", "vdd"]), y_base + 191 + 6.0, wide=bias)

    # analog row: ota quads, tail bias, decoupling, load quad and bias copies
    analog_lower = Channel(top, order(nets(analog, "lower")), strip_upper.last + 1.5)
    y_analog = analog_lower.last + 1.6
    placed_analog, analog_wells, x_analog_end = place(analog, 0.0, y_analog)
    analog_upper = Channel(top, order(nets(analog, "upper"), ["vss", "vdd"]), row_top(placed_analog) + 0.8,
                           wide=bias)

    # pmos copies in two rows, gates below each row
    copy_lower1 = Channel(top, ["pgate"], analog_upper.last + 2.5)
    y_copies1 = copy_lower1.last + 1.6
    placed_copies1, _, x_copies_end = place(copies1, 0.0, y_copies1)
    copy_nets = ["vdd", "top", "iref", "ibias", "isense"]
    copy_upper1 = Channel(top, copy_nets, row_top(placed_copies1) + 0.8, wide=supply)
    copy_lower2 = Channel(top, ["pgate"], copy_upper1.last + 1.2)
    y_copies2 = copy_lower2.last + 1.6
    placed_copies2, _, _ = place(copies2, 0.0, y_copies2)
    copy_upper2 = Channel(top, copy_nets, row_top(placed_copies2) + 0.8, wide=supply)

    wire(placed_logic, logic_lower, logic_upper)
    wire(placed_analog, analog_lower, analog_upper)
    wire(placed_copies1, copy_lower1, copy_upper1)
    wire(placed_copies2, copy_lower2, copy_upper2)

    # extent of the ring
    x_ring_left = -3.0
    x_devices_end = max(x_logic_end, x_analog_end, x_copies_end)
    y_ring_bottom = logic_lower.last - 1.5
    y_ring_top = copy_upper2.last + 1.5

    # nwells of the rows' pfets, each tied to vdd by an ntap bar at its right end and one under its pfets
    for placed, wells, upper, y in ((placed_logic, logic_wells, logic_upper, 0.0),
                                    (placed_analog, analog_wells, analog_upper, y_analog)):
        y_top = row_top(placed)
        for x_well, x_tap in wells:
            box(top, NWELL, x_well, y - 1.3, x_tap + 0.8, y_top + 0.4)
            tap_bar(top, x_tap, y - 0.6, x_tap, y_top - 0.6, implant=NSDM)
            tap_bar(top, x_well + 0.8, y - 0.6, x_tap - 0.2, y - 0.6, implant=NSDM, metal=False)
            upper.connect("vdd", db.DBox(x_tap - 0.2, y + 0.2, x_tap + 0.2, y_top - 0.6))
        # ptap bar under the nfets, on li into the left side of the ring
        tap_bar(top, x_ring_left, y - 0.6, wells[0][0] - 0.6, y - 0.6, metal=False, inset=0.6)

    # one nwell over both copy rows, ntap bars under each row and at both ends
    x_tap_left, x_tap_right = -1.0, x_copies_end + 0.4
    box(top, NWELL, x_tap_left - 0.8, y_copies1 - 1.3, x_tap_right + 0.8, row_top(placed_copies2) + 0.6)
    for y in (y_copies1, y_copies2):
        tap_bar(top, x_tap_left + 0.2, y - 0.6, x_tap_right - 0.2, y - 0.6, implant=NSDM, metal=False)
    for x in (x_tap_left, x_tap_right):
        tap_bar(top, x, y_copies1 - 0.6, x, row_top(placed_copies2) - 0.6, implant=NSDM)
        copy_upper1.via("vdd", x)

    # strips
    strip_psdm = []

    def strip(x, length, lower_net, upper_net):
        """one strip on the base line; returns the heights of its lower and upper heads"""
        y_centre = snap(y_base + length / 2 + 2.3)
        top.insert(db.DCellInstArray(cells[strip_cells[length]].cell_index(), db.DTrans(db.DVector(x, y_centre))))
        strip_psdm.append((x, y_centre, length))
        y_lower, y_upper = snap(y_centre - length / 2 - 1.0), snap(y_centre + length / 2 + 1.0)
        if lower_net:
            logic_upper.drop(lower_net, x, y_lower)
        if upper_net:
            strip_upper.drop(upper_net, x, y_upper)
        return y_lower, y_upper

    for index, (length, lower_net, upper_net) in enumerate(strips):
        strip(index * HIGH_PO_PITCH, length, lower_net, upper_net)

    # string: internal nodes jumpered between neighbours, taps down to the switches
    heads, dropped = [], set()
    for index, (length, lower_net, upper_net) in enumerate(string):
        drop = lower_net if lower_net == "vss" or (lower_net in STRING_TAPS and lower_net not in dropped) else None
        dropped.add(lower_net)
        heads.append(strip(x_string + index * HIGH_PO_PITCH, length, drop, "vss" if upper_net == "vss" else None))
    for node in STRING_NODES[1:-1]:
        first = next(index for index, entry in enumerate(string) if node in entry[1:])
        x1, x2 = x_string + first * HIGH_PO_PITCH, x_string + (first + 1) * HIGH_PO_PITCH
        y = heads[first][0] if string[first][1] == node else heads[first][1]
        box(top, MET1, x1 - 0.295, y - 0.3, x2 + 0.295, y + 0.3)

    # the half-step node leaves over the end dummy's body, then down beside it
    first = len(string) - 4
    y = heads[first][1]
    x_half = x_string + (len(string) - 1) * HIGH_PO_PITCH + 1.0
    box(top, MET1, x_string + first * HIGH_PO_PITCH - 0.295, y - 0.3, x_half + 0.15, y + 0.3)
    logic_upper.drop("seghalf", x_half, y)

    # one p+ implant a strip, overlapping its neighbours, since the strips' own implants leave gaps under psdm.1
    for x, y, length in strip_psdm:
        box(top, PSDM, x - 0.6, snap(y - length / 2 - 2.19), x + 0.6, snap(y + length / 2 + 2.19))

    # miller capacitor beside the nulling resistor, both plates up to their tracks on met4
    strip(x_null, 105, "top", "zero")
    capacitor = cells["converter_mim"]
    outline = capacitor.dbbox()
    origin = db.DVector(x_null + 4.0 - outline.left, y_base + 191 / 2)
    top.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(origin)))
    plates = db.Region(capacitor.begin_shapes_rec(layout.layer(*MET4))).merged()
    for piece in (piece.bbox().to_dtype(layout.dbu).moved(origin) for piece in plates.each()):
        net, x = ("pgate", piece.left + 1.5) if piece.width() > 1.0 else ("zero", piece.center().x)
        box(top, MET4, x - 0.25, piece.top - 0.1, x + 0.25, strip_upper.y[net])
        via3(top, x, strip_upper.y[net])
        strip_upper.extend(net, x)

    # nets in more than one channel meet on met3 risers to the right of the rows
    channels = [logic_lower, logic_upper, strip_upper, analog_lower, analog_upper, copy_lower1, copy_upper1,
                copy_lower2, copy_upper2]
    shared = {}
    for channel in channels:
        for net in channel.y:
            shared.setdefault(net, []).append(channel)
    x_riser = x_devices_end + 2.0
    for net, members in sorted(shared.items()):
        if len(members) < 2 or net == "vss":
            continue
        for channel in members:
            channel.extend(net, x_riser)
            via2(top, x_riser, channel.y[net])
        ys = [channel.y[net] for channel in members]
        box(top, MET3, x_riser - 0.2, min(ys) - 0.2, x_riser + 0.2, max(ys) + 0.2)
        x_riser += 1.0
    x_ring_right = x_riser + 1.5

    # guard ring, every vss track tied to both sides
    guard_ring(top, x_ring_left, y_ring_bottom, x_ring_right, y_ring_top)
    for channel in channels:
        if "vss" in channel.y:
            for x in (x_ring_left, x_ring_right):
                channel.via("vss", x)

    # vdd on a met3 rail at the left edge and vss on one at the right, every track of theirs tied to them, so that
    # each rail is reached from its own side without crossing other met3
    x_vdd, x_vss = x_ring_left - 2.5, x_ring_right + 2.5
    for net, x_rail in (("vdd", x_vdd), ("vss", x_vss)):
        box(top, MET3, x_rail - 1.0, y_ring_bottom, x_rail + 1.0, y_ring_top)
        for channel in channels:
            if net in channel.y:
                for x in (x_rail - 0.5, x_rail + 0.5):
                    channel.extend(net, x)
                    via2(top, x, channel.y[net])
        label(top, MET3_LABEL, x_rail, (y_ring_bottom + y_ring_top) / 2, net)

    # the other ports on met2 at the left edge, each on the lowest track of its net
    x_port = x_vdd - 1.34
    for net in ["vbg", "fb", "top", "code0", "code1", "code2", "code3", "code4", "half", "pgate", "iref", "ibias",
                "isense"]:
        channel = shared[net][0]
        channel.extend(net, x_port)
        label(top, MET2_LABEL, x_port, channel.y[net], net)

    for channel in channels:
        channel.draw()
    return top


# rodwell_comparator and rodwell_startup: a lower nfet row with its gates down, an upper nfet row turned over, and a
# pfet row in an nwell, with met2 channels below, between and above the rows and met3 risers between the channels

ROW_GAP = 0.6
ROW_RISER_PITCH = 0.8


def gate_pad(cell):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*MET1))).merged()
    return min((piece.bbox().to_dtype(cell.layout().dbu) for piece in region.each()), key=lambda pin: pin.bottom)


class Finger:
    """a placed mosfet of a cell with its gate contact at the bottom; base is the gate pad's outer edge, flip turns
    the device over so that its gate faces up, and mirror puts its source on the right"""

    def __init__(self, top, cell, x, base, mirror=False, flip=False):
        layout = top.layout()
        region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
        gate, *stripes = sorted((piece.bbox().to_dtype(layout.dbu) for piece in region.each()), key=lambda pin: pin.bottom)
        left, right = sorted(stripes, key=lambda pin: pin.left)
        if mirror:
            turn = db.DTrans(db.DTrans.R180 if flip else db.DTrans.M90)
        else:
            turn = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0)
        outline, pad = turn * cell.dbbox(), turn * gate
        transform = db.DTrans(db.DVector(x - outline.left, base - (pad.top if flip else pad.bottom))) * turn
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        self.gate, self.source, self.drain = (transform * pin for pin in (gate, left, right))
        placed = transform * cell.dbbox()
        self.left, self.right, self.bottom, self.top = placed.left, placed.right, placed.bottom, placed.top


def row_from(cells, devices, names, x, mirror=False):
    """(name, x, mirror) for devices placed left to right from x"""
    placed = []
    for name in names:
        placed.append((name, snap_up(x), mirror))
        x = snap_up(x) + cells[devices[name][0]].dbbox().width() + ROW_GAP
    return placed


def symmetric_row(cells, devices, left, right, x_centre=0.0, gap=ROW_GAP):
    """left half as drawn and right half mirrored, about x_centre"""
    width = sum(cells[devices[name][0]].dbbox().width() + ROW_GAP for name in left) - ROW_GAP
    return (row_from(cells, devices, left, x_centre - gap / 2 - width) +
            row_from(cells, devices, right[::-1], x_centre + gap / 2, mirror=True))


def snap_up(value):
    """up to the next 10 nm, so that contact rows centred between two edges stay on the 5 nm grid"""
    return math.ceil(round(value / 0.01, 6)) * 0.01


def draw_rows(top, cells, devices, rows, orders, risers, x_free, ports):
    """devices: name to (cell, drain, gate, source); rows: lower, upper and pfet rows of (name, x, mirror);
    orders: each channel's tracks from the bottom up, a pair in a tuple sharing one track split at the centre;
    risers: (net, x, channels) drawn as given, every other net met in two channels gets one at or right of x_free;
    ports: (net, channel, side) whose track runs out to the left or right edge"""
    lower_row, upper_row, pfet_row = rows
    sides = (("g1", "sd1"), ("g2", "sd2"), ("g3", "p"))
    channel_of = {"g1": set(), "sd1": set(), "sd2": set(), "g2": set(), "g3": set(), "p": set()}
    for row, (gate_channel, pin_channel) in zip(rows, sides):
        for name, x, mirror in row:
            cell, drain, gate, source = devices[name]
            channel_of[gate_channel].add(gate)
            channel_of[pin_channel].update((drain, source))

    def tracks(channel):
        entries = orders.get(channel, [])
        listed = {net for entry in entries for net in (entry if isinstance(entry, tuple) else (entry,))}
        firsts = [entry[0] if isinstance(entry, tuple) else entry for entry in entries]
        return ([net for net in firsts if net in channel_of[channel] or net.startswith("shield")] +
                sorted(channel_of[channel] - listed))

    def reach(row):
        return max(cells[devices[name][0]].dbbox().top - gate_pad(cells[devices[name][0]]).bottom
                   for name, _, _ in row)

    # channels and rows from the bottom up; every row has channels of its own, so that drops from two rows never
    # meet
    channels = {}
    y = 0.0
    if lower_row:
        channels["g1"] = Channel(top, tracks("g1"), -0.8, pitch=-0.6)
        channels["sd1"] = Channel(top, tracks("sd1"), snap_up(reach(lower_row) + 0.8))
        y = channels["sd1"].last + 0.6
    channels["sd2"] = Channel(top, tracks("sd2"), y)
    base_upper = snap_up(channels["sd2"].last + 0.8 + reach(upper_row))
    channels["g2"] = Channel(top, tracks("g2"), base_upper + 0.8)
    channels["g3"] = Channel(top, tracks("g3"), channels["g2"].last + 0.6)
    base_pfet = snap_up(channels["g3"].last + 1.6)
    top_pfet = snap_up(base_pfet + reach(pfet_row))
    channels["p"] = Channel(top, tracks("p"), top_pfet + 0.8)
    for name, channel in channels.items():
        for entry in orders.get(name, []):
            if isinstance(entry, tuple):
                channel.y[entry[1]], channel.widths[entry[1]] = channel.y[entry[0]], channel.widths[entry[0]]

    # devices to their tracks
    fingers = []
    for row, base, flip, (gate_channel, pin_channel) in zip(rows, (0.0, base_upper, base_pfet), (False, True, False),
                                                            sides):
        for name, x, mirror in row:
            cell, drain, gate, source = devices[name]
            finger = Finger(top, cells[cell], x, base, mirror, flip)
            channels[gate_channel].connect(gate, finger.gate)
            channels[pin_channel].connect(drain, finger.drain)
            channels[pin_channel].connect(source, finger.source)
            fingers.append(finger)

    # risers on met3 between channels
    drawn = list(risers)
    given = {net for net, _, _ in risers}
    wanted = []
    for net in sorted(set.union(*channel_of.values()) - given - {"vss"}):
        names = [name for name in channels if net in channel_of[name]]
        if len(names) > 1:
            spans = [channels[name].span[net] for name in names]
            wanted.append((sum(low + high for low, high in spans) / (2 * len(spans)), net, names))
    x_riser = x_free - ROW_RISER_PITCH
    for x, net, names in sorted(wanted):
        x_riser = snap_up(max(x, x_riser + ROW_RISER_PITCH))
        drawn.append((net, x_riser, names))
    # the via2 pads keep to the track's width, since a pad standing out beside a via1 pad leaves a notch
    for net, x, names in drawn:
        ys = [channels[name].y[net] for name in names]
        for y in ys:
            box(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box(top, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        for name in names:
            channels[name].extend(net, x)
        box(top, MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # nwell over the pfet row, tied to vdd by an ntap bar at each end and one under the pfets
    pfets = fingers[len(lower_row) + len(upper_row):]
    x_tap_left, x_tap_right = snap_up(min(f.left for f in pfets) - 1.0), snap_up(max(f.right for f in pfets) + 1.0)
    box(top, NWELL, x_tap_left - 0.8, base_pfet - 1.3, x_tap_right + 0.8, top_pfet + 0.4)
    for x in (x_tap_left, x_tap_right):
        tap_bar(top, x, base_pfet - 0.6, x, top_pfet - 0.6, implant=NSDM)
        channels["p"].connect("vdd", db.DBox(x - 0.2, base_pfet - 0.6, x + 0.2, top_pfet - 0.6))
    tap_bar(top, x_tap_left + 0.2, base_pfet - 0.6, x_tap_right - 0.2, base_pfet - 0.6, implant=NSDM, metal=False)

    # guard ring, ptap bars beside the nfet gates on li into its sides, vss tracks and shields tied to both sides
    spans = [span for channel in channels.values() for span in channel.span.values()]
    x_left = snap_up(min([f.left for f in fingers] + [low for low, _ in spans] + [x_tap_left - 0.8]) - 2.0)
    x_right = snap_up(max([f.right for f in fingers] + [high for _, high in spans] + [x_tap_right + 0.8]) + 2.0)
    y_bottom = snap_up((channels["g1"].last if lower_row else 0.0) - 1.4)
    y_top = snap_up(channels["p"].last + 1.4)
    guard_ring(top, x_left, y_bottom, x_right, y_top)
    if lower_row:
        tap_bar(top, x_left, -0.6, x_right, -0.6, metal=False, inset=1.0)
    tap_bar(top, x_left, base_upper + 0.6, x_right, base_upper + 0.6, metal=False, inset=1.0)
    for channel in channels.values():
        for net in list(channel.y):
            if net == "vss" or net.startswith("shield"):
                for x in (x_left, x_right):
                    channel.via(net, x)

    # signal ports: each one's own track runs out to the block's edge on met2, where no other met2 shares its y
    edges = {"left": snap_up(x_left - 0.6), "right": snap_up(x_right + 0.6)}
    for net, name, side in ports:
        inward = 1 if side == "left" else -1
        channels[name].extend(net, edges[side] + inward * 0.16)
        label(top, MET2_LABEL, edges[side] + inward * 0.1, channels[name].y[net], net)

    # supply straps on met4 across the whole width, vss over the bottom of the ring and vdd over its top
    strap = 2.0
    box(top, MET4, edges["left"], y_bottom - 0.6, edges["right"], y_bottom - 0.6 + strap)
    count = max(2, round((x_right - x_left) / 8.0) + 1)
    for index in range(count):
        via_stack(top, snap_up(x_left + 1.0 + index * (x_right - x_left - 2.0) / (count - 1)), y_bottom, MET4)
    label(top, MET4_LABEL, edges["left"] + 0.1, y_bottom - 0.6 + strap / 2, "vss")

    y_vdd, y_strap = channels["p"].y["vdd"], y_top + 0.6 - strap
    box(top, MET4, edges["left"], y_strap, edges["right"], y_top + 0.6)
    for x in (x_left + 1.0, x_right - 1.0):
        channels["p"].extend("vdd", x)
        via3(top, x, y_vdd)
        box(top, MET4, x - 0.5, y_vdd - 0.25, x + 0.5, y_strap + 0.5)
    label(top, MET4_LABEL, edges["left"] + 0.1, y_top + 0.6 - strap / 2, "vdd")

    for channel in channels.values():
        channel.draw()

# rodwell_comparator

def comparator_cell(kind, w, l):
    return f"comparator_{kind}_w{w:g}_l{l:g}".replace(".", "p")


# name: (kit device, w, l, drain, gate, source), as in the schematic
COMPARATOR_DEVICES = {
    "xm1": ("nfet_01v8", 1, 0.3, "clkb", "clk", "vss"),
    "xm2": ("pfet_01v8", 2, 0.3, "clkb", "clk", "vdd"),
    "xm3": ("nfet_01v8", 1, 0.3, "clkd", "clkb", "vss"),
    "xm4": ("pfet_01v8", 2, 0.3, "clkd", "clkb", "vdd"),
    "xm5": ("nfet_01v8", 1, 0.3, "enb", "en", "vss"),
    "xm6": ("pfet_01v8", 2, 0.3, "enb", "en", "vdd"),
    "xm7": ("nfet_01v8", 1, 0.3, "enable", "enb", "vss"),
    "xm8": ("pfet_01v8", 2, 0.3, "enable", "enb", "vdd"),
    "xm9": ("nfet_01v8", 2, 0.3, "gateb", "clkd", "gate1"),
    "xm10": ("nfet_01v8", 2, 0.3, "gate1", "enable", "vss"),
    "xm11": ("pfet_01v8", 2, 0.3, "gateb", "clkd", "vdd"),
    "xm12": ("pfet_01v8", 2, 0.3, "gateb", "enable", "vdd"),
    "xm13": ("nfet_01v8", 2, 0.3, "latch", "gateb", "vss"),
    "xm14": ("pfet_01v8", 4, 0.3, "latch", "gateb", "vdd"),
    "xm15": ("nfet_01v8", 0.42, 4, "tail", "latch", "vss"),
    "xm16a": ("nfet_01v8_lvt", 7.5, 2, "drainp", "inp", "tail"),
    "xm16b": ("nfet_01v8_lvt", 7.5, 2, "drainp", "inp", "tail"),
    "xm17a": ("nfet_01v8_lvt", 7.5, 2, "drainn", "inn", "tail"),
    "xm17b": ("nfet_01v8_lvt", 7.5, 2, "drainn", "inn", "tail"),
    "xm18": ("nfet_01v8", 2, 1, "outn", "outp", "drainp"),
    "xm19": ("nfet_01v8", 2, 1, "outp", "outn", "drainn"),
    "xm20": ("pfet_01v8", 2, 1, "outn", "outp", "vdd"),
    "xm21": ("pfet_01v8", 2, 1, "outp", "outn", "vdd"),
    "xm22": ("pfet_01v8", 1, 0.3, "drainp", "latch", "vdd"),
    "xm23": ("pfet_01v8", 1, 0.3, "drainn", "latch", "vdd"),
    "xm24": ("pfet_01v8", 1, 0.3, "outn", "latch", "vdd"),
    "xm25": ("pfet_01v8", 1, 0.3, "outp", "latch", "vdd"),
    "xm26": ("nfet_01v8", 1, 0.3, "winp", "outn", "vss"),
    "xm27": ("pfet_01v8", 2, 0.3, "winp", "outn", "vdd"),
    "xm28": ("nfet_01v8", 1, 0.3, "winn", "outp", "vss"),
    "xm29": ("pfet_01v8", 2, 0.3, "winn", "outp", "vdd"),
    "xm30": ("nfet_01v8", 1, 0.3, "hold", "winn", "vss"),
    "xm31": ("nfet_01v8", 1, 0.3, "hold", "holdb", "vss"),
    "xm32": ("nfet_01v8", 1, 0.3, "hold", "enb", "vss"),
    "xm33": ("pfet_01v8", 3, 0.3, "hold1", "winn", "vdd"),
    "xm34": ("pfet_01v8", 3, 0.3, "hold2", "holdb", "hold1"),
    "xm35": ("pfet_01v8", 3, 0.3, "hold", "enb", "hold2"),
    "xm36": ("nfet_01v8", 1, 0.3, "holdb", "winp", "vss"),
    "xm37": ("nfet_01v8", 1, 0.3, "holdb", "hold", "vss"),
    "xm38": ("pfet_01v8", 2, 0.3, "holdb3", "winp", "vdd"),
    "xm39": ("pfet_01v8", 2, 0.3, "holdb", "hold", "holdb3"),
    "xm40": ("nfet_01v8", 1, 0.3, "out", "holdb", "vss"),
    "xm41": ("pfet_01v8", 2, 0.3, "out", "holdb", "vdd"),
}
COMPARATOR_DUMMY = ("nfet_01v8_lvt", 7.5, 2, "vss", "vss", "vss")


def comparator(layout, cells):
    top = layout.create_cell("rodwell_comparator")
    devices = {name: (comparator_cell(*spec[:3]), *spec[3:]) for name, spec in COMPARATOR_DEVICES.items()}
    for index in range(1, 5):
        devices[f"dummy{index}"] = (comparator_cell(*COMPARATOR_DUMMY[:3]), *COMPARATOR_DUMMY[3:])

    # input pair as a cross-coupled quad with a dummy at each end of both rows, the latch mirrored about x = 0,
    # and the decision buffers at the ends, so that outp and outn see the same devices and wires
    lower = symmetric_row(cells, devices, ["xm18", "dummy1", "xm16a"], ["xm17a", "dummy2", "xm19"])
    upper = symmetric_row(cells, devices, ["dummy3", "xm17b"], ["xm16b", "dummy4"])
    pfets = symmetric_row(cells, devices, ["xm24", "xm22", "xm20"], ["xm21", "xm23", "xm25"])
    x_decision = max(x + cells[devices[name][0]].dbbox().width() for name, x, _ in upper + pfets) + 2.0
    upper = ([("xm26", -x_decision - cells[devices["xm26"][0]].dbbox().width(), False)] + upper +
             [("xm28", x_decision, True)])
    pfets = ([("xm27", -x_decision - cells[devices["xm27"][0]].dbbox().width(), False)] + pfets +
             [("xm29", x_decision, True)])

    # logic to the right: tail, clock and enable buffers, nor latch, output buffer
    x_logic = x_decision + cells[devices["xm28"][0]].dbbox().width() + 4.0
    upper += row_from(cells, devices, ["xm15", "xm13", "xm9", "xm10", "xm3", "xm1", "xm7", "xm5", "xm32", "xm30",
                                       "xm31", "xm37", "xm36", "xm40"], x_logic)
    pfets += row_from(cells, devices, ["xm14", "xm11", "xm12", "xm4", "xm2", "xm8", "xm6", "xm35", "xm34", "xm33",
                                       "xm39", "xm38", "xm41"], x_logic)

    # tracks from each row outwards; the pair's drains and the latch nodes cross the centre line on neighbouring
    # tracks between the same kind of neighbour
    orders = {
        "g1": [("outp", "outn"), ("inp", "inn"), "vss"],
        "sd1": ["vss", ("outn", "outp"), ("drainp", "drainn"), "tail"],
        "sd2": ["vss", "tail", ("winp", "winn"), "shield_sd", "drainn", "drainp", "shield_drain"],
        "g2": ["vss", "inp", "inn", "shield_g2", ("outn", "outp")],
        "g3": ["latch", "shield_g3", "outp", "outn", "shield_outputs"],
        "p": [("outn", "outp"), ("drainp", "drainn"), ("winp", "winn"), "vdd"],
    }
    x_winp = -x_decision - cells[devices["xm26"][0]].dbbox().width() - 1.0
    risers = [("tail", 0.0, ["sd1", "sd2"]), ("inp", -0.8, ["g1", "g2"]), ("inn", 0.8, ["g1", "g2"]),
              ("outp", -1.6, ["g1", "g3"]), ("outn", 1.6, ["g1", "g3"]),
              ("outn", -2.4, ["sd1", "g2", "g3", "p"]), ("outp", 2.4, ["sd1", "g2", "g3", "p"]),
              ("drainp", -3.2, ["sd1", "sd2", "p"]), ("drainn", 3.2, ["sd1", "sd2", "p"]),
              ("winp", x_winp, ["sd2", "g2", "g3", "p"]), ("winn", -x_winp, ["sd2", "g2", "g3", "p"])]

    # the inputs leave on the analog side, clock, enable and output on the logic side
    ports = [("inp", "g2", "left"), ("inn", "g2", "left"), ("clk", "g2", "right"), ("en", "g2", "right"),
             ("out", "p", "right")]
    draw_rows(top, cells, devices, (lower, upper, pfets), orders, risers, x_logic, ports)
    return top


# rodwell_startup

def startup_cell(kind, w, l):
    return f"startup_{kind}_w{w:g}_l{l:g}".replace(".", "p")


STARTUP_DEVICES = {
    "xsense": ("nfet_01v8", 1, 4, "isense", "isense", "vss"),
    "xcompare": ("nfet_01v8", 1, 4, "kick", "isense", "vss"),
    "xpull0": ("pfet_01v8", 0.42, 20, "kick", "vss", "pull0"),
    "xpull1": ("pfet_01v8", 0.42, 20, "pull0", "vss", "pull1"),
    "xpull2": ("pfet_01v8", 0.42, 20, "pull1", "vss", "pull2"),
    "xpull3": ("pfet_01v8", 0.42, 20, "pull2", "vss", "vdd"),
    "xkick": ("nfet_01v8", 0.42, 1, "pgate", "kick", "vss"),
    "dummy1": ("nfet_01v8", 1, 4, "vss", "vss", "vss"),
    "dummy2": ("nfet_01v8", 1, 4, "vss", "vss", "vss"),
}


def startup(layout, cells):
    top = layout.create_cell("rodwell_startup")
    devices = {name: (startup_cell(*spec[:3]), *spec[3:]) for name, spec in STARTUP_DEVICES.items()}

    # sense pair between dummies, the pgate pull-down apart, the pull-up stack in the nwell above
    upper = row_from(cells, devices, ["dummy1", "xsense", "xcompare", "dummy2"], 0.0)
    upper += row_from(cells, devices, ["xkick"], upper[-1][1] + cells[devices["dummy2"][0]].dbbox().width() + 3.0)
    pfets = row_from(cells, devices, ["xpull0", "xpull1", "xpull2", "xpull3"], 0.0)
    orders = {"sd2": ["vss", "isense", "kick", "pgate"], "g2": ["vss", "isense", "kick"], "g3": ["vss"],
              "p": ["kick", "pull0", "pull1", "pull2", "vdd"]}
    ports = [("isense", "g2", "left"), ("pgate", "sd2", "right")]
    draw_rows(top, cells, devices, ([], upper, pfets), orders, [], 0.0, ports)
    return top


# rodwell_source

UNIT_PITCH = 7.0
RISER_GAP = 2.4
SOURCE_OUTPUTS = "abcd"
SOURCE_REFERENCE = ["r1", "r2", "r3", "r4"]
SOURCE_FINGERS = [f"{output}{finger}" for output in SOURCE_OUTPUTS for finger in range(1, 6)]


class RowDevice:
    """a mosfet with its left edge at x and the bottom of its gate pads at y, the pads bridged on met1"""

    def __init__(self, top, cell, x, y):
        layout = top.layout()
        region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
        pieces = [piece.bbox().to_dtype(layout.dbu) for piece in region.each()]
        floor = min(piece.bottom for piece in pieces)
        shift = db.DVector(x - cell.dbbox().left, y - floor)
        pads = [piece.moved(shift) for piece in pieces if piece.bottom - floor < 0.05]
        self.stripes = sorted((piece.moved(shift) for piece in pieces if piece.bottom - floor >= 0.05),
                              key=lambda piece: piece.left)
        self.gate = db.DBox(min(pad.left for pad in pads), min(pad.bottom for pad in pads),
                            max(pad.right for pad in pads), max(pad.top for pad in pads))
        if len(pads) > 1:
            box(top, MET1, self.gate.left, self.gate.bottom, self.gate.right, self.gate.top)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        outline = cell.dbbox().moved(shift)
        self.right, self.top = outline.right, outline.top


def source_row_devices():
    """cascodes, switches and bias diode in the nwell, then the logic: (name, cell, drain, gate, source)"""
    pmos = [("xmb", "source_diode", "pbias", "pbias", "xb")]
    pmos += [(f"xc{unit}", "source_cascode", "pref", "pbias", f"u{unit}") for unit in SOURCE_REFERENCE]
    for index, output in enumerate(SOURCE_OUTPUTS):
        for finger in range(1, 6):
            name = f"{output}{finger}"
            pin, dump = (f"s{index}b", f"s{index}on") if finger == 1 else (f"pin{output}", f"dump{output}")
            pmos += [(f"xc{name}", "source_cascode", f"c{name}", "pbias", f"u{name}"),
                     (f"xp{name}", "source_pin_switch", f"iout_{output}", pin, f"c{name}"),
                     (f"xd{name}", "source_dump_switch", "vss", dump, f"c{name}")]
    logic_p, logic_n = [], []
    for index, line in enumerate(["source0", "source1", "source2", "source3", "range"]):
        tag = "range" if line == "range" else f"s{index}"
        logic_n += [(f"x{tag}inv1n", "source_inverter_n", f"{tag}b", line, "vss"),
                    (f"x{tag}inv2n", "source_inverter_n", f"{tag}on", f"{tag}b", "vss")]
        logic_p += [(f"x{tag}inv1p", "source_logic_p", f"{tag}b", line, "vdd"),
                    (f"x{tag}inv2p", "source_logic_p", f"{tag}on", f"{tag}b", "vdd")]
    for index, output in enumerate(SOURCE_OUTPUTS):
        for kind, line in (("pin", f"s{index}on"), ("dump", f"s{index}b")):
            gate = f"{kind}{output}"
            logic_n += [(f"xg{gate}1", "source_nand_n", gate, line, f"{gate}m"),
                        (f"xg{gate}2", "source_nand_n", f"{gate}m", "rangeon", "vss")]
            logic_p += [(f"xg{gate}3", "source_logic_p", gate, line, "vdd"),
                        (f"xg{gate}4", "source_logic_p", gate, "rangeon", "vdd")]
    return pmos, logic_p, logic_n


def source(layout, cells):
    top = layout.create_cell("rodwell_source")
    unit, strip = cells["source_unit"], cells["core_high_po"]
    units = SOURCE_REFERENCE + SOURCE_FINGERS

    # unit array: each unit of two halves, one in each row at opposite sides of the centre, the reference
    # in the middle and the outputs a, b left and c, d right in the first row
    row1 = ["dummy"] + SOURCE_FINGERS[:10] + SOURCE_REFERENCE + SOURCE_FINGERS[10:] + ["dummy"]
    row2 = row1[::-1]

    # strips: three of each unit on each side of the centre, mirrored
    strips_half = (SOURCE_FINGERS + SOURCE_REFERENCE) * 3
    strips = ["dummy"] + strips_half + strips_half[::-1] + ["dummy"]
    bias_strips = ["dummy"] + [f"b{index}" for index in range(1, 8)] + ["dummy"]

    pmos, logic_p, nmos = source_row_devices()
    devices = pmos + logic_p + nmos
    gate_nets = {gate for _, _, _, gate, _ in devices}
    drain_nets = {net for _, _, drain, _, source in devices for net in (drain, source)}

    # x plan: u columns inside the nwell ring on the left, the array, the row of cascodes and logic above it
    x_ring_left, x_well_left = 0.0, 3.0
    x_unit_columns = [x_well_left + 2.0 + index for index in range(len(units))]
    x_array = x_unit_columns[-1] + 4.0 + unit.dbbox().width() / 2
    x_centre = x_array + (len(row1) - 1) / 2 * UNIT_PITCH + UNIT_PITCH / 4
    x_strips = x_ring_left + 8.0
    x_bias_strips = x_strips + len(strips) * HIGH_PO_PITCH + 3.0

    # y plan, bottom up: strips with their tracks, the ring's bottom bar, row 1, unit tracks, row 2, gate tracks,
    # the device row and its tracks
    lower_strip_nets = ["vss", "xb"] + [f"s{name}_{step}" for name in units for step in (1, 3, 5)]
    upper_strip_nets = ["vss", "vdd"] + [f"s{name}" for name in units]
    upper_strip_nets += [f"s{name}_{step}" for name in units for step in (2, 4)]
    middle_nets = ["vdd"] + [f"s{name}" for name in units] + [f"u{name}" for name in units]
    inputs = ["source0", "source1", "source2", "source3", "range"]
    quiet = ["vss", "vdd", "pref", "pbias", "xb"] + [f"u{name}" for name in units]
    steered = [f"c{name}" for name in SOURCE_FINGERS] + [f"iout_{output}" for output in SOURCE_OUTPUTS]

    # the switch lines of each output in a group of their own, with a vss shield before each group. a switch
    # gate held off by a small inverter is pulled on for a moment by an edge coupled from another output's
    # line, and its finger then kicks that output's pin.
    line_groups = [[f"s{index}b", f"s{index}on", f"pin{output}", f"dump{output}", f"pin{output}m", f"dump{output}m"]
                   for index, output in enumerate(SOURCE_OUTPUTS)]
    line_groups += [["rangeb", "rangeon"]] + [[line] for line in inputs]

    def grouped(nets, shield):
        order = []
        for number, group in enumerate(line_groups):
            members = [net for net in group if net in nets]
            if members:
                order += [f"{shield}{number}"] + members
        assert set(order) >= set(nets), set(nets) - set(order)
        return order

    lower_row_nets = ["pbias"] + grouped(gate_nets - {"pbias"}, "shield_gates")
    upper_row_nets = quiet + ["shield_steered"] + steered
    upper_row_nets += grouped(drain_nets - set(quiet) - set(steered), "shield_logic")
    shields = [net for net in lower_row_nets + upper_row_nets if net.startswith("shield")]
    riser_nets = [net for net in lower_row_nets if net in upper_row_nets and net not in shields]

    lower_strips = Channel(top, lower_strip_nets[::-1], 1.2)
    y_strips = lower_strips.last + 43.2
    upper_strips = Channel(top, upper_strip_nets, y_strips + 43.0)
    unit_box = unit.dbbox()
    unit_pins = sorted((piece.bbox().to_dtype(layout.dbu) for piece in
                        db.Region(unit.begin_shapes_rec(layout.layer(*MET1))).merged().each()), key=lambda p: p.bottom)
    unit_pad, unit_stripes = unit_pins[0], unit_pins[1:]
    stripe_top = max(piece.top for piece in unit_stripes)
    y_well_bottom = round(upper_strips.last + 2.0, 2)
    y_row1 = y_well_bottom - unit_box.bottom + 0.6
    middle = Channel(top, middle_nets, y_row1 + stripe_top + 1.4)
    y_row2 = middle.last + 1.4 + stripe_top
    y_row2_tap = round(y_row2 - unit_box.bottom + 0.6, 2)
    y_devices = round(y_row2_tap + 1.2 + 0.8 + 0.6 * (len(lower_row_nets) - 1), 2)
    lower_row = Channel(top, lower_row_nets, y_devices - 0.8, pitch=-0.6)

    # device row
    placed = {}
    x = x_well_left + 2.0
    for name, cell, *nets in pmos:
        placed[name] = RowDevice(top, cells[cell], x, y_devices)
        x = placed[name].right + 0.6
    x_risers = x
    x += 0.6 * len(riser_nets) + RISER_GAP * len(line_groups) + 1.0
    for name, cell, *nets in logic_p:
        placed[name] = RowDevice(top, cells[cell], x, y_devices)
        x = placed[name].right + 0.6
    x_pmos_end = x
    x_well_right = round(max(x_pmos_end, x_array + len(row1) * UNIT_PITCH) + 1.5, 2)
    x = x_well_right + 2.5
    for name, cell, *nets in nmos:
        placed[name] = RowDevice(top, cells[cell], x, y_devices)
        x = placed[name].right + 0.6
    x_nmos_end = x
    y_row_top = round(max(device.top for device in placed.values()), 2)
    # the supplies are the block's power ports, so their tracks are wide
    supplies = {"vss": 2.0, "vdd": 2.0}
    upper_row = Channel(top, upper_row_nets, y_row_top + 0.65 + supplies["vss"] / 2, wide=supplies)
    y_well_top = round(upper_row.last + 1.2, 2)

    x_columns = round(x_array + len(row1) * UNIT_PITCH + 1.0, 2)
    x_ring_right = round(max(x_nmos_end, x_bias_strips + len(bias_strips) * HIGH_PO_PITCH, x_columns + len(units) + 2.0)
                         + 2.0, 2)
    y_ring_top = y_well_top + 3.0

    # unit rows: source left, drain right, gate rail on the side away from the tracks
    for row, y, flip in ((row1, y_row1, False), (row2, y_row2, True)):
        sign = -1 if flip else 1
        x_row = x_array + (UNIT_PITCH / 2 if flip else 0)
        gates = []
        for index, name in enumerate(row):
            xs = x_row + index * UNIT_PITCH
            transform = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(xs, y))
            top.insert(db.DCellInstArray(unit.cell_index(), transform))
            left, right = (transform * stripe for stripe in sorted(unit_stripes, key=lambda p: p.left))
            end = y + sign * (stripe_top - 0.1)
            if name == "dummy":
                # gate, source and drain shorted on met1 and tied to vdd
                stripe_bottom = min(stripe.bottom for stripe in unit_stripes)
                box(top, MET1, left.left, y + sign * unit_pad.bottom, right.right, y + sign * (stripe_bottom + 0.3))
                middle.drop("vdd", left.center().x, end, 0.23)
                middle.drop("vdd", right.center().x, end, 0.23)
            else:
                middle.drop(f"s{name}", left.center().x, end, 0.23)
                middle.drop(f"u{name}", right.center().x, end, 0.23)
                gates.append(transform * unit_pad)
        box(top, MET1, gates[0].left, gates[0].bottom, gates[-1].right, gates[0].top)

        # ntap between the units, since the bar at the gate end alone leaves a 30 um unit beyond latch-up reach
        y_tap = y_row2_tap if flip else y_well_bottom
        for index in range(len(row) + 1):
            x_tap = x_row + (index - 0.5) * UNIT_PITCH
            tap_bar(top, x_tap, y_tap, x_tap, round(y + sign * stripe_top, 2), implant=NSDM, metal=False, inset=0.5)
    tap_bar(top, x_well_left, y_row2_tap, x_well_right, y_row2_tap, implant=NSDM, metal=False, inset=1.0)

    # pref: both gate rails on one met3 column at the centre, up to the cascode drains' track
    y_rail1 = y_row1 + unit_pad.center().y
    y_rail2 = y_row2 - unit_pad.center().y
    for y in (y_rail1, y_rail2):
        via1(top, x_centre, y)
        via2(top, x_centre, y)
    via2(top, x_centre, upper_row.y["pref"])
    upper_row.extend("pref", x_centre)
    box(top, MET3, x_centre - 0.2, y_rail1, x_centre + 0.2, upper_row.y["pref"])

    # device row terminals: drains and sources up, gates down
    for name, cell, drain, gate, source in devices:
        device = placed[name]
        stripes = device.stripes
        for index, stripe in enumerate(stripes):
            upper_row.connect(drain if index % 2 else source, stripe)
        lower_row.connect(gate, device.gate)

    # nets on both sides of the row joined by met1 risers in the gap before the logic, spaced apart by group
    for net in lower_row_nets:
        if net in shields:
            x_risers += RISER_GAP
        elif net in riser_nets:
            lower_row.via(net, x_risers)
            upper_row.drop(net, x_risers, lower_row.y[net] - 0.16, 0.26)
            x_risers += 0.6

    # ntap under the device row and over it, since the cascodes are 20 um tall, and ptap under the logic nfets
    tap_bar(top, x_well_left, y_devices - 0.6, x_well_right, y_devices - 0.6, implant=NSDM, metal=False, inset=0.6)
    tap_bar(top, x_well_left, y_row_top + 0.4, x_well_right, y_row_top + 0.4, implant=NSDM, metal=False, inset=0.6)
    tap_bar(top, x_well_right + 1.4, y_devices - 0.6, x_ring_right, y_devices - 0.6, metal=False, inset=0.6)

    # strips, three of each unit on either side of the centre, joined through the tracks
    strip_array(top, strip, x_strips, y_strips, strips, upper_strips, lower_strips,
                lambda name: [f"s{name}"] + [f"s{name}_{step}" for step in range(1, 6)] + ["vdd"],
                {"dummy": ("vss", "vss")})

    # cascode bias chain: seven strips in series by jumpers at alternate ends, vdd at the top of the first
    for index, name in enumerate(bias_strips):
        x = x_bias_strips + index * HIGH_PO_PITCH
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(x, y_strips))))
        if name == "dummy":
            upper_strips.drop("vss", x, y_strips + HIGH_PO_HEAD)
            lower_strips.drop("vss", x, y_strips - HIGH_PO_HEAD)
        elif index < 7:
            y = y_strips + (HIGH_PO_HEAD if index % 2 == 0 else -HIGH_PO_HEAD) + (0.6 if index % 2 == 0 else -0.6)
            box(top, MET1, x - 0.295, y - 0.3, x + HIGH_PO_PITCH + 0.295, y + 0.3)
    upper_strips.drop("vdd", x_bias_strips + HIGH_PO_PITCH, y_strips + HIGH_PO_HEAD)
    lower_strips.drop("xb", x_bias_strips + 7 * HIGH_PO_PITCH, y_strips - HIGH_PO_HEAD)
    box(top, PSDM, x_bias_strips - 0.455, y_strips - 42.19,
        x_bias_strips + (len(bias_strips) - 1) * HIGH_PO_PITCH + 0.455, y_strips + 42.19)

    # met3 columns between the track groups
    def column(net, x, *channels):
        ys = [channel.y[net] for channel in channels]
        for channel in channels:
            channel.extend(net, x)
            via2(top, x, channel.y[net])
        box(top, MET3, x - 0.2, min(ys), x + 0.2, max(ys))

    for name, x in zip(units, x_unit_columns):
        column(f"u{name}", x, middle, upper_row)
    for index, name in enumerate(units):
        column(f"s{name}", x_columns + index, middle, upper_strips)
    column("xb", x_columns + len(units) + 1.0, lower_strips, upper_row)
    column("vdd", x_columns + len(units) + 2.0, upper_strips, middle)

    # nwell with its ntap ring on vdd, guard ring on vss
    box(top, NWELL, x_well_left - 0.7, y_well_bottom - 0.7, x_well_right + 0.7, y_well_top + 0.7)
    tap_bar(top, x_well_left - 0.2, y_well_bottom, x_well_right + 0.2, y_well_bottom, implant=NSDM, metal=False)
    tap_bar(top, x_well_left - 0.2, y_well_top, x_well_right + 0.2, y_well_top, implant=NSDM, metal=False)
    tap_bar(top, x_well_left, y_well_bottom + 0.2, x_well_left, y_well_top - 0.2, implant=NSDM)
    tap_bar(top, x_well_right, y_well_bottom + 0.2, x_well_right, y_well_top - 0.2, implant=NSDM)
    for channel in (middle, upper_row):
        channel.via("vdd", x_well_left)
    guard_ring(top, x_ring_left, 0.0, x_ring_right, y_ring_top)
    for channel in (lower_strips, upper_strips, upper_row):
        for x in (x_ring_left, x_ring_right):
            channel.via("vss", x)
    for net in shields:
        channel = upper_row if net in upper_row.y else lower_row
        channel.via(net, x_ring_left)
        channel.extend(net, x_nmos_end)

    # ports: met2 tracks run out to the block's edge, the inputs on the right and the rest on the left, the
    # supplies across the whole block
    x_edge_left, x_edge_right = x_ring_left - 0.325, x_ring_right + 0.325
    for net in ["vss", "vdd", "pref", "pbias"] + [f"iout_{output}" for output in SOURCE_OUTPUTS]:
        upper_row.extend(net, x_edge_left + 0.16)
        label(top, MET2_LABEL, x_edge_left + 0.16, upper_row.y[net], net)
    for net in ["vss", "vdd"]:
        upper_row.extend(net, x_edge_right - 0.16)
    for net in inputs:
        lower_row.extend(net, x_edge_right - 0.16)
        label(top, MET2_LABEL, x_edge_right - 0.16, lower_row.y[net], net)

    for channel in (lower_strips, upper_strips, middle, lower_row, upper_row):
        channel.draw()
    return top


def png(path, output, width, height):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help="also write a png of each block in doc")
    arguments = parser.parse_args()

    # the cascode devices have one gate contact, at the bottom, so that source and drain leave upwards
    cascode_fet = dict(nf=1, guard=0, topc=0, botc=1)
    devices = {
        "mirror_nfet": ("nfet_01v8_lvt", dict(w=10, l=2, nf=1, guard=0, topc=0)),
        "mirror_generic_po": ("res_generic_po", dict(w=1, l=75.18, guard=0)),
        "mirror_mim": ("cap_mim_m3_1", dict(w=30, l=30, nx=3, ny=2)),
        "core_high_po": ("res_high_po_0p69", dict(l=80, guard=0)),
    }
    for kind, *_, w, l in cascode_devices().values():
        devices[device_cell(kind, w, l)] = (kind, dict(w=w, l=l, **cascode_fet))
    devices["cascode_mim_bias"] = ("cap_mim_m3_1", dict(w=30, l=30, nx=2))
    devices["cascode_mim_rail"] = ("cap_mim_m3_1", dict(w=30, l=30, nx=2))
    for kind, w, l, *_ in list(COMPARATOR_DEVICES.values()) + [COMPARATOR_DUMMY]:
        devices[comparator_cell(kind, w, l)] = (kind, dict(w=w, l=l, **cascode_fet))
    for kind, w, l, *_ in STARTUP_DEVICES.values():
        devices[startup_cell(kind, w, l)] = (kind, dict(w=w, l=l, **cascode_fet))
    # the source units are two 30 um halves. the generators take w a finger, so the pin switch is two fingers
    # of 4 um, and the cascodes two of 20 um, which keeps their diffusion within 15 um of an ntap
    devices.update({
        "source_unit": ("pfet_01v8_lvt", dict(w=30, l=5, **cascode_fet)),
        "source_cascode": ("pfet_01v8_lvt", dict(w=20, l=1, **dict(cascode_fet, nf=2))),
        "source_diode": ("pfet_01v8_lvt", dict(w=2, l=1, **cascode_fet)),
        "source_pin_switch": ("pfet_01v8", dict(w=4, l=0.35, **dict(cascode_fet, nf=2))),
        "source_dump_switch": ("pfet_01v8", dict(w=8, l=0.25, **cascode_fet)),
        "source_logic_p": ("pfet_01v8", dict(w=0.84, l=0.3, **cascode_fet)),
        "source_inverter_n": ("nfet_01v8", dict(w=0.42, l=0.3, **cascode_fet)),
        "source_nand_n": ("nfet_01v8", dict(w=0.84, l=0.3, **cascode_fet)),
    })
    devices.update({
        "converter_pcopy": ("pfet_01v8_lvt", dict(w=50, l=20, **cascode_fet)),
        "converter_pload": ("pfet_01v8_lvt", dict(w=4, l=2, **cascode_fet)),
        "converter_pbias": ("pfet_01v8_lvt", dict(w=24, l=2, **cascode_fet)),
        "converter_nin": ("nfet_01v8", dict(w=4, l=2, **cascode_fet)),
        "converter_ntail": ("nfet_01v8", dict(w=4, l=4, **cascode_fet)),
        "converter_decap": ("nfet_01v8_lvt", dict(w=40, l=20, **cascode_fet)),
        "converter_switch": ("nfet_01v8", dict(w=20, l=0.15, **cascode_fet)),
        "converter_ninv": ("nfet_01v8", dict(w=0.42, l=0.15, **cascode_fet)),
        "converter_pinv": ("pfet_01v8", dict(w=0.84, l=0.15, **cascode_fet)),
        "converter_bias_po": ("res_high_po_0p69", dict(l=191, guard=0)),
        "converter_body_po": ("res_high_po_0p69", dict(l=97.15, guard=0)),
        "converter_step_po": ("res_high_po_0p69", dict(l=8.311, guard=0)),
        "converter_null_po": ("res_high_po_0p69", dict(l=105, guard=0)),
        "converter_mim": ("cap_mim_m3_1", dict(w=57, l=57)),
    })
    paths = generate(devices, BUILD / "devices")

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: import_cell(layout, path) for name, path in paths.items()}
    for block, size in ((mirror, (900, 900)), (cascode, (1200, 700)), (comparator, (1000, 500)),
                        (startup, (800, 500)), (source, (800, 1000)), (converter, (800, 1100))):
        cell = block(layout, cells)
        output = BUILD / f"{cell.name}.gds"
        save = db.SaveLayoutOptions()
        save.select_cell(cell.cell_index())
        layout.write(str(output), save)
        print(f"wrote {output.relative_to(ROOT)}")
        if arguments.png:
            png(output, ROOT / "doc" / f"{cell.name}.png", *size)


if __name__ == "__main__":
    main()
