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
NSDM, PSDM, MET1_RES = (93, 44), (94, 20), (68, 13)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)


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
    def __init__(self, cell, nets, y_first, pitch=0.6, width=0.3):
        self.cell = cell
        self.width = width
        self.y = {net: y_first + pitch * index for index, net in enumerate(nets)}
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
            self.drop(net, pin.center().x, inside, pin.width())

    def via(self, net, x):
        self.extend(net, x)
        via1(self.cell, x, self.y[net])

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            box(self.cell, MET2, low - 0.16, y - self.width / 2, high + 0.16, y + self.width / 2)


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
    legs = [f"{side}{index}" for index in range(1, 6) for side in "ab"]

    # device rows, reference pair at the centre, a and b legs mirrored about it, the second row a/b swapped
    half = legs + ["r1", "r2"]
    row1 = ["dummy"] + half + half[::-1] + ["dummy"]
    swapped = [f"{'b' if name[0] == 'a' else 'a'}{name[1]}" for name in legs] + ["r2", "r1"]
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
    x_ring_left, x_ring_right = 1.0, x_columns + 13.0

    bottom_nets = ["vss", "rref"] + [f"{node}{leg}" for leg in legs for node in ("m1_", "m3_", "m5_")]
    bottom_nets += [f"g{index}" for index in (2, 4, 6)]
    top_nets = ["vss", "sref"] + [f"s{leg}" for leg in legs] + [f"{node}{leg}" for leg in legs for node in ("m2_", "m4_")]
    top_nets += [f"g{index}" for index in (1, 3, 5, 7)]
    device_nets = [f"s{leg}" for leg in legs] + ["sref", "ngate", "vss"] + [f"d{leg}" for leg in legs]

    y_ring = 0.0
    y_bottom_channel = y_ring + 1.2
    y_strips = y_bottom_channel + 0.6 * (len(bottom_nets) - 1) + 43.2
    y_top_channel = y_strips + 43.0
    y_row1 = y_top_channel + 0.6 * (len(top_nets) - 1) + 6.2
    y_device_channel = y_row1 + 6.9
    y_row2 = y_device_channel + 0.6 * (len(device_nets) - 1) + 6.9
    y_ring_top = y_row2 + 6.3

    bottom = Channel(top, bottom_nets[::-1], y_bottom_channel)
    upper = Channel(top, top_nets, y_top_channel)
    middle = Channel(top, device_nets, y_device_channel)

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
    x_gate = x_devices + 12.5 * FINGER_PITCH + FINGER_PITCH / 4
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

    # sources and sref down to the resistor tops on met3 columns
    for column, net in enumerate([f"s{leg}" for leg in legs] + ["sref"]):
        x = x_columns + column * 1.0
        for channel in (middle, upper):
            channel.extend(net, x)
            via2(top, x, channel.y[net])
        box(top, MET3, x - 0.2, upper.y[net], x + 0.2, middle.y[net])

    # guard ring, with every vss track tied to both sides
    guard_ring(top, x_ring_left, y_ring, x_ring_right, y_ring_top)
    for channel in (bottom, upper, middle):
        for x in (x_ring_left, x_ring_right):
            channel.via("vss", x)

    # iref joins ngate through a metal link, so that the two ports stay apart in the netlist
    y_link = middle.y["ngate"]
    x_link = x_devices - 3.5
    middle.via("ngate", x_link)
    box(top, MET1, x_link + 0.16, y_link - 0.5, x_link - 2.2, y_link + 0.5)
    box(top, MET1_RES, x_link - 0.5, y_link - 0.5, x_link - 1.5, y_link + 0.5)
    label(top, MET1_LABEL, x_link - 1.9, y_link, "iref")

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

DEVICE_PITCH = 2.0
STRIP_PITCH = 2.2


