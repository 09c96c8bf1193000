# ============================================================================
# geometry.py    gate and current-path counts on the written GDS
# ============================================================================
# Usage: $PYTHON_EXE layout/geometry.py gates [GDS_DIR]
#        $PYTHON_EXE layout/geometry.py paths STAGE1_MA STAGE2_MA BUFFER_MA [GDS_DIR]
# This script generates the drawn-gate table of tcl/emmlna_gates.tcl (gates)
# and the current-path table of the design notes, section 12.6 (paths).

import os
import sys

import klayout.db as db

LAYERS = {
    "poly": (66, 20), "polyres": (66, 13), "diff": (65, 20), "tap": (65, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44),
    "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
    "metal5": (72, 20), "capm": (89, 44),
}
STEP = 0.005


def fail(message):
    sys.exit(f"geometry.py: {message}")


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Region(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def centre(shape):
    b = shape.bbox()
    return (b.left + b.right) / 2000.0, (b.bottom + b.top) / 2000.0


def extent(region, x0, y0, x1, y1, axis):
    """Covered length of region along axis inside the box (um)."""
    window = box(x0, y0, x1, y1)
    size = window.bbox().width() if axis == "y" else window.bbox().height()
    return (region & window).merged().area() / 1000.0 / size if size > 0 else 0.0


# ----------------------------------------------------------------------------
# Layout and connectivity
# ----------------------------------------------------------------------------
class Stage:
    def __init__(self, path):
        if not os.path.isfile(path):
            fail(f"{path} does not exist (make layout writes it)")
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layer = {name: self.l2n.make_layer(self.layout.layer(*pair), name) for name, pair in LAYERS.items()}

        # Channels, resistor bodies and MIM top-plate cuts join nothing, so
        # that each MOS, resistor and MIM keeps its terminals apart.
        derived = {
            "polyc": layer["poly"] - layer["polyres"],
            "sd": layer["diff"] - layer["poly"],
            "via3m": layer["via3"] - layer["capm"],
            "via3c": layer["via3"] & layer["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
        layer.update(derived)
        self.layer = layer
        chain = [("polyc", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "metal1"), ("metal1", "via1"), ("via1", "metal2"),
                 ("metal2", "via2"), ("via2", "metal3"), ("metal3", "via3m"), ("via3m", "metal4"),
                 ("capm", "via3c"), ("via3c", "metal4"), ("metal4", "via4"), ("via4", "metal5")]
        for name in {name for pair in chain for name in pair}:
            self.l2n.connect(layer[name])
        for a, b in chain:
            self.l2n.connect(layer[a], layer[b])
        self.l2n.extract_netlist()
        self.flat = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(*pair))).merged()
                     for name, pair in LAYERS.items()}

    def net_at(self, layer, x, y):
        net = self.l2n.probe_net(self.layer[layer], db.DPoint(x, y))
        if net is None:
            fail(f"{self.name}: no {layer} at {x:.3f} {y:.3f}")
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layer[layer], True).merged()

    def cuts(self, net, layer, region=None):
        """Cuts of one net, a duplicate drawn in two cells counted once."""
        shapes = self.shapes(net, layer)
        if region is not None:
            shapes = shapes & region
        return shapes.merged()

    def mos(self, kind, fingers, width):
        """Channels (poly over diffusion) of the generated MOS of this kind
        with this many fingers of this width: a list of (x0, y0, x1, y1)."""
        found = []
        for inst in self.top.each_inst():
            name = inst.cell.name
            prefix = f"sky130_fd_pr__{kind}_"
            if not name.startswith(prefix) or "_" in name[len(prefix):]:
                continue
            bbox = inst.dbbox()
            area = box(bbox.left, bbox.bottom, bbox.right, bbox.top)
            channels = (self.flat["poly"] & self.flat["diff"] & area).merged()
            rects = sorted((p.bbox().left / 1000, p.bbox().bottom / 1000,
                            p.bbox().right / 1000, p.bbox().top / 1000) for p in channels.each())
            if len(rects) == fingers and all(abs(r[3] - r[1] - width) < 0.001 for r in rects):
                found.append(rects)
        if len(found) != 1:
            fail(f"{self.name}: {len(found)} {kind} devices with {fingers} fingers of {width} um, expected one")
        return found[0]


