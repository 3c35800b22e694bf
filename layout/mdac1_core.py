# Stage-1 MDAC core layout

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "mdac1_core.gds")
PNG = os.environ.get("MDAC1_CORE_PNG", "")

PORTS = ("bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpd "
         "bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnd "
         "outp outn vcmi vcm phs phsb phse phseb pha phab ibias vdd vss").split()

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mdac1_core")
array = layout.create_cell("mdac1_core_caps")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "label3": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def grid(value):
    """Nearest point of the 5 nm drawing grid, in nm."""
    return 5 * int(round(value * 200))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(cell, name, x, y, size):
    half = nm(size / 2)
    cell.shapes(layer[name]).insert(pya.Box(grid(x) - half, grid(y) - half, grid(x) + half, grid(y) + half))


def pcell(name, **params):
    variant = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        sys.exit(f"no PCell {name}")
    return variant


def boxes(variant, name, trans):
    """Merged shapes of one layer of a placed PCell, in um."""
    region = pya.Region(variant.begin_shapes_rec(layer[name])).transformed(trans)
    return [shape.bbox().to_dtype(layout.dbu) for shape in region.each_merged()]


def place(cell, variant, x, y):
    trans = pya.Trans(nm(x), nm(y))
    cell.insert(pya.CellInstArray(variant.cell_index(), trans))
    return trans


# Pins: a net and a point each; row pins rise on Metal2, array pins fall on Metal4
lower_pins = []
upper_pins = []

# Lower row: MOS devices, resistors and taps with Activ tops at y = 0

def mos(kind, width, length, fingers, drain, gate, source, x):
    """Place one device with its left edge of Activ at x; return its Activ box."""
    variant = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    active = pya.Region(variant.begin_shapes_rec(layer["activ"])).bbox().to_dtype(layout.dbu)
    trans = place(top, variant, x - active.left, -active.top)
    active = boxes(variant, "activ", trans)[0]
    finger_width = active.height()

    # source and drain straps up to their pads
    strips = sorted((b for b in boxes(variant, "metal1", trans) if abs(b.height() - finger_width) < 1e-3),
                    key=lambda b: b.left)
    for index, strip in enumerate(strips):
        center = strip.center().x
        rect(top, "metal1", center - 0.08, 0, center + 0.08, 0.59)
        rect(top, "metal1", center - 0.145, 0.30, center + 0.145, 0.59)
        square(top, "via1", center, 0.445, 0.19)
        lower_pins.append((source if index % 2 == 0 else drain, center, 0.445))

    # gate strap and contact left of the device
    fingers_poly = boxes(variant, "poly", trans)
    bottom = active.bottom
    gate_x = active.left - 0.45
    gate_y = bottom - 0.335
    rect(top, "poly", active.left - 0.62, bottom - 0.52, max(b.right for b in fingers_poly), bottom - 0.15)
    square(top, "cont", gate_x, gate_y, 0.16)
    rect(top, "metal1", gate_x - 0.145, bottom - 0.53, gate_x + 0.145, bottom - 0.19)
    square(top, "via1", gate_x, gate_y, 0.19)
    lower_pins.append((gate, gate_x, gate_y))
    return active


def resistor(kind, width, length, first, second, x):
    """Place a straight resistor with its body's left edge at x and its upper contact near y = 0."""
    params = {"w": f"{width}u", "l": f"{length}u"}
    if kind == "rppd":
        params["b"] = 0
    variant = pcell(kind, **params)
    pads = sorted(boxes(variant, "metal1", pya.Trans()), key=lambda b: b.bottom)
    trans = place(top, variant, x, 0.445 - pads[-1].center().y)
    low, high = sorted(boxes(variant, "metal1", trans), key=lambda b: b.bottom)
    square(top, "via1", high.center().x, high.center().y, 0.19)
    lower_pins.append((first, high.center().x, high.center().y))

    # lower contact jogs right and rises beside the body
    side = x + width + 0.7
    square(top, "via1", low.center().x, low.center().y, 0.19)
    rect(top, "metal2", low.center().x - 0.15, low.center().y - 0.13, side + 0.13, low.center().y + 0.13)
    lower_pins.append((second, side, low.center().y))
    return x + width + 2.5