class Device:
    """a placed mosfet with its gate contact at the bottom, the gate pad on y = 0, and its met1 pins"""

    def __init__(self, top, cell, x):
        layout = top.layout()
        region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
        pins = sorted((piece.bbox().to_dtype(layout.dbu) for piece in region.each()), key=lambda pin: pin.bottom)
        gate, *stripes = pins
        left, right = sorted(stripes, key=lambda pin: pin.left)
        offset = db.DVector(x, -gate.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
        self.gate, self.source, self.drain = (pin.moved(offset) for pin in (gate, left, right))


def cascode(layout, cells):
    top = layout.create_cell("rodwell_cascode")

    # matched row a1 b1 ... a5 b5 between two dummies
    row = [Device(top, cells["cascode_nfet_w4_l0p4"], DEVICE_PITCH * index) for index in range(12)]
    dummies, cascodes = [row[0], row[11]], row[1:11]
    out_a, out_b = cascodes[0::2], cascodes[1::2]

    # bias diode, switch and range inverters beside the row
    diode = Device(top, cells["cascode_nfet_w1_l0p4"], 25)
    switch_n = Device(top, cells["cascode_nfet_w1_l0p15"], 29)
    switch_off = Device(top, cells["cascode_nfet_w0p42_l1"], 31)
    inverter1_n = Device(top, cells["cascode_nfet_w0p42_l0p15"], 33)
    inverter2_n = Device(top, cells["cascode_nfet_w0p42_l0p15"], 35)
    inverter1_p = Device(top, cells["cascode_pfet_w0p84_l0p15"], 39)
    inverter2_p = Device(top, cells["cascode_pfet_w0p84_l0p15"], 41)
    switch_p = Device(top, cells["cascode_pfet_w1_l0p15"], 43)

    # nwell of the pfets, tied to vdd by an ntap bar
    box(top, NWELL, 37.6, -0.6, 46.4, 3.0)
    tap_bar(top, 45.0, 0.4, 45.0, 2.0, implant=NSDM)
    well_tap = db.DBox(44.8, 0.4, 45.2, 2.0)

    # tracks above the row, lowest first, and below it, nearest first
    upper = Channel(top, ["iout_a", "iout_b", "vss", "ibias", "vsw", "rangeb", "rangeon", "vdd", "xb"], 5.2)
    lower = Channel(top, ["vss", "ibias", "vsw", "rangeb", "rangeon", "range"], -0.8, pitch=-0.6)
    port_y = upper.y["xb"] + 0.9

    # resistor array under the row, strips across the block: dummy, eight segments, dummy
    strip_x = 23.0
    drop_x = strip_x + 41.0
    strip_y = [-5.0 - STRIP_PITCH * index for index in range(10)]
    strip = cells["core_high_po"]
    for y in strip_y:
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(strip_x, y))))
    left_ring, right_ring = strip_x - 43.55, drop_x + 2.05
    bottom_ring, top_ring = strip_y[-1] - 1.65, port_y + 0.75
    guard_ring(top, left_ring, bottom_ring, right_ring, top_ring)

    # outputs: each drain rises the same length to its own track, each source to its port
    for side, devices in (("a", out_a), ("b", out_b)):
        for index, device in enumerate(devices):
            upper.connect(f"iout_{side}", device.drain)
            source = device.source
            box(top, MET1, source.left, source.top - 0.1, source.right, port_y + 0.16)
            label(top, MET1_LABEL, source.center().x, port_y, f"d{side}{index + 1}")

    # vss: dummies and nfet sources, tracks run out to the ring
    for device in dummies:
        upper.connect("vss", device.source, device.drain)
        lower.connect("vss", device.gate)
    upper.connect("vss", inverter1_n.source, inverter2_n.source, switch_off.source)
    for channel in (upper, lower):
        channel.via("vss", left_ring)

    # ibias, the switched gate and both inverter outputs, joined above and below by risers past the row
    joined = [
        ("ibias", [diode.drain, switch_n.drain, switch_p.drain], [diode.gate, out_a[0].gate, out_b[0].gate]),
        ("vsw", [switch_n.source, switch_p.source, switch_off.drain],
         [device.gate for device in out_a[1:] + out_b[1:]]),
        ("rangeb", [inverter1_n.drain, inverter1_p.drain],
         [inverter2_n.gate, inverter2_p.gate, switch_p.gate, switch_off.gate]),
        ("rangeon", [inverter2_n.drain, inverter2_p.drain], [switch_n.gate]),
    ]
    for index, (name, pins, gates) in enumerate(joined):
        x = 47.5 + 0.6 * index
        upper.connect(name, *pins)
        lower.connect(name, *gates)
        lower.via(name, x)
        upper.drop(name, x, lower.y[name] - 0.16, 0.26)
    lower.connect("range", inverter1_n.gate, inverter1_p.gate)
    upper.connect("vdd", inverter1_p.source, inverter2_p.source, well_tap)

    # diode source down to the first segment
    upper.connect("xb", diode.source)
    upper.extend("xb", drop_x)
    box(top, MET2, drop_x - 0.16, strip_y[1], drop_x + 0.16, upper.y["xb"])
    via1(top, drop_x, strip_y[1])

    # segments in series, jumpers at alternate ends, the last and the dummies to the ring
    pad_left, pad_right = strip_x - 41.0, strip_x + 41.0
    for index in range(1, 8):
        x = pad_left if index % 2 else pad_right
        box(top, MET1, x - 0.3, strip_y[index], x + 0.3, strip_y[index + 1])
    for y in (strip_y[0], strip_y[9]):
        box(top, MET1, left_ring, y - 0.3, pad_left, y + 0.3)
        box(top, MET1, pad_right, y - 0.3, right_ring, y + 0.3)
    box(top, MET1, pad_right, strip_y[8] - 0.3, right_ring, strip_y[8] + 0.3)

    # ports on metal
    label(top, MET2_LABEL, out_a[2].drain.center().x, upper.y["iout_a"], "iout_a")
    label(top, MET2_LABEL, out_b[2].drain.center().x, upper.y["iout_b"], "iout_b")
    label(top, MET2_LABEL, diode.drain.center().x, upper.y["ibias"], "ibias")
    label(top, MET2_LABEL, inverter1_n.gate.center().x, lower.y["range"], "range")
    label(top, MET2_LABEL, well_tap.center().x, upper.y["vdd"], "vdd")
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
    paths = generate({
        "mirror_nfet": ("nfet_01v8_lvt", dict(w=10, l=2, nf=1, guard=0, topc=0)),
        "mirror_generic_po": ("res_generic_po", dict(w=1, l=75.18, guard=0)),
        "core_high_po": ("res_high_po_0p69", dict(l=80, guard=0)),
        "cascode_nfet_w4_l0p4": ("nfet_01v8", dict(w=4, l=0.4, **cascode_fet)),
        "cascode_nfet_w1_l0p4": ("nfet_01v8", dict(w=1, l=0.4, **cascode_fet)),
        "cascode_nfet_w1_l0p15": ("nfet_01v8", dict(w=1, l=0.15, **cascode_fet)),
        "cascode_nfet_w0p42_l1": ("nfet_01v8", dict(w=0.42, l=1, **cascode_fet)),
        "cascode_nfet_w0p42_l0p15": ("nfet_01v8", dict(w=0.42, l=0.15, **cascode_fet)),
        "cascode_pfet_w1_l0p15": ("pfet_01v8", dict(w=1, l=0.15, **cascode_fet)),
        "cascode_pfet_w0p84_l0p15": ("pfet_01v8", dict(w=0.84, l=0.15, **cascode_fet)),
    }, BUILD / "devices")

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
