import argparse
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
MET1_LABEL, MET2_LABEL, MET4_LABEL = (68, 5), (69, 5), (71, 5)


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
        x, y = (x1 + x2) / 2 + offset * step_x, (y1 + y2) / 2 + offset * step_y
        box(cell, layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def tap_bar(cell, x1, y1, x2, y2, implant=PSDM, metal=True, inset=0.0):
    """0.4 um of tap on a horizontal or vertical centre line, with li and optionally met1, no licon within inset of
    its ends"""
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
    chain = {}
    for index, name in enumerate(strips):
        x = x_strips + index * HIGH_PO_PITCH
        top.insert(db.DCellInstArray(high_po.cell_index(), db.DTrans(db.DVector(x, y_strips))))
        if name == "dummy":
            upper_net, lower_net = "vss", "vss"
        elif name == "ref":
            upper_net, lower_net = "sref", "rref"
        else:
            order = chain[name] = chain.get(name, 0) + 1
            nodes = [f"s{name}"] + [f"m{step}_{name}" for step in range(1, 6)] + ["vss"]
            if order % 2:
                upper_net, lower_net = nodes[order - 1], nodes[order]
            else:
                upper_net, lower_net = nodes[order], nodes[order - 1]
        upper.drop(upper_net, x, y_strips + HIGH_PO_HEAD)
        bottom.drop(lower_net, x, y_strips - HIGH_PO_HEAD)

    # one p+ implant over the whole array, since the strips' own implants leave gaps under psdm.1
    box(top, PSDM, x_strips - 0.455, y_strips - 42.19, x_strips + (len(strips) - 1) * HIGH_PO_PITCH + 0.455, y_strips + 42.19)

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
    """a placed mosfet with its gate contact at the bottom, the gate pad on y = 0, and its met1 pins"""

    def __init__(self, top, cell, x, mirror=False):
        layout = top.layout()
        region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
        pins = sorted((piece.bbox().to_dtype(layout.dbu) for piece in region.each()), key=lambda pin: pin.bottom)
        gate, *stripes = pins
        left, right = sorted(stripes, key=lambda pin: pin.left)
        outline = cell.dbbox()
        flip = db.DTrans(db.DTrans.M90) if mirror else db.DTrans()
        outline = flip * outline
        transform = db.DTrans(db.DVector(x - outline.left, -gate.bottom)) * flip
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
    y_row_top = max(device.top for device in placed.values())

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
    parser.add_argument("--png", action="store_true", help="also write doc/rodwell_mirror.png and rodwell_cascode.png")
    arguments = parser.parse_args()

    # the cascode devices have one gate contact, at the bottom, so that source and drain leave upwards
    cascode_fet = dict(nf=1, guard=0, topc=0, botc=1)
    devices = {
        "mirror_nfet": ("nfet_01v8_lvt", dict(w=10, l=2, nf=1, guard=0, topc=0)),
        "mirror_generic_po": ("res_generic_po", dict(w=1, l=75.18, guard=0)),
        "mirror_mim": ("cap_mim_m3_1", dict(w=30, l=30, nx=3, ny=2)),
        "core_high_po": ("res_high_po_0p69", dict(l=80, guard=0)),
    }
    for kind, drain, gate, source, w, l in cascode_devices().values():
        devices[device_cell(kind, w, l)] = (kind, dict(w=w, l=l, **cascode_fet))
    devices["cascode_mim_bias"] = ("cap_mim_m3_1", dict(w=30, l=30, nx=2))
    devices["cascode_mim_rail"] = ("cap_mim_m3_1", dict(w=30, l=30, nx=2))
    paths = generate(devices, BUILD / "devices")

    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: import_cell(layout, path) for name, path in paths.items()}
    for block, size in ((mirror, (900, 900)), (cascode, (1200, 700))):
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