def row(kind, devices, x, well=None):
    """Place a group of devices of one tap net; return the x after it."""
    actives = []
    for device in devices:
        active = mos(kind, *device, x)
        actives.append(active)
        x = active.right + 1.4

    # tap strip under the group
    left = actives[0].left - 0.6
    right = actives[-1].right + 1.1
    tap_top = min(a.bottom for a in actives) - 0.52 - 0.5
    tie = well or "vss"
    variant = pcell("ntap1" if well else "ptap1", w=f"{right - left:.3f}u", l="1u")
    place(top, variant, left, tap_top - 1.0)
    tie_x = actives[-1].right + 0.7
    square(top, "via1", tie_x, tap_top - 0.5, 0.19)
    lower_pins.append((tie, tie_x, tap_top - 0.5))
    if well:
        rect(top, "nwell", left - 0.5, tap_top - 1.5, right + 0.5, 0.31)
    return right + 3.5


def interdigitated(pattern, pair, x, well):
    """Single fingers in the order of pattern, a letter each, sharing one well."""
    for letter in "AB":
        places = [index for index, mark in enumerate(pattern) if mark == letter]
        print(f"input pair finger {letter}: centroid at finger {sum(places) / len(places):g}")
    devices = [pair[letter] for letter in pattern]
    return row("pmos", devices, x, well)


# Upper block: capacitor array, top-plate buses and the OTA's capacitors

# The schematic's 8.944 um is off the 5 nm grid (MIM offgrid rule), so every base cell is drawn
# 8.945 um, within the 1% that LVS allows and equal for all 74 cells.
CELL = 8.945
PITCH_X = 12.5
EDGE = 3.0
PITCH_Y = 13.0
COLUMNS = 13
ROWS = 6


def cap(cell, size, x, y):
    place(cell, pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)


def dummy(x, y, tie):
    """A base cell with its plates shorted, which LVS drops, tied to vss through a Metal4 pin."""
    cap(array, CELL, x, y)
    middle = x + CELL / 2
    rect(array, "metal5", middle - 1.4, y - 1.8, middle + 1.4, y - 0.5)
    square(array, "topvia1", middle, y - 1.29, 0.42)
    rect(array, "topmetal1", middle - 0.85, y - 1.92, middle + 0.85, y + 0.5)

    # tie off the plates, clear of the topp and topn drops in the ring columns
    if tie:
        ring = x < column_x(0) or x > column_x(COLUMNS - 1)
        bottom_tap(array, middle - 1.0 if ring else middle, y - 1.29, "vss", upper_pins)


def plate_tap(cell, size, x, y, net, pins):
    """Bring a capacitor's top plate through a Metal5 island below it to a Metal4 pin."""
    middle = x + size / 2
    rect(cell, "topmetal1", middle - 0.85, y - 2.35, middle + 0.85, y + 0.5)
    rect(cell, "metal5", middle - 0.45, y - 2.25, middle + 0.45, y - 0.85)
    square(cell, "topvia1", middle, y - 1.55, 0.42)
    square(cell, "via4", middle, y - 1.55, 0.19)
    pins.append((net, middle, y - 1.55))


def bottom_tap(cell, x, y, net, pins):
    """A Via4 in the bottom plate's margin, the start of a Metal4 pin."""
    square(cell, "via4", x, y, 0.19)
    pins.append((net, x, y))


def assignment():
    """Common-centroid map {(column, row): (top net, bottom net)} of both arrays."""
    cells = {}
    for flip, top_net, letter, feedback in ((False, "topp", "bp", "outp"), (True, "topn", "bn", "outn")):
        def at(column, row_index):
            return (column, ROWS - 1 - row_index if flip else row_index)

        # pairs mirror through the dither cell at column 6, row 3 (P) or 2 (N)
        pairs = [(at(c, 5), at(12 - c, 1)) for c in range(13)] + [(at(c, 3), at(12 - c, 3)) for c in range(1, 6)]
        feedback_pairs = [(at(6, 5), at(6, 1)), (at(5, 3), at(7, 3))]
        units = [pair for pair in pairs if pair not in feedback_pairs]
        for index, pair in enumerate(units):
            for place_at in pair:
                cells[place_at] = (top_net, f"{letter}{index}")
        for pair in feedback_pairs:
            for place_at in pair:
                cells[place_at] = (top_net, feedback)
        cells[at(6, 3)] = (top_net, f"{letter}d")
    return cells


def column_x(column):
    """Left edge of a column's MIM; the ring columns sit further out to clear the edge tabs."""
    shift = -EDGE if column < 0 else EDGE if column >= COLUMNS else 0.0
    return column * PITCH_X + shift


def gap_x(gap):
    """Middle of the gap right of a column, where a top-plate line runs."""
    return gap * PITCH_X + (PITCH_X + CELL) / 2


def plate_gap(column, top_net):
    """The gap that carries a cell's top-plate line: P lines over odd gaps, N lines over even ones."""
    odd = 1 if top_net == "topp" else 0
    return column if column % 2 == odd else column - 1


