import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import BUILD, LI, MET1, MET2, MET3, MET4, MET1_LABEL, MET2_LABEL, MET4_LABEL, ROOT, VIA2, VIA3, box, label, \
    png, via1, via2

MET3_LABEL, VIA4, MET5, MET5_LABEL = (70, 5), (71, 44), (72, 20), (72, 5)
ORDER = [MET1, MET2, MET3, MET4, MET5]
LABELS = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, MET4: MET4_LABEL, MET5: MET5_LABEL}
LEF_NAMES = {MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4", MET5: "met5"}

# channel tracks: met3 up and down beside the blocks, met4 along the bottom
PITCH = 1.0
WIRE = 0.3
MARGIN = 2.0
POWER_WIDTH = 3.0
POWER_SPACE = 2.0

# half a via stack's pad and the spacing beside it, on each metal above the block's own
CLEARANCE = {MET2: 0.33, MET3: 0.55, MET4: 0.9, MET5: 2.4}

# each block's ports that leave it for another block or a pin, and the side that they leave by
EXITS = {
    "rodwell_converter": {"left": ["vbg", "code0", "code1", "code2", "code3", "code4", "half", "iref", "ibias", "pgate",
                                   "isense", "top", "fb"]},
    "rodwell_startup": {"left": ["isense"], "right": ["pgate"]},
    "rodwell_comparator": {"left": ["inp", "inn"], "right": ["clk", "en", "out"]},
    "rodwell_mirror": {"left": ["iref"]},
    "rodwell_cascode": {"left": ["ibias", "iout_a", "iout_b", "iout_c", "iout_d", "range", "sink0", "sink1",
                                 "sink2", "sink3"],
                        "right": ["pref", "pbias"]},
    "rodwell_source": {"left": ["pref", "pbias", "iout_a", "iout_b", "iout_c", "iout_d"],
                       "right": ["range", "source0", "source1", "source2", "source3"]},
}

# nets between blocks and to the pins, as (block, port)
NETS = {
    "iref": [("rodwell_converter", "iref"), ("rodwell_mirror", "iref")],
    "ibias": [("rodwell_converter", "ibias"), ("rodwell_cascode", "ibias")],
    "pgate": [("rodwell_converter", "pgate"), ("rodwell_startup", "pgate")],
    "isense": [("rodwell_converter", "isense"), ("rodwell_startup", "isense")],
    "top": [("rodwell_converter", "top"), ("rodwell_converter", "fb")],
    "pref": [("rodwell_cascode", "pref"), ("rodwell_source", "pref")],
    "pbias": [("rodwell_cascode", "pbias"), ("rodwell_source", "pbias")],
    "iout_a": [("rodwell_cascode", "iout_a"), ("rodwell_source", "iout_a"), ("rodwell_comparator", "inn")],
    "range": [("rodwell_cascode", "range"), ("rodwell_source", "range")],
    "trim_ref": [("rodwell_comparator", "inp")],
    "comp_clk": [("rodwell_comparator", "clk")],
    "comp_en": [("rodwell_comparator", "en")],
    "comp_out": [("rodwell_comparator", "out")],
    "vbg": [("rodwell_converter", "vbg")],
}
for output in "bcd":
    NETS[f"iout_{output}"] = [("rodwell_cascode", f"iout_{output}"), ("rodwell_source", f"iout_{output}")]
for index in range(4):
    NETS[f"sink{index}"] = [("rodwell_cascode", f"sink{index}")]
    NETS[f"source{index}"] = [("rodwell_source", f"source{index}")]
for index in range(5):
    NETS[f"code{index}"] = [("rodwell_converter", f"code{index}")]
NETS["half"] = [("rodwell_converter", "half")]

PINS = ["vss", "vdd", "vbg", "code0", "code1", "code2", "code3", "code4", "half", "comp_clk", "comp_en", "comp_out",
        "trim_ref", "iout_a", "iout_b", "iout_c", "iout_d", "range", "sink0", "sink1", "sink2", "sink3", "source0",
        "source1", "source2", "source3"]
DIRECTIONS = {"vdd": "INOUT", "vss": "INOUT", "comp_out": "OUTPUT", "iout_a": "INOUT", "iout_b": "INOUT",
              "iout_c": "INOUT", "iout_d": "INOUT", "vbg": "INPUT", "trim_ref": "INPUT"}


class Block:
    """a drawn block read from its gds, with its labelled ports"""

    def __init__(self, macro, name):
        layout = macro.layout()
        before = {cell.cell_index() for cell in layout.each_cell()}
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        layout.read(str(BUILD / f"{name}.gds"), options)
        self.cell = next(cell for cell in layout.top_cells() if cell.cell_index() not in before)
        self.macro, self.name, self.transform = macro, name, db.DTrans()
        self.ports = {}
        for metal, label_layer in LABELS.items():
            index = layout.find_layer(*label_layer)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    self.ports.setdefault(shape.text_string, (metal, db.DPoint(shape.dtext.x, shape.dtext.y)))
        self.regions = {metal: db.Region(self.cell.begin_shapes_rec(layout.layer(*metal))).merged()
                        for metal in ORDER}

    def place(self, transform):
        self.transform = transform
        self.macro.insert(db.DCellInstArray(self.cell.cell_index(), transform))

    @property
    def box(self):
        return self.transform * self.cell.dbbox()

    def port(self, net):
        metal, point = self.ports[net]
        return metal, self.transform * point

    def metal(self, layer):
        """the block's own metal on one layer, in the macro's coordinates"""
        return self.regions[layer].transformed(self.transform.to_itype(self.cell.layout().dbu))

    def piece(self, net):
        """the block's metal under a port's label"""
        metal, point = self.port(net)
        dbu = self.cell.layout().dbu
        probe = db.Region(db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(dbu))
        return self.metal(metal).interacting(probe)


def region(cell, *boxes):
    dbu = cell.layout().dbu
    return db.Region([item.to_itype(dbu) for item in boxes])


def stack(cell, x, y, low, high):
    """vias from one metal up to another at one point"""
    for level in range(ORDER.index(low), ORDER.index(high)):
        layer = ORDER[level]
        if layer == MET1:
            via1(cell, x, y)
        elif layer == MET2:
            via2(cell, x, y)
        elif layer == MET3:
            box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        else:
            box(cell, MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
            box(cell, VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            box(cell, MET5, x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def strap(cell, layer, x1, y1, x2, y2, width=WIRE):
    """a straight piece of metal between two points on one line"""
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    return db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Macro:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.blocks = {}
        self.exits = {}
        self.power_x = []

    def add(self, name):
        self.blocks[name] = Block(self.cell, name)
        return self.blocks[name]

    def clear(self, block, layer, shape, allowed):
        """fail unless a macro strap on a block's metal touches nothing of that block but the allowed piece"""
        hits = block.metal(layer).interacting(region(self.cell, shape)) - allowed
        assert hits.is_empty(), f"{block.name}: a strap on {LEF_NAMES[layer]} at {shape} touches {hits.bbox()}"

    def leave(self, block, port, x_channel):
        """a strap from a port straight out to its channel column, with vias up to met3 there"""
        metal, point = block.port(port)
        layer = metal if metal in (MET1, MET2) else MET3
        if metal not in (MET1, MET2):
            raise SystemExit(f"{block.name}.{port}: ports on {LEF_NAMES[metal]} are not taken out sideways")
        shape = strap(self.cell, layer, point.x, point.y, x_channel, point.y)
        self.clear(block, layer, shape, block.piece(port))
        stack(self.cell, x_channel, point.y, layer, MET3)
        return point.y

    def power(self, block, net, y_band, band_layer):
        """a block's supply down to its ring band: its own met3 rail carried straight down where the rail reaches
        the block's lower edge, or else a met5 strap from a free site over its supply metal"""
        metal, point = block.port(net)
        piece = block.piece(net)
        bounds = piece.bbox().to_dtype(self.layout.dbu)
        if metal == MET3 and bounds.height() > bounds.width() and bounds.bottom <= block.box.bottom + 1.0:
            self.power_x.append((bounds.left, bounds.right, MET3))
            box(self.cell, MET3, bounds.left, y_band, bounds.right, bounds.bottom + 0.5)
            stack(self.cell, bounds.center().x, y_band, band_layer, MET3)
            return
        site = None
        for candidate in self.sites(piece):
            # met5 straps of every block run down to the bands side by side, so no two may share a column
            left, right = candidate.x - POWER_WIDTH / 2, candidate.x + POWER_WIDTH / 2
            if any(left < other_right + POWER_SPACE and other_left < right + POWER_SPACE
                   for other_left, other_right, _ in self.power_x):
                continue
            if all(self.free(block, layer, db.DBox(candidate, candidate).enlarged(CLEARANCE[layer], CLEARANCE[layer]))
                   for layer in ORDER[ORDER.index(metal) + 1:]):
                site = candidate
                break
        assert site is not None, f"{block.name}: no free site over its {net} metal"
        self.power_x.append((left, right, MET5))
        stack(self.cell, site.x, site.y, metal, MET5)
        strap(self.cell, MET5, site.x, site.y, site.x, y_band, POWER_WIDTH)
        stack(self.cell, site.x, y_band, band_layer, MET5)

    def free(self, block, layer, shape):
        """no metal of the block or of the macro's own wiring on one layer within a shape"""
        probe = region(self.cell, shape)
        own = db.Region(self.cell.shapes(self.layout.layer(*layer)))
        return block.metal(layer).interacting(probe).is_empty() and own.interacting(probe).is_empty()

    def sites(self, piece):
        """points along the centre lines of a piece of metal, lowest first"""
        dbu = self.layout.dbu
        points = []
        for polygon in piece.each():
            for part in polygon.decompose_convex():
                bounds = part.bbox().to_dtype(dbu)
                centre = bounds.center()
                if bounds.width() >= bounds.height():
                    steps = int(bounds.width() / 2.0)
                    points += [db.DPoint(bounds.left + 1.0 + 2.0 * step, centre.y) for step in range(steps)]
                else:
                    steps = int(bounds.height() / 2.0)
                    points += [db.DPoint(centre.x, bounds.bottom + 1.0 + 2.0 * step) for step in range(steps)]
        return sorted(points, key=lambda point: (point.y, point.x))


def place(macro):
    """blocks in one row on y = 0, the mirror turned over above the cascode, each with room for its channels"""
    blocks = macro.blocks
    left_exits = {name: len(EXITS.get(name, {}).get("left", [])) for name in blocks}
    right_exits = {name: len(EXITS.get(name, {}).get("right", [])) for name in blocks}

    def width(count):
        return 2 * MARGIN + PITCH * max(count - 1, 0)

    columns = [c for c in [["rodwell_startup", "rodwell_comparator"], ["rodwell_converter"],
               ["rodwell_cascode", "rodwell_mirror"], ["rodwell_source"]] if all(n in blocks for n in c)]
    x = 0.0
    gaps = {}
    for position, column in enumerate(columns):
        left = sum(left_exits[name] for name in column)
        before = sum(right_exits[name] for name in columns[position - 1]) if position else 0
        gap_left = x
        x += width(left + before)
        gaps[tuple(column)] = (gap_left, x)
        if column == ["rodwell_cascode", "rodwell_mirror"]:
            cascode, mirror = blocks["rodwell_cascode"], blocks["rodwell_mirror"]
            flipped = db.DTrans(db.DTrans.M0) * mirror.cell.dbbox()
            shift = leg_offset(cascode, mirror)
            start = x - min(cascode.cell.dbbox().left, flipped.left + shift)
            cascode.place(db.DTrans(db.DVector(start, -cascode.cell.dbbox().bottom)))
            mirror.place(db.DTrans(db.DVector(start + shift, cascode.box.top + 6.0 - flipped.bottom)) *
                         db.DTrans(db.DTrans.M0))
            x = max(cascode.box.right, mirror.box.right)
        else:
            y = 0.0
            for name in column:
                block = blocks[name]
                block.place(db.DTrans(db.DVector(x - block.cell.dbbox().left, y - block.cell.dbbox().bottom)))
                y = block.box.top + 10.0
            x = max(blocks[name].box.right for name in column)
    gaps["end"] = (x, x + width(sum(right_exits[name] for name in columns[-1])))
    return columns, gaps


def leg_offset(cascode, mirror):
    """x shift of the turned mirror that puts every cascode leg port under its own drain track"""
    flip = db.DTrans(db.DTrans.M0)
    low, high = -1e9, 1e9
    for net, (metal, point) in cascode.ports.items():
        if metal != MET4 or net not in mirror.ports:
            continue
        track = mirror.piece(net).bbox().to_dtype(mirror.cell.layout().dbu)
        track = flip * track
        point = cascode.transform * point
        low, high = max(low, point.x - track.right + 0.5), min(high, point.x - track.left - 0.5)
    assert low < high, "the cascode's leg ports do not fit under the mirror's drain tracks"
    return (low + high) / 2


def legs(macro):
    """the cascode's leg ports straight up on met4 to the mirror's drain tracks"""
    cascode, mirror = macro.blocks["rodwell_cascode"], macro.blocks["rodwell_mirror"]
    for net, (metal, point) in sorted(cascode.ports.items()):
        if metal != MET4 or net not in mirror.ports:
            continue
        x, y = (cascode.transform * point).x, (cascode.transform * point).y
        track_metal, _ = mirror.port(net)
        track = mirror.piece(net).bbox().to_dtype(macro.layout.dbu)
        y_track = track.center().y
        shape = strap(macro.cell, MET4, x, y, x, y_track, 0.4)
        macro.clear(cascode, MET4, shape, cascode.piece(net))
        macro.clear(mirror, MET4, shape, db.Region())
        if track_metal == MET2:
            # the via's met2 pad kept to the track's own height, since the track's other vias sit close beside it
            box(macro.cell, MET2, x - 0.185, y_track - 0.15, x + 0.185, y_track + 0.15)
            box(macro.cell, VIA2, x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
            box(macro.cell, MET3, x - 0.25, y_track - 0.25, x + 0.25, y_track + 0.25)
            stack(macro.cell, x, y_track, MET3, MET4)
        else:
            stack(macro.cell, x, y_track, track_metal, MET4)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help="also write doc/rodwell_bias.png")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    macro = Macro(layout, "rodwell_bias")
    for name in EXITS:
        macro.add(name)
    columns, gaps = place(macro)
    legs(macro)

    # channel columns: each port that leaves a block gets a met3 column in the gap on its side
    column_of = {}
    for position, column in enumerate(columns):
        gap_left, gap_right = gaps[tuple(column)]
        x = gap_left + MARGIN
        if position:
            for name in columns[position - 1]:
                for port in EXITS[name].get("right", []):
                    column_of[(name, port)] = x
                    x += PITCH
        for name in column:
            for port in EXITS[name].get("left", []):
                column_of[(name, port)] = x
                x += PITCH
    x = gaps["end"][0] + MARGIN
    for name in columns[-1]:
        for port in EXITS[name].get("right", []):
            column_of[(name, port)] = x
            x += PITCH
    right_edge = gaps["end"][1]

    # the bottom channel: one met4 track a net, below every block
    nets = list(NETS)
    y_tracks = {net: -MARGIN - PITCH * index for index, net in enumerate(nets)}
    bottom = y_tracks[nets[-1]] - MARGIN

    # ring bands below, beside and above
    core = db.DBox(0.0, bottom, right_edge, max(block.box.top for block in macro.blocks.values()) + MARGIN)
    vss_band = core.enlarged(MARGIN + POWER_WIDTH / 2, MARGIN + POWER_WIDTH / 2)
    vdd_band = vss_band.enlarged(POWER_WIDTH + MARGIN, POWER_WIDTH + MARGIN)
    for band, layer in ((vss_band, MET1), (vdd_band, MET2)):
        half = POWER_WIDTH / 2
        box(macro.cell, layer, band.left - half, band.bottom - half, band.right + half, band.bottom + half)
        box(macro.cell, layer, band.left - half, band.top - half, band.right + half, band.top + half)
        box(macro.cell, layer, band.left - half, band.bottom - half, band.left + half, band.top + half)
        box(macro.cell, layer, band.right - half, band.bottom - half, band.right + half, band.top + half)
    outline = vdd_band.enlarged(POWER_WIDTH / 2 + 2.0, POWER_WIDTH / 2 + 2.0)

    # nets: out of each block to its column, down to the net's track
    track_x = {}
    for net, ends in NETS.items():
        y_track = y_tracks[net]
        track_x[net] = []
        for name, port in ends:
            block = macro.blocks[name]
            x = column_of[(name, port)]
            y = macro.leave(block, port, x)
            strap(macro.cell, MET3, x, y, x, y_track)
            stack(macro.cell, x, y_track, MET3, MET4)
            track_x[net].append(x)

    # supplies: each block's vss and vdd down on met5 to the ring
    for block in macro.blocks.values():
        macro.power(block, "vss", vss_band.bottom, MET1)
        if "vdd" in block.ports:
            macro.power(block, "vdd", vdd_band.bottom, MET2)

    # pins spread along the bottom, clear of the channel columns and the supply straps
    taken = sorted(column_of.values())
    pin_x = {}
    candidate = MARGIN
    for pin in PINS:
        width = 1.0 if pin in ("vdd", "vss") else WIRE
        while any(abs(candidate - x) < 2.0 for x in taken) or \
                any(left - 1.0 - width < candidate < right + 1.0 + width for left, right, _ in macro.power_x):
            candidate += PITCH
        pin_x[pin] = candidate
        candidate += 4.0
    assert candidate < right_edge, "the pins do not fit along the bottom edge"

    # each signal pin up to its net's track, and the tracks along
    for net, x in pin_x.items():
        if net in ("vdd", "vss"):
            continue
        stack(macro.cell, x, y_tracks[net], MET3, MET4)
        strap(macro.cell, MET3, x, y_tracks[net], x, outline.bottom + WIRE / 2)
        track_x[net].append(x)
    for net, xs in track_x.items():
        if len(xs) > 1:
            strap(macro.cell, MET4, min(xs), y_tracks[net], max(xs), y_tracks[net])

    # supply pins from the bottom bands
    for net, band, layer in (("vss", vss_band, MET1), ("vdd", vdd_band, MET2)):
        x = pin_x[net]
        stack(macro.cell, x, band.bottom, layer, MET3)
        strap(macro.cell, MET3, x, band.bottom, x, outline.bottom + WIRE / 2, 1.0)

    # pins at the bottom edge, then the macro moved to the origin
    pins = {}
    for net, x in pin_x.items():
        width = 1.0 if net in ("vdd", "vss") else WIRE
        pin = db.DBox(x - width / 2, outline.bottom, x + width / 2, outline.bottom + 2.0)
        box(macro.cell, MET3, pin.left, pin.bottom, pin.right, pin.top)
        label(macro.cell, MET3_LABEL, pin.center().x, pin.center().y, net)
        pins[net] = pin
    origin = db.DVector(-outline.left, -outline.bottom)
    macro.cell.transform(db.DTrans(origin))
    outline = outline.moved(origin)
    pins = {net: pin.moved(origin) for net, pin in pins.items()}
    box(macro.cell, (235, 4), outline.left, outline.bottom, outline.right, outline.top)

    output = BUILD / "rodwell_bias.gds"
    save = db.SaveLayoutOptions()
    save.select_cell(macro.cell.cell_index())
    layout.write(str(output), save)
    write_lef(BUILD / "rodwell_bias.lef", macro.cell, outline, pins)
    print(f"wrote {output.relative_to(ROOT)} and rodwell_bias.lef, {outline.width():.1f} x {outline.height():.1f} um")
    if arguments.png:
        png(output, ROOT / "doc" / "rodwell_bias.png", 1200, 800)


def write_lef(path, cell, outline, pins):
    """abstract of the macro: its size, its pins and every other piece of metal as an obstruction"""
    layout = cell.layout()
    dbu = layout.dbu
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net, rect in sorted(pins.items()):
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        direction = DIRECTIONS.get(net, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met3 ;", f"        RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;",
                  "    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, name in [(LI, "li1")] + list(LEF_NAMES.items()):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        if layer == MET3:
            metal -= db.Region([pin.to_itype(dbu) for pin in pins.values()])
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for piece in metal.each():
            points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point_hull())
            lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