# ----------------------------------------------------------------------------
# Drawn gates
# ----------------------------------------------------------------------------
class Gate:
    """Fingers, bars and bar metal of one MOS gate whose fingers run in y."""

    def __init__(self, stage, kind, fingers, width):
        self.stage = stage
        self.channels = stage.mos(kind, fingers, width)
        self.rows = sorted({(round(c[1], 3), round(c[3], 3)) for c in self.channels})
        xs = sorted({round((c[0] + c[2]) / 2, 3) for c in self.channels})
        steps = sorted(round(b - a, 3) for a, b in zip(xs, xs[1:]))
        self.pitch = steps[len(steps) // 2]
        self.length = round(self.channels[0][2] - self.channels[0][0], 3)
        self.width = round(self.channels[0][3] - self.channels[0][1], 3)
        first = self.channels[0]
        self.net = stage.net_at("polyc", (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
        channel_region = db.Region()
        for c in self.channels:
            channel_region += box(*c)
        self.poly = stage.shapes(self.net, "polyc").interacting(channel_region)
        licons = stage.cuts(self.net, "licon").interacting(self.poly)
        mcons = stage.cuts(self.net, "mcon")

        # bars: below the first row, between rows, above the last row
        edges = [y for row in self.rows for y in row]
        limits = [edges[0] - 3.0] + edges + [edges[-1] + 3.0]
        self.bands = [(limits[2 * k], limits[2 * k + 1]) for k in range(len(self.rows) + 1)]
        span = box(min(xs) - self.pitch, limits[0], max(xs) + self.pitch, limits[-1])
        self.bars = []
        for y0, y1 in self.bands:
            inside = box(min(xs) - self.pitch, y0, max(xs) + self.pitch, y1)
            self.bars.append({"y0": y0, "y1": y1, "licons": licons & inside,
                              "mcons": (mcons & inside & span).merged(), "ends": []})
        for bar in self.bars:
            bar["rows"] = self.licon_rows(bar["licons"])
        for c in self.channels:
            for side in (-1, 1):
                end = self.finger_end(c, side)
                self.bars[end["band"]]["ends"].append(end)

    def licon_rows(self, licons):
        """Licon rows of a bar by height: own rows hold a licon over some
        fingers, strips run at a pitch finer than the fingers'."""
        rows = {}
        for licon in licons.each():
            x, y = centre(licon)
            rows.setdefault(round(y, 2), []).append(licon)
        result = []
        for y, members in sorted(rows.items()):
            xs = sorted(centre(m)[0] for m in members)
            steps = sorted(b - a for a, b in zip(xs, xs[1:])) or [self.pitch]
            b = members[0].bbox()
            result.append({"y": y, "xs": xs, "strip": steps[len(steps) // 2] < self.pitch - 0.05,
                           "bottom": min(m.bbox().bottom for m in members) / 1000,
                           "top": max(m.bbox().top for m in members) / 1000,
                           "size": (b.right - b.left) / 1000})
        return result

    def poly_width(self, x, y):
        return extent(self.poly, x - self.pitch / 2, y, x + self.pitch / 2, y + STEP, "x")

    def finger_end(self, channel, side):
        """Neck and bar poly from one finger end to the licon row feeding it."""
        x = (channel[0] + channel[2]) / 2
        edge = channel[3] if side > 0 else channel[1]
        offset = 0.0
        while self.poly_width(x, edge + side * offset - (STEP if side < 0 else 0)) <= self.length + 0.002:
            offset += STEP
            if offset > 1.0:
                fail(f"{self.stage.name}: finger at {x:.3f} ends in no bar")
        band = None
        for index, (y0, y1) in enumerate(self.bands):
            if y0 <= edge + side * (offset + 0.01) <= y1:
                band = index
        rows = sorted(self.bars[band]["rows"], key=lambda r: abs(r["y"] - edge))
        for row in rows:
            if row["strip"] or any(abs(lx - x) <= self.length / 2 for lx in row["xs"]):
                gap = row["bottom"] - edge if side > 0 else edge - row["top"]
                return {"x": x, "side": side, "band": band, "neck": round(offset, 3),
                        "bar": round(gap - offset, 3),
                        "bar_width": self.pitch if row["strip"] else row["size"],
                        "strip": row["strip"]}
        fail(f"{self.stage.name}: finger at {x:.3f} has no licon row beyond its end")

    def vertical(self, region, x, y0, y1):
        return extent(region, x - STEP / 2, y0, x + STEP / 2, y1, "y")

    def bar_metal(self, bar):
        """Metal along one bar: metal1 over its mcons and any metal2 or
        metal3 that runs its whole span, with the cuts between them."""
        xs = [end["x"] for end in bar["ends"]]
        x0, x1 = min(xs) - self.pitch / 2, max(xs) + self.pitch / 2
        y0, y1 = bar["y0"], bar["y1"]
        metal1 = self.stage.shapes(self.net, "metal1").interacting(bar["mcons"])
        layers = [("metal1", metal1)]
        for name in ("metal2", "metal3"):
            layers.append((name, self.stage.shapes(self.net, name)))
        widths = {}
        for name, region in layers:
            width = min(self.vertical(region, x, y0, y1) for x in xs)
            if width > 0:
                widths[name] = round(width, 3)
        if "metal1" not in widths:
            fail(f"{self.stage.name}: a gate bar has no metal1 along its span")
        inside = box(x0, y0, x1, y1)
        cuts = {name: (self.stage.cuts(self.net, name) & inside).count() for name in ("via1", "via2")}
        return {"span": round(x1 - x0, 3), "x0": x0, "x1": x1, "widths": widths,
                "cuts": {k: v for k, v in cuts.items() if v}, "metal1": metal1}

    # ------------------------------------------------------------------------
    # Feeds from the bars to the gate's capacitor plate
    # ------------------------------------------------------------------------
    def run(self, layer, axis, a, b, lo, hi):
        """Length and narrowest width of this gate's metal on layer from a
        to b along axis, within lo to hi across it."""
        region = self.stage.shapes(self.net, layer)
        a, b = min(a, b), max(a, b)
        count = max(2, int((b - a) / 0.05))
        widths = []
        for k in range(count):
            at = a + (b - a) * (k + 0.5) / count
            if axis == "x":
                widths.append(self.vertical(region, at, lo, hi))
            else:
                widths.append(extent(region, lo, at - STEP / 2, hi, at + STEP / 2, "x"))
        if min(widths) <= 0:
            fail(f"{self.stage.name}: {layer} breaks between {a:.3f} and {b:.3f} along {axis}")
        return [layer, round(b - a, 3), round(min(widths), 3)]

    def cut_count(self, layer, x0, y0, x1, y1):
        return self.stage.cuts(self.net, layer, box(x0, y0, x1, y1)).count()

    def cut_span(self, layer, x0, y0, x1, y1):
        """Bounding box of this gate's cuts of one layer in a window."""
        found = self.stage.cuts(self.net, layer, box(x0, y0, x1, y1))
        if found.is_empty():
            fail(f"{self.stage.name}: no {layer} between {x0:.2f},{y0:.2f} and {x1:.2f},{y1:.2f}")
        b = found.bbox()
        return b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000

    def plate_edge(self, axis, start, direction):
        """Nearest edge of a capacitor plate on this gate beyond start."""
        edges = []
        for plate in self.stage.shapes(self.net, "capm").each():
            b = plate.bbox()
            low, high = (b.left, b.right) if axis == "x" else (b.bottom, b.top)
            edge = (high if direction < 0 else low) / 1000
            if (edge - start) * direction >= 0:
                edges.append(edge)
        if not edges:
            fail(f"{self.stage.name}: no capacitor plate beyond {start:.2f}")
        return min(edges, key=lambda e: abs(e - start))

    def bar_y(self, bar, metal):
        """Lower edge, centre and upper edge of a bar's metal1 over its span."""
        inside = metal["metal1"] & box(metal["x0"], bar["y0"], metal["x1"], bar["y1"])
        b = inside.bbox()
        return b.bottom / 1000, (b.bottom + b.top) / 2000, b.top / 1000


def strap_feed(gate, side, cuts):
    """Each bar's strap runs on past the fingers to a via stack of its own
    and a metal4 tab onto the plate (stage 1's G1)."""
    rows = []
    for index, bar in enumerate(gate.bars):
        if not bar["ends"]:
            continue
        metal = gate.bar_metal(bar)
        strap = "metal2" if "metal2" in metal["widths"] else "metal3"
        end = metal["x0"] if side < 0 else metal["x1"]
        reach = (end - 4.0, end) if side < 0 else (end, end + 4.0)
        x0, _, x1, _ = gate.cut_span(cuts[0], reach[0], bar["y0"], reach[1], bar["y1"])
        via = (x0 + x1) / 2
        counts = [(layer, gate.cut_count(layer, reach[0], bar["y0"], reach[1], bar["y1"])) for layer in cuts]
        plate = gate.plate_edge("x", via, side)
        leads = [gate.run(strap, "x", end, via, bar["y0"], bar["y1"]),
                 gate.run("metal4", "x", via, plate, bar["y0"], bar["y1"])]
        rows.append((index, metal, leads, counts))
    return rows, [], []


def stack_feed(gate, side):
    """The bars' metal1 meets one via stack beside the fingers, and metal4
    goes on to the plate (stage 2's G3 and G4)."""
    edges = [y for row in gate.rows for y in row]
    y0, y1 = edges[0] - 3.0, edges[-1] + 3.0
    rows = []
    for index, bar in enumerate(gate.bars):
        if not bar["ends"]:
            continue
        metal = gate.bar_metal(bar)
        end = metal["x0"] if side < 0 else metal["x1"]
        reach = (end - 3.0, end) if side < 0 else (end, end + 3.0)
        sx0, sy0, sx1, sy1 = gate.cut_span("via1", reach[0], y0, reach[1], y1)
        stack = (sx0 + sx1) / 2
        rows.append((index, metal, [gate.run("metal1", "x", end, stack, bar["y0"], bar["y1"])], []))
    counts = [(layer, gate.cut_count(layer, sx0 - 0.2, sy0 - 0.2, sx1 + 0.2, sy1 + 0.2))
              for layer in ("via1", "via2", "via3m")]
    outer = sx0 if side < 0 else sx1
    plate = gate.plate_edge("x", outer, side)
    common = [gate.run("metal4", "x", outer, plate, sy0 - 1.0, sy1 + 1.0)]
    return rows, common, counts


def hop_feed(gate, side, stack_side):
    """Each bar hops on metal2 to a metal1 trunk beside the fingers, which
    runs to a via stack above or below the device (the buffer's gates)."""
    rows = []
    trunk_x = None
    for index, bar in enumerate(gate.bars):
        if not bar["ends"]:
            continue
        metal = gate.bar_metal(bar)
        end = metal["x0"] if side < 0 else metal["x1"]
        reach = (end - 6.0, end + 1.0) if side < 0 else (end - 1.0, end + 6.0)
        low, y, high = gate.bar_y(bar, metal)
        vias = gate.stage.cuts(gate.net, "via1", box(reach[0], low, reach[1], high))
        xs = sorted({round(centre(v)[0], 2) for v in vias.each()}, key=lambda x: abs(x - end))
        if len(xs) != 2:
            fail(f"{gate.stage.name}: a gate hop has via1 at {xs}, expected two columns")
        near, far = xs
        trunk_x = far
        leads = [gate.run("metal1", "x", end, near, bar["y0"], bar["y1"]),
                 gate.run("metal2", "x", near, far, bar["y0"], bar["y1"])]
        counts = [("via1", sum(1 for v in vias.each() if abs(centre(v)[0] - x) < 0.05)) for x in (near, far)]
        rows.append((index, metal, leads, counts, y))
    edges = [y for row in gate.rows for y in row]
    window = (edges[-1], edges[-1] + 6.0) if stack_side > 0 else (edges[0] - 20.0, edges[0])
    sx0, sy0, sx1, sy1 = gate.cut_span("via3m", trunk_x - 1.5, window[0], trunk_x + 1.5, window[1])
    stack_y = sy0 if stack_side > 0 else sy1
    result = []
    for index, metal, leads, counts, y in rows:
        leads.append(gate.run("metal1", "y", y, stack_y, trunk_x - 1.0, trunk_x + 1.0))
        result.append((index, metal, leads, counts))
    counts = [(layer, gate.cut_count(layer, sx0 - 0.3, sy0 - 0.3, sx1 + 0.3, sy1 + 0.3))
              for layer in ("via1", "via2", "via3m")]
    if side < 0:
        plate = gate.plate_edge("x", sx0, -1)
        common = [gate.run("metal4", "x", sx0, plate, sy0 - 1.0, sy1 + 1.0)]
    else:
        plate = gate.plate_edge("y", sy0, -1)
        common = [gate.run("metal4", "y", sy0, plate, sx0 - 1.0, sx1 + 1.0)]
    return result, common, counts


def riser_feed(gate, side):
    """The bars' metal3 strap runs on to a metal3 riser, whose via3 row
    lands on a metal4 join to the plate's stub (stage 1's VBC)."""
    rows = []
    for index, bar in enumerate(gate.bars):
        if not bar["ends"]:
            continue
        metal = gate.bar_metal(bar)
        end = metal["x0"] if side < 0 else metal["x1"]
        reach = (end - 40.0, end) if side < 0 else (end, end + 40.0)
        edges = [y for row in gate.rows for y in row]
        vx0, vy0, vx1, vy1 = gate.cut_span("via3m", reach[0], edges[0] - 6.0, reach[1], edges[-1] + 6.0)
        riser, row = (vx0 + vx1) / 2, (vy0 + vy1) / 2
        y = gate.bar_y(bar, metal)[1]
        leads = [gate.run("metal3", "x", end, riser, bar["y0"], bar["y1"]),
                 gate.run("metal3", "y", y, row, riser - 1.0, riser + 1.0)]
        rows.append((index, metal, leads, []))
    counts = [("via3m", gate.cut_count("via3m", vx0 - 0.3, vy0 - 0.3, vx1 + 0.3, vy1 + 0.3))]
    plate_x = gate.plate_edge("x", vx1, side)
    plate_y = gate.plate_edge("y", row, -1)
    common = [gate.run("metal4", "x", riser, plate_x, vy0 - 0.4, vy1 + 0.4),
              gate.run("metal4", "y", row, plate_y, plate_x, plate_x + 1.5)]
    return rows, common, counts


# ----------------------------------------------------------------------------
# Gate table
# ----------------------------------------------------------------------------
GATES = [
    ("emmlna_stage1", "G1", "nfet_01v8", 112, 2.5, lambda g: strap_feed(g, -1, ("via2", "via3m"))),
    ("emmlna_stage1", "VBC", "nfet_01v8", 80, 2.5, lambda g: riser_feed(g, 1)),
    ("emmlna_stage2", "G3", "pfet_01v8", 56, 2.5, lambda g: stack_feed(g, -1)),
    ("emmlna_stage2", "G4", "nfet_01v8_lvt", 18, 2.5, lambda g: stack_feed(g, -1)),
    ("emmlna_buffer", "G5", "nfet_01v8_lvt", 80, 2.5, lambda g: hop_feed(g, -1, 1)),
    ("emmlna_buffer", "VBNC", "nfet_01v8", 40, 5.0, lambda g: hop_feed(g, 1, -1)),
]


def group_of(gate, end):
    if len(gate.rows) > 1:
        return "outer" if end["band"] in (0, len(gate.bands) - 1) else "inner"
    if all(not e["strip"] for bar in gate.bars for e in bar["ends"]):
        return "top" if end["side"] > 0 else "bottom"
    return "bar" if end["strip"] else "contacted"


def mean(values):
    values = list(values)
    if max(values) - min(values) > 0.006:
        fail(f"finger ends differ by {max(values) - min(values):.3f} um within one group")
    return sum(values) / len(values)


def end_rows(gate):
    """Per group of finger ends: neck, bar poly, licons, li and mcons."""
    groups = {}
    for bar in gate.bars:
        ends = bar["ends"]
        if not ends:
            continue
        under = bar["licons"].interacting(bar["mcons"])
        through = bar["licons"].not_interacting(bar["mcons"])
        mcon_rows = sorted({round(centre(m)[1], 3) for m in bar["mcons"].each()})
        squares = [min(abs(centre(l)[1] - y) for y in mcon_rows) / gate.pitch for l in through.each()]
        for end in ends:
            group = groups.setdefault(group_of(gate, end), {"ends": [], "under": 0.0, "through": 0.0,
                                                            "squares": [], "mcons": 0.0})
            group["ends"].append(end)
            group["under"] += under.count() / len(ends)
            group["through"] += through.count() / len(ends)
            group["squares"] += squares
            group["mcons"] += bar["mcons"].count() / len(ends)
    fingers = len(gate.channels)
    rows = []
    for name, group in groups.items():
        if len(group["ends"]) != fingers or len({round(e["x"], 3) for e in group["ends"]}) * len(gate.rows) < fingers:
            fail(f"{gate.stage.name}: group {name} holds {len(group['ends'])} finger ends, expected {fingers}")
        ends = group["ends"]
        squares = group["squares"]
        rows.append([name, mean(e["neck"] for e in ends), gate.length, mean(e["bar"] for e in ends),
                     mean(e["bar_width"] for e in ends), group["under"], group["through"],
                     sum(squares) / len(squares) if squares else 0.0, group["mcons"]])
    return rows


def cut_name(layer):
    return "via3" if layer == "via3m" else layer


def bar_rows(gate, feed):
    """Bars of one gate: the ends each feeds, span, widths along it, the
    cuts joining those layers, leads and feed cuts."""
    rows, common, counts = feed(gate)
    result = []
    for index, metal, leads, cuts in rows:
        groups = {group_of(gate, end) for end in gate.bars[index]["ends"]}
        label = groups.pop() if len(groups) == 1 else "shared"
        joins = sorted(metal["cuts"].items()) if len(metal["widths"]) > 1 else []
        result.append([label, metal["span"], metal["widths"], joins, leads, list(cuts)])
    if common or counts:
        result.append(["feed", 0.0, {}, [], common, list(counts)])
    return result


def tcl_list(items):
    return "{" + " ".join(items) + "}"


def gates(directory):
    """Prints the rows of the barred, ends and bars tables."""
    stages = {}
    table = []
    for cell, net, kind, fingers, width, feed in GATES:
        stage = stages.setdefault(cell, Stage(os.path.join(directory, cell + ".gds")))
        gate = Gate(stage, kind, fingers, width)
        table.append((cell, net, gate, end_rows(gate), bar_rows(gate, feed)))
    print("barred")
    for cell, net, gate, ends, bars in table:
        print(f"    {cell:<14} {net:<5} {len(gate.channels):4d}  {gate.width:4.2f}  {gate.length:4.2f}")
    print("ends")
    for cell, net, gate, ends, bars in table:
        for name, neck, neck_w, bar, bar_w, under, through, squares, mcons in ends:
            print(f"    {cell:<14} {net:<5} {name:<10} {neck:5.3f} {neck_w:5.3f}  {bar:5.3f} {bar_w:5.3f}"
                  f"  {under:5.1f}  {through:5.1f}  {squares:5.3f}  {mcons:5.1f}")
    print("bars")
    for cell, net, gate, ends, bars in table:
        for label, span, widths, joins, leads, cuts in bars:
            metal = tcl_list(f"{layer} {w:.3f}" for layer, w in widths.items())
            join = tcl_list(f"{cut_name(layer)} {count}" for layer, count in joins)
            lead = tcl_list(f"{layer} {length:.2f} {w:.3f}" for layer, length, w in leads)
            cut = tcl_list(f"{cut_name(layer)} {count}" for layer, count in cuts)
            print(f"    {cell:<14} {net:<5} {label:<10} {span:5.2f}  {metal}  {join}")
            print(f"        {lead}  {cut}")


# ----------------------------------------------------------------------------
# Current paths
# ----------------------------------------------------------------------------
# average current ratings at Tj 90 C from the kit's technology LEF: mA per um
# of width and mA per cut; li has none
RATING = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8, "metal4": 6.8,
          "mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3m": 0.48}

# Straps drawn on two layers joined along their length share a current by
# conductance (sheet ohms from the kit's Magic technology file).
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}


def intervals(region, axis, at, lo, hi):
    """Pieces of region on a line across it: a horizontal line at y = at
    (axis "x") or a vertical one at x = at (axis "y"), from lo to hi."""
    if axis == "x":
        line = box(lo, at - STEP / 2, hi, at + STEP / 2)
    else:
        line = box(at - STEP / 2, lo, at + STEP / 2, hi)
    result = []
    for piece in (region & line).merged().each():
        b = piece.bbox()
        result.append((b.left / 1000, b.right / 1000) if axis == "x" else (b.bottom / 1000, b.top / 1000))
    return sorted(result)


def samples(a, b, step=0.1):
    count = max(2, int(abs(b - a) / step))
    return [a + (b - a) * (k + 0.5) / count for k in range(count)]


def narrowest(region, axis, along, lo, hi):
    """Narrowest extent of region across a run: along x (axis "x") the
    vertical extent between lo and hi at each x in along, or the reverse."""
    widths = []
    for at in along:
        if axis == "x":
            widths.append(extent(region, at - STEP / 2, lo, at + STEP / 2, hi, "y"))
        else:
            widths.append(extent(region, lo, at - STEP / 2, hi, at + STEP / 2, "x"))
    if min(widths) <= 0:
        at = along[widths.index(min(widths))]
        fail(f"a current path breaks at {at:.3f}, looking across from {lo:.3f} to {hi:.3f}")
    return round(min(widths), 3)


def catchments(centres, x0, x1):
    """Share of a uniform band between x0 and x1 that each tap collects."""
    centres = sorted(centres)
    bounds = [x0] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [x1]
    return [(b - a) / (x1 - x0) for a, b in zip(bounds, bounds[1:])], bounds


def along(sources, sinks, x0, x1):
    """Largest current along a strap, as a share of the total, with point
    sources and sinks {x: share}."""
    worst = 0.0
    for x in samples(x0, x1, 0.05):
        flow = sum(v for p, v in sources.items() if p < x) - sum(v for p, v in sinks.items() if p < x)
        worst = max(worst, abs(flow))
    return worst


def band_along(taps, x0, x1):
    """Largest current along a band that gathers a uniform current between
    x0 and x1 into taps [(a, b)], and the largest tap's share, both as
    shares of the band's current."""
    centres = [(a + b) / 2 for a, b in taps]
    shares, bounds = catchments(centres, x0, x1)
    worst = 0.0
    for (a, b), left, right in zip(sorted(taps), bounds, bounds[1:]):
        worst = max(worst, max(0.0, a - left), max(0.0, right - b))
    return worst / (x1 - x0), max(shares)


class Paths:
    """Rows of the current-path table: path, share of its stage's current,
    narrowest metal {layer: width}, cuts {layer: count} and a note."""

    def __init__(self):
        self.rows = []

    def add(self, stage, path, share, metal=None, cuts=None, note=""):
        self.rows.append((stage, path, share, metal or {}, cuts or {}, note))


def stripes(stage, gate, nets):
    """Source and drain stripes of a MOS: for each named net, the stripes'
    count, and per interior stripe the fewest licons, mcons and via1 and
    the narrowest metal1."""
    x0 = min(c[0] for c in gate.channels) - 1.0
    x1 = max(c[2] for c in gate.channels) + 1.0
    result = {}
    for row in gate.rows:
        area = box(x0, row[0], x1, row[1])
        pieces = sorted(((stage.flat["diff"] - stage.flat["poly"]) & area).merged().each(),
                        key=lambda p: p.bbox().left)
        for index, piece in enumerate(pieces):
            b = piece.bbox()
            sx0, sx1 = b.left / 1000, b.right / 1000
            cx = (sx0 + sx1) / 2
            region = db.Region(piece)
            name = next((label for label, other in nets.items()
                         if not stage.shapes(other, "sd").interacting(region).is_empty()), None)
            if name is None:
                continue
            net = nets[name]
            licons = stage.cuts(net, "licon") & region
            li = stage.shapes(net, "li").interacting(licons)
            window = box(sx0 - 0.2, row[0] - 1.5, sx1 + 0.2, row[1] + 1.5)
            mcons = stage.cuts(net, "mcon").interacting(li) & window
            metal1 = stage.shapes(net, "metal1").interacting(mcons) & window
            vias = stage.cuts(net, "via1").interacting(metal1) & window
            widths = [b - a for y in samples(row[0], row[1], 0.05)
                      for a, b in intervals(metal1, "x", y, sx0 - 0.2, sx1 + 0.2) if a <= cx <= b]
            entry = result.setdefault(name, {"count": 0, "licon": [], "mcon": [], "via1": [], "metal1": []})
            entry["count"] += 1
            if 0 < index < len(pieces) - 1:
                entry["licon"].append(licons.count())
                entry["mcon"].append(mcons.count())
                entry["via1"].append(vias.count())
                entry["metal1"].append(min(widths) if widths else 0.0)
    for name, entry in result.items():
        for key in ("licon", "mcon", "via1", "metal1"):
            entry[key] = min(entry[key]) if entry[key] else 0
    return result


def stripe_rows(paths, stage_name, device, gate, nets, share_per_finger):
    """Per stripe: metal1, mcon and via1, and the li between licons and
    mcons. An inner stripe serves two fingers."""
    for name, entry in stripes(gate.stage, gate, nets).items():
        paths.add(stage_name, f"{device} {name} stripes", 2 * share_per_finger,
                  {"metal1": round(entry["metal1"], 3)} if entry["metal1"] else {},
                  {"mcon": entry["mcon"], "via1": entry["via1"]},
                  f"li {entry['licon']} licons a stripe, {entry['count']} stripes")


def instance_box(stage, prefix):
    boxes = [i.dbbox() for i in stage.top.each_inst() if i.cell.name.startswith(prefix)]
    if len(boxes) != 1:
        fail(f"{stage.name}: {len(boxes)} instances of {prefix}, expected one")
    b = boxes[0]
    return b.left, b.bottom, b.right, b.top


def head_box(stage, net, res):
    """The metal1 of a resistor head on net, inside the resistor's cell."""
    pieces = [p.bbox() for p in (stage.shapes(net, "metal1") & box(*res)).merged().each()]
    pieces = [b for b in pieces if b.width() > 2000]
    if len(pieces) != 1:
        fail(f"{stage.name}: {len(pieces)} resistor heads found, expected one")
    b = pieces[0]
    return b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000


def head_row(stage, net, head):
    hx0, hy0, hx1, hy1 = head
    cuts = {}
    for layer in ("licon", "mcon", "via1", "via2"):
        margin = 0.3 if layer in ("licon", "mcon") else 0.0
        cuts[layer] = stage.cuts(net, layer, box(hx0 - 0.1, hy0 - margin, hx1 + 0.1, hy1 + margin)).count()
    return {"metal1": round(hx1 - hx0, 3)}, cuts


def span_of(gate):
    return min(c[0] for c in gate.channels), max(c[2] for c in gate.channels)


def stage1_paths(stage, paths):
    m1 = Gate(stage, "nfet_01v8", 112, 2.5)
    m1c = Gate(stage, "nfet_01v8", 80, 2.5)
    out1 = stage.net_at("metal3", 76.99, 57.772)
    lp1 = stage.net_at("metal3", 76.99, 76.3)
    vss = stage.net_at("metal3", 71.23, 31.9)
    d1 = stage.net_at("sd", m1.channels[0][2] + 0.05, (m1.channels[0][1] + m1.channels[0][3]) / 2)
    rl1 = instance_box(stage, "sky130_fd_pr__res_high_po_5p73")
    rf = instance_box(stage, "sky130_fd_pr__res_high_po_2p85")
    top_head = head_box(stage, lp1, rl1)
    bottom_head = head_box(stage, out1, rl1)
    rf_head = head_box(stage, out1, rf)

    # LP1 riser from RL1's top head to the pin
    riser = stage.shapes(lp1, "metal3")
    top = riser.bbox().top / 1000
    width = narrowest(riser, "y", samples(top_head[3] + 0.2, top - 0.1), top_head[0] - 5, top_head[2] + 5)
    paths.add("stage 1", "LP1 pin and riser", 1.0, {"metal3": width})

    # RL1's heads
    for name, net, head in (("top", lp1, top_head), ("bottom", out1, bottom_head)):
        metal, cuts = head_row(stage, net, head)
        licons = cuts.pop("licon")
        paths.add("stage 1", f"RL1 {name} head", 1.0, metal, cuts, f"li {licons} licon slots")

    # OUT1 strap between M1c and the heads, fed by RL1's head in its middle
    strap = stage.shapes(out1, "metal3").interacting(box(76.9, 57.7, 77.1, 57.8))
    sb = strap.bbox()
    sx0, sy0, sx1, sy1 = sb.left / 1000, sb.bottom / 1000, sb.right / 1000, sb.top / 1000
    xs = [x for x in samples(sx0 + 0.1, sx1 - 0.1) if not (bottom_head[0] - 0.3 < x < bottom_head[2] + 0.3)
          and not (rf_head[0] - 0.3 < x < rf_head[2] + 0.3)]
    metal = {layer: narrowest(stage.shapes(out1, layer), "x", xs, sy0, sy1) for layer in ("metal2", "metal3")}
    vias = stage.cuts(out1, "via2", box(sx0, sy0, sx1, min(bottom_head[1], rf_head[1])))
    row_bottom, row_top = m1c.rows[0]
    span = span_of(m1c)
    out_columns = intervals(stage.shapes(out1, "metal2"), "x", (row_top + 1.0 + sy0) / 2, sx0 - 2, sx1 + 2)
    shares, _ = catchments([(a + b) / 2 for a, b in out_columns], *span)
    sinks = {(a + b) / 2: share for (a, b), share in zip(out_columns, shares)}
    head_xs = samples(bottom_head[0], bottom_head[2], 0.05)
    sources = {x: 1.0 / len(head_xs) for x in head_xs}
    paths.add("stage 1", "OUT1 strap", along(sources, sinks, sx0, sx1), metal, {"via2": vias.count()})

    # M1c's columns and bands to OUT1 and to D1
    d1_metal3 = stage.shapes(d1, "metal3")
    ys = [y for y in samples(row_bottom - 3.0, row_bottom - 1.0, 0.05)
          if extent(d1_metal3, span[0], y - STEP / 2, span[1], y + STEP / 2, "x") < 0.9 * (span[1] - span[0])]
    d1_columns = intervals(stage.shapes(d1, "metal2"), "x", ys[-1], sx0 - 2, sx1 + 2)
    mid = (row_bottom + row_top) / 2
    for name, net, columns, y0, y1, band_y in (
            ("OUT1", out1, out_columns, row_top + 1.0, sy0, (mid, row_top)),
            ("D1", d1, d1_columns, ys[0], row_bottom - 1.0, (row_bottom, mid))):
        width = min(min(b - a for a, b in intervals(stage.shapes(net, "metal2"), "x", y, sx0 - 2, sx1 + 2))
                    for y in samples(y0, y1, 0.1))
        shares, _ = catchments([(a + b) / 2 for a, b in columns], *span)
        paths.add("stage 1", f"M1c columns to {name}", max(shares), {"metal2": round(width, 3)},
                  note=f"{len(columns)} columns")
        reach = max(intervals(stage.shapes(net, "metal2"), "x", sum(band_y) / 2, sx0 - 2, sx1 + 2),
                    key=lambda piece: piece[1] - piece[0])
        band = narrowest(stage.shapes(net, "metal2"), "x",
                         [x for x in samples(*reach) if all(not (a - 0.3 < x < b + 0.3) for a, b in columns)], *band_y)
        share, _ = band_along(columns, *reach)
        paths.add("stage 1", f"M1c {name} band", share, {"metal2": band})

    # D1 strap between M1 and M1c, fed by M1c's columns, drained by M1's risers
    strap_ys = [y for y in samples(m1.rows[1][1], row_bottom, 0.02)
                if extent(d1_metal3, span[0], y - STEP / 2, span[1], y + STEP / 2, "x") > 0.9 * (span[1] - span[0])]
    dy0, dy1 = min(strap_ys), max(strap_ys)
    dx = intervals(d1_metal3, "x", (dy0 + dy1) / 2, sx0 - 5, sx1 + 5)[0]
    strap_xs = samples(dx[0] + 0.2, dx[1] - 0.2)
    metal = {layer: narrowest(stage.shapes(d1, layer), "x", strap_xs, dy0 - 0.1, dy1 + 0.1)
             for layer in ("metal2", "metal3")}
    vias = stage.cuts(d1, "via2", box(dx[0], dy0 - 0.1, dx[1], dy1 + 0.1))
    risers = intervals(d1_metal3, "x", dy0 - 0.5, sx0 - 5, sx1 + 5)
    column_shares = catchments([(a + b) / 2 for a, b in d1_columns], *span)[0]
    m1_span = span_of(m1)
    riser_shares = catchments([(a + b) / 2 for a, b in risers], *m1_span)[0]
    sources = {(a + b) / 2: share for (a, b), share in zip(d1_columns, column_shares)}
    sinks = {(a + b) / 2: share for (a, b), share in zip(risers, riser_shares)}
    paths.add("stage 1", "D1 strap", along(sources, sinks, dx[0], dx[1]), metal, {"via2": vias.count()})

    # M1's bands, landings and risers, each row carrying half
    vss_metal3 = stage.shapes(vss, "metal3")
    for name, net, metal3 in (("D1", d1, d1_metal3), ("VSS", vss, vss_metal3)):
        bands = [p.bbox() for p in stage.shapes(net, "metal2").each()
                 if p.bbox().width() > 20000 and p.bbox().height() < 1000]
        if len(bands) != 2:
            fail(f"{stage.name}: M1 has {len(bands)} {name} bands, expected two")
        for band, place in zip(sorted(bands, key=lambda b: b.bottom), ("lower", "upper")):
            by0, by1 = band.bottom / 1000, band.top / 1000
            bx0, bx1 = band.left / 1000, band.right / 1000
            taps = intervals(metal3, "x", (by0 + by1) / 2, bx0 - 1, bx1 + 1)
            band_share, tap_share = band_along(taps, bx0, bx1)
            width = narrowest(stage.shapes(net, "metal2"), "x", samples(bx0, bx1), by0 - 0.05, by1 + 0.05)
            landing = min(stage.cuts(net, "via2", box(a, by0, b, by1)).count() for a, b in taps)
            paths.add("stage 1", f"M1 {name} band, {place} row", band_share / 2, {"metal2": width})
            paths.add("stage 1", f"M1 {name} landings, {place} row", tap_share / 2, cuts={"via2": landing})
        gap = (m1.rows[0][1] + m1.rows[1][0]) / 2
        columns = intervals(metal3, "x", gap, m1_span[0] - 1, m1_span[1] + 1)
        width = min(b - a for a, b in columns)
        paths.add("stage 1", f"M1 {name} risers", tap_share, {"metal3": round(width, 3)},
                  note=f"{len(columns)} risers")
    stripe_rows(paths, "stage 1", "M1", m1, {"drain": d1, "source": vss}, 1.0 / 112)
    stripe_rows(paths, "stage 1", "M1c", m1c, {"drain": out1, "source": d1}, 1.0 / 80)

    # VSS strap on the VB1 bank's edge, the stage's pin
    middle = (m1_span[0] + m1_span[1]) / 2
    bank_top = max(i.dbbox().top for i in stage.top.each_inst()
                   if i.cell.name.startswith("sky130_fd_pr__cap_mim")
                   and i.dbbox().left < middle < i.dbbox().right and i.dbbox().top < m1.rows[0][0])
    strap_top = m1.rows[0][0] - 1.2
    xs = [x for x in samples(*m1_span) if all(not (a - 0.3 < x < b + 0.3) for a, b in columns)]
    metal = {layer: narrowest(stage.shapes(vss, layer), "x", xs, bank_top, strap_top)
             for layer in ("metal2", "metal3")}
    vias = stage.cuts(vss, "via2", box(m1_span[0] - 1, bank_top, m1_span[1] + 1, strap_top))
    paths.add("stage 1", "VSS strap and pin", 1.0, metal, {"via2": vias.count()})


def stage2_paths(stage, paths):
    m3 = Gate(stage, "pfet_01v8", 56, 2.5)
    m4 = Gate(stage, "nfet_01v8_lvt", 18, 2.5)
    vdd = stage.net_at("metal2", 43.26, 8.325)
    vss = stage.net_at("metal2", 43.92, -7.375)
    out2 = stage.net_at("metal4", 87.6, 6.0)
    (m3_y0, m3_y1), = m3.rows
    (m4_y0, m4_y1), = m4.rows

    # OUT2 strap between the drain plates
    strap = intervals(stage.shapes(out2, "metal2"), "x", (m4_y1 + m3_y0) / 2, *span_of(m3))
    if len(strap) != 1:
        fail(f"{stage.name}: OUT2 has {len(strap)} straps between M3 and M4, expected one")
    width = narrowest(stage.shapes(out2, "metal2"), "y", samples(m4_y1 + 0.1, m3_y0 - 0.1), *span_of(m3))
    paths.add("stage 2", "OUT2 strap", 1.0, {"metal2": width})

    # supply straps over the sources, drain plates to the OUT2 strap
    for device, gate, supply, side in (("M3", m3, vdd, 1), ("M4", m4, vss, -1)):
        x0, x1 = span_of(gate)
        row = gate.rows[0]
        mid = (row[0] + row[1]) / 2
        outer = (mid, row[1] + 4.0) if side > 0 else (row[0] - 4.0, mid)
        inner = (row[0] - 0.5, mid) if side > 0 else (mid, row[1] + 0.5)
        name = "VDD strap over M3's sources" if device == "M3" else "VSS strap over M4's sources"
        on_row = box(x0 - 0.5, row[0], x1 + 0.5, row[1])
        width = narrowest(stage.shapes(supply, "metal2"), "x", samples(x0, x1), *outer)
        vias = stage.cuts(supply, "via1", box(x0 - 0.5, outer[0], x1 + 0.5, outer[1]) & on_row)
        paths.add("stage 2", name, 1.0, {"metal2": width}, {"via1": vias.count()})
        xs = [x for x in samples(x0, x1) if not (strap[0][0] - 0.3 < x < strap[0][1] + 0.3)]
        width = narrowest(stage.shapes(out2, "metal2"), "x", xs, *inner)
        share, _ = band_along(strap, x0, x1)
        vias = stage.cuts(out2, "via1", box(x0 - 0.5, inner[0], x1 + 0.5, inner[1]) & on_row)
        paths.add("stage 2", f"{device} drain plate", share, {"metal2": width}, {"via1": vias.count()})
        stripe_rows(paths, "stage 2", device, gate, {"source": supply, "drain": out2}, 1.0 / len(gate.channels))


def buffer_paths(stage, paths):
    m5 = Gate(stage, "nfet_01v8_lvt", 80, 2.5)
    m6c = Gate(stage, "nfet_01v8", 40, 5.0)
    m6 = Gate(stage, "nfet_01v8", 40, 10.0)
    vdd = stage.net_at("metal3", 42.5, 90.7)
    vss = stage.net_at("metal3", 42.37, 26.7)

    # S5 is M5's other stripe net, D6 M6's
    def other(gate, known):
        c = gate.channels[0]
        for x in (c[0] - 0.05, c[2] + 0.05):
            net = stage.net_at("sd", x, (c[1] + c[3]) / 2)
            if net.expanded_name() != known.expanded_name():
                return net
        fail(f"{stage.name}: a device has one net on both sides of its first finger")
    s5 = other(m5, vdd)
    d6 = other(m6, vss)
    (row0, row1) = m5.rows
    gap = (row0[1] + row1[0]) / 2
    x0, x1 = span_of(m5)

    # Row 0's drains reach the VDD plate up a riser, and row 1's sources
    # reach the S5 plate down one. The other two bands lie under their plates.
    for name, net, row, half in (("VDD band and riser to M5's lower drains", vdd, row0, 1),
                                 ("S5 band and riser from M5's upper sources", s5, row1, -1)):
        metal3 = stage.shapes(net, "metal3")
        mid = (row[0] + row[1]) / 2
        band_y = (mid, row[1]) if half > 0 else (row[0], mid)
        risers = intervals(metal3, "x", gap, x0 - 3, x1 + 3)
        if len(risers) != 1:
            fail(f"{stage.name}: {len(risers)} risers between M5's rows on one net, expected one")
        riser = risers[0]
        xs = [x for x in samples(x0 + 0.5, x1 - 0.5) if not (riser[0] - 0.3 < x < riser[1] + 0.3)]
        width = narrowest(metal3, "x", xs, *band_y)
        share, _ = band_along([riser], x0, x1)
        vias = stage.cuts(net, "via2", box(x0 - 1, band_y[0], x1 + 1, band_y[1]))
        paths.add("buffer", name, share / 2, {"metal3": width}, {"via2": vias.count()})
        riser_width = narrowest(metal3, "y", samples(row0[1] + 0.1, row1[0] - 0.1), x0 - 3, x1 + 3)
        paths.add("buffer", name.replace("band and riser", "riser"), 0.5, {"metal3": riser_width})
    for name, net, row, half in (("VDD plate over M5's upper drains", vdd, row1, 1),
                                 ("S5 plate under M5's lower sources", s5, row0, -1)):
        mid = (row[0] + row[1]) / 2
        band_y = (mid, row[1]) if half > 0 else (row[0], mid)
        vias = stage.cuts(net, "via2", box(x0 - 1, band_y[0], x1 + 1, band_y[1]))
        paths.add("buffer", name, 0.5, cuts={"via2": vias.count()})

    # M6c and M6: metal2 bands with via2 onto S5, D6 and the VSS strap
    for device, gate, upper, lower in (("M6c", m6c, s5, d6), ("M6", m6, d6, vss)):
        (row,) = gate.rows
        mid = (row[0] + row[1]) / 2
        gx0, gx1 = span_of(gate)
        for net, band_y, side in ((upper, (mid, row[1]), "drain"), (lower, (row[0], mid), "source")):
            vias = stage.cuts(net, "via2", box(gx0 - 1, band_y[0], gx1 + 1, band_y[1]))
            paths.add("buffer", f"{device} {side} band", 1.0, cuts={"via2": vias.count()})
        stripe_rows(paths, "buffer", device, gate, {"drain": upper, "source": lower}, 1.0 / 40)
    stripe_rows(paths, "buffer", "M5", m5, {"drain": vdd, "source": s5}, 1.0 / 80)

    # D6 between the devices and M6's sources down to the VSS strap
    for name, net, y0, y1 in (("D6 plate", d6, m6.rows[0][1], m6c.rows[0][0]),
                              ("VSS under M6", vss, m6.rows[0][0] - 1.2, m6.rows[0][0] - 0.3)):
        width = narrowest(stage.shapes(net, "metal3"), "y", samples(y0 + 0.1, y1 - 0.1), *span_of(m6))
        paths.add("buffer", name, 1.0, {"metal3": width})


def paths(directory, currents):
    table = Paths()
    for cell, measure in (("emmlna_stage1", stage1_paths), ("emmlna_stage2", stage2_paths),
                          ("emmlna_buffer", buffer_paths)):
        measure(Stage(os.path.join(directory, cell + ".gds")), table)
    print(f"# {'stage':<8} {'path':<44} {'mA':>6}  {'metal (rating mA)':<30} {'cuts (rating mA)':<36} margin  li")
    for stage, path, share, metal, cuts, note in table.rows:
        current = share * currents[stage]
        conductance = sum(width / SHEET[layer] for layer, width in metal.items())
        margins = []
        metal_text = []
        for layer, width in metal.items():
            part = current * width / SHEET[layer] / conductance
            margins.append(RATING[layer] * width / part)
            metal_text.append(f"{layer} {width:.2f} um ({RATING[layer] * width:.2f}"
                              + (f", carries {part:.2f})" if len(metal) > 1 else ")"))
        cut_text = []
        for layer, count in cuts.items():
            margins.append(RATING[layer] * count / current)
            cut_text.append(f"{count} {cut_name(layer)} ({RATING[layer] * count:.2f})")
        metal_text, cut_text = ", ".join(metal_text), ", ".join(cut_text)
        margin = min(margins) if margins else float("inf")
        li = ""
        if note.startswith("li "):
            licons = int(note.split()[1])
            li = f"{note[3:]}, {current / licons:.3f} mA a licon"
        elif note:
            li = note
        print(f"{stage:<10} {path:<44} {current:6.3f}  {metal_text:<30} {cut_text:<36} {margin:5.2f}x  {li}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["gates"] and len(arguments) in (1, 2):
        gates(arguments[1] if len(arguments) == 2 else os.path.join("build", "layout"))
    elif arguments[:1] == ["paths"] and len(arguments) in (4, 5):
        try:
            values = [float(value) for value in arguments[1:4]]
        except ValueError:
            sys.exit(f"geometry.py: stage currents must be numbers in mA: {arguments[1:4]}")
        if min(values) <= 0:
            sys.exit("geometry.py: stage currents must be positive")
        paths(arguments[4] if len(arguments) == 5 else os.path.join("build", "layout"),
              dict(zip(("stage 1", "stage 2", "buffer"), values)))
    else:
        sys.exit("usage: geometry.py gates [GDS_DIR]\n"
                 "       geometry.py paths STAGE1_MA STAGE2_MA BUFFER_MA [GDS_DIR]")