def draw_array():
    cells = assignment()
    if len(cells) != 74:
        sys.exit(f"array holds {len(cells)} base cells, not 74")

    # check that every unit, dither cell and Cf sits on its side's centroid
    groups = {}
    for place_at, nets in cells.items():
        groups.setdefault(nets, []).append(place_at)
    for (top_net, bottom_net), places in groups.items():
        centroid = tuple(sum(place_at[axis] for place_at in places) / len(places) for axis in (0, 1))
        if centroid != ((6, 3) if top_net == "topp" else (6, 2)):
            sys.exit(f"{bottom_net} is centred at {centroid}")
    print(f"{len(groups)} capacitor groups share their side's centroid")

    # find spares under a bridge
    # A spare that a live cell's bridge reaches has its plates on that top net. Pulling the bridge
    # back to the gap would break TopMetal1 spacing, so such a spare stays on topp or topn.
    bridged = set()
    for (column, row_index), (top_net, _) in cells.items():
        across = column + 1 if plate_gap(column, top_net) == column else column - 1
        if 0 <= across < COLUMNS:
            bridged.add((across, row_index))

    # base cells and the dummy ring
    for column in range(-1, COLUMNS + 1):
        for row_index in range(-1, ROWS + 1):
            x, y = column_x(column), row_index * PITCH_Y
            if (column, row_index) not in cells:
                dummy(x, y, (column, row_index) not in bridged)
                continue
            top_net, bottom_net = cells[(column, row_index)]
            cap(array, CELL, x, y)
            bottom_tap(array, x + 0.9 + row_index * 1.4, y - 0.3, bottom_net, upper_pins)

            # bridge into the line's gap; a spare cell across it joins the same net and is dropped as shorted
            gap = plate_gap(column, top_net)
            middle = gap_x(gap)
            across = column + 1 if gap == column else column - 1
            if 0 <= across < COLUMNS:
                far = column_x(across) + (0.5 if across > column else CELL - 0.5)
            else:
                far = middle + (0.95 if across > column else -0.95)
            near = x + (CELL - 0.5 if across > column else 0.5)
            rect(array, "topmetal1", near, y + CELL / 2 - 1.1, far, y + CELL / 2 + 1.1)
            square(array, "topvia2", middle, y + CELL / 2, 0.9)

    # top-plate lines over the gaps, so that no line crosses the other side's plates
    n_bus = -14.92 - 1.7
    p_bus = n_bus - 4.0
    for gap in range(-1, COLUMNS):
        middle = gap_x(gap)
        if gap % 2:
            rect(array, "topmetal2", middle - 1.0, p_bus - 2.0, middle + 1.0, 5 * PITCH_Y + CELL / 2 + 1.1)
        else:
            rect(array, "topmetal2", middle - 1.0, n_bus - 2.0, middle + 1.0, 4 * PITCH_Y + CELL / 2 + 1.1)
            square(array, "topvia2", middle, n_bus - 1.0, 0.9)

    # topn bus on TopMetal1 and its drop at the right ring column
    topn_x = column_x(COLUMNS) + 4.5
    rect(array, "topmetal1", gap_x(0) - 1.0, n_bus - 2.0, topn_x + 1.0, n_bus)
    rect(array, "metal5", topn_x - 0.5, n_bus - 1.5, topn_x + 0.5, n_bus - 0.5)
    square(array, "topvia1", topn_x, n_bus - 1.0, 0.42)
    square(array, "via4", topn_x, n_bus - 1.0, 0.19)
    upper_pins.append(("topn", topn_x, n_bus - 1.0))

    # topp bus on TopMetal2 and its drop at the left ring column
    topp_x = column_x(-1) + 4.5
    rect(array, "topmetal2", topp_x - 1.0, p_bus - 2.0, gap_x(COLUMNS - 2) + 1.0, p_bus)
    square(array, "topvia2", topp_x, p_bus - 1.0, 0.9)
    rect(array, "topmetal1", topp_x - 1.0, p_bus - 2.0, topp_x + 1.0, p_bus)
    rect(array, "metal5", topp_x - 0.5, p_bus - 1.5, topp_x + 0.5, p_bus - 0.5)
    square(array, "topvia1", topp_x, p_bus - 1.0, 0.42)
    square(array, "via4", topp_x, p_bus - 1.0, 0.19)
    upper_pins.append(("topp", topp_x, p_bus - 1.0))

    # OTA capacitors right of the array, matched pairs side by side
    x = column_x(COLUMNS) + CELL + 4.0
    y = -PITCH_Y
    for size, top_net, bottom_net in ((16.3, "outp", "zp"), (11.55, "outp", "cmsense"), (8.16, "o1a", "cm1s"),
                                      (8.16, "o1b", "cm1s"), (11.55, "outn", "cmsense"), (16.3, "outn", "zn")):
        cap(array, size, x, y)
        bottom_tap(array, x - 0.3, y - 0.3, bottom_net, upper_pins)
        plate_tap(array, size, x, y, top_net, upper_pins)
        x += size + 3.0
    return p_bus - 2.0


def draw_row():
    x = 0.0

    # NMOS, mirrored about the first-stage loads
    nmos = [
        (2, 0.13, 1, "outp", "phs", "outn"),       # xsoen
        (4, 0.13, 1, "o1a", "phs", "o1b"),         # xsr1c
        (4, 0.13, 1, "outp", "phs", "vcm"),        # xsopn
        (15.82, 1, 7, "outp", "o1a", "vss"),       # xm5p
        (8, 0.5, 1, "o1a", "vcasc", "c1a"),        # xmca
        (0.5, 0.13, 1, "o1a", "phs", "cm1s"),      # xsr1a
        (10, 4, 1, "vss", "vss", "vss"),           # dummy
        (10, 4, 1, "c1a", "cm1", "vss"),           # xm3a
        (10, 4, 1, "c1b", "cm1", "vss"),           # xm3b
        (10, 4, 1, "vss", "vss", "vss"),           # dummy
        (0.5, 0.13, 1, "o1b", "phs", "cm1s"),      # xsr1b
        (8, 0.5, 1, "o1b", "vcasc", "c1b"),        # xmcb
        (15.82, 1, 7, "outn", "o1b", "vss"),       # xm5n
        (4, 0.13, 1, "outn", "phs", "vcm"),        # xsonn
        (0.5, 0.13, 1, "cmsense", "phs", "vb6"),   # xscn
        (0.5, 2, 1, "vcasc", "vcasc", "vss"),      # xmcn
        (2.26, 1, 1, "vb6", "cm1", "vss"),         # xm5r
        (8, 0.13, 2, "topp", "phse", "vcmi"),      # xsrp
        (8, 0.13, 2, "topn", "phse", "vcmi"),      # xsrn
    ]
    x = row("nmos", nmos, x)

    # summing-node links next to the input pair
    x = resistor("rsil", 1, 2, "topp", "sump", x)
    x = resistor("rsil", 1, 2, "topn", "sumn", x) + 1.0

    # input pair xm1 (A) and xm2 (B) on one centroid, single fingers with dummies (D) in the tail's well
    pair = {"A": (8, 1, 1, "o1a", "sumn", "tail"), "B": (8, 1, 1, "o1b", "sump", "tail"),
            "D": (8, 1, 1, "tail", "tail", "tail")}
    x = interdigitated("DABABBDABAABD", pair, x, "tail")

    # PMOS on vdd
    pmos = [
        (4, 0.13, 1, "outp", "phsb", "outn"),      # xsoep
        (8, 0.13, 1, "outp", "phsb", "vcm"),       # xsopp
        (56, 0.5, 7, "outp", "cmgate", "vdd"),     # xm6p
        (8, 0.5, 1, "ibias", "ibias", "vdd"),      # xmb
        (32, 0.5, 4, "tail", "ibias", "vdd"),      # xmt
        (4, 0.5, 1, "vcasc", "ibias", "vdd"),      # xmcp
        (8, 0.5, 1, "vb6", "vb6", "vdd"),          # xm6r
        (56, 0.5, 7, "outn", "cmgate", "vdd"),     # xm6n
        (8, 0.13, 1, "outn", "phsb", "vcm"),       # xsonp
        (1, 0.13, 1, "cmsense", "phsb", "vb6"),    # xscp
    ]
    x = row("pmos", pmos, x, "vdd")

    # CMFB links and nulling resistors
    for kind, width, length, first, second in (("rppd", 0.5, 35, "o1a", "zp"), ("rsil", 1, 2, "cm1s", "cm1"),
                                               ("rsil", 1, 2, "cmsense", "cmgate"), ("rppd", 0.5, 35, "o1b", "zn")):
        x = resistor(kind, width, length, first, second, x)
    return x


# Channel: Metal3 tracks in bands, packed by left edge
# Grounded tracks part the bands. The clocks must stay off the CMFB nodes, which hold their charge
# through the hold phase, and the bottom plates and outputs off the summing nodes and top plates.
# The two CMFB loops sit on either side of the bias band, because the output sense node beside the
# first-stage CMFB node inverts the first-stage common-mode loop. The replica output (vb6), which
# cm1 drives, has a track of its own between them.
BANDS = (
    ("clocks", {"phs", "phsb", "phse", "phseb", "pha", "phab"}),
    ("output CMFB", {"cmsense", "cmgate"}),
    ("replica", {"vb6"}),
    ("supplies and bias", None),
    ("first-stage CMFB", {"cm1", "cm1s"}),
    ("first-stage output a", {"o1a"}),
    ("first-stage output b", {"o1b"}),
    ("summing nodes", {"sump", "sumn"}),
    ("top plates", {"topp", "topn"}),
    ("positive output", {"outp"}),
    ("negative output", {"outn"}),
    ("bottom plates", {f"{side}{bit}" for side in ("bp", "bn") for bit in [*range(16), "d"]}),
)


def pack(spans):
    ends, chosen = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 0.9 < low:
                ends[index] = high
                chosen[net] = index
                break
        else:
            chosen[net] = len(ends)
            ends.append(high)
    return chosen, len(ends)


def tracks():
    """Track of each net, counted from the bottom of the channel, and the grounded tracks."""
    spans = {}
    for net, x, _ in lower_pins + upper_pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spare = -6.0
    for port in PORTS:
        if port not in spans:
            spans[port] = (spare, spare + 2.0)
            spare -= 3.0
    chosen, shields, start = {}, [], 1
    for index, (_, members) in enumerate(BANDS):
        band = {net: span for net, span in spans.items()
                if net != "vss" and (net in members if members else not any(net in m for _, m in BANDS if m))}
        placed, count = pack(band)
        chosen.update({net: start + track for net, track in placed.items()})
        start += count
        if index < len(BANDS) - 1:
            shields.append(start)
            start += 1
    shields.insert(0, 0)
    chosen["vss"] = 0
    spans["vss"] = (min(low for low, _ in spans.values()) - 1.5, max(high for _, high in spans.values()) + 1.5)
    return spans, chosen, shields, start


def main():
    print("placing the lower row")
    draw_row()
    print("placing the capacitor array")
    array_bottom = draw_array()

    spans, chosen, shields, count = tracks()
    base = 2.0
    pitch = 0.6
    channel_top = base + pitch * (count - 1) + 0.15
    shift = channel_top + 1.5 - array_bottom
    top.insert(pya.CellInstArray(array.cell_index(), pya.Trans(0, nm(shift))))
    print(f"{count} tracks for {len(spans)} nets, array raised by {shift:.2f} um")

    # tracks and port labels
    for net, (low, high) in spans.items():
        y = base + pitch * chosen[net]
        rect(top, "metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
        if net in PORTS:
            top.shapes(layer["label3"]).insert(pya.Text(net, nm((low + high) / 2), nm(y)))

    # grounded tracks, tied at both ends of the channel
    low, high = spans["vss"]
    for index in shields[1:]:
        y = base + pitch * index
        rect(top, "metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    for x in (low, high):
        rect(top, "metal4", x - 0.15, base - 0.15, x + 0.15, base + pitch * shields[-1] + 0.15)
        for index in shields:
            square(top, "via3", x, base + pitch * index, 0.19)

    # drops from the row on Metal2 and from the array on Metal4
    for net, x, y in lower_pins:
        track = base + pitch * chosen[net]
        rect(top, "metal2", x - 0.13, y - 0.15, x + 0.13, track + 0.15)
        square(top, "via2", x, track, 0.19)
    for net, x, y in upper_pins:
        track = base + pitch * chosen[net]
        rect(top, "metal4", x - 0.15, track - 0.15, x + 0.15, y + shift + 0.15)
        square(top, "via3", x, track, 0.19)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")

    if PNG:
        view = pya.LayoutView()
        view.load_layout(GDS, "sg13g2")
        view.set_config("background-color", "#ffffff")
        view.max_hier()
        colors = {(1, 0): 0x20a020, (5, 0): 0xd02020, (8, 0): 0x3050ff, (10, 0): 0x909090, (30, 0): 0xd09000,
                  (50, 0): 0x9040c0, (67, 0): 0x20b0b0, (36, 0): 0xe040e0, (126, 0): 0xff8020, (134, 0): 0x806020,
                  (31, 0): 0xa0a0ff}
        entry = view.begin_layers()
        while not entry.at_end():
            props = entry.current()
            key = (props.source_layer, props.source_datatype)
            props.visible = key in colors
            props.fill_color = props.frame_color = colors.get(key, 0)
            props.dither_pattern = 5
            view.set_layer_properties(entry, props)
            entry.next()
        view.zoom_fit()
        view.save_image_with_options(PNG, 1000, 720, 0, 0, 0, pya.DBox(), False)
        print(f"wrote {PNG}")


main()
