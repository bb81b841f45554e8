# MAHLO core layout

import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "layout")
OUT = os.path.join(ROOT, "build", "gds")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

LAYER = {"nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "diff": (65, 20), "tap": (65, 44),
         "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
         "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20)}
# cut: lower layer, upper layer, size, lower enclosure, upper enclosure
VIA = {"mcon": ("li", "met1", 0.17, 0.0, 0.06), "via1": ("met1", "met2", 0.15, 0.085, 0.085),
       "via2": ("met2", "met3", 0.2, 0.085, 0.065), "via3": ("met3", "met4", 0.2, 0.09, 0.065)}
WIDTH = {"met1": 0.23, "met2": 0.32, "met3": 0.4, "met4": 0.4}
TRACK = 0.8     # met2 track pitch in a channel
SPINE = 1.2     # met3 spine pitch
MARGIN = 1.2    # channel edge to its first track
GAP = 0.5       # between the guard rings of unlike neighbours, for the 0.84 um rpm spacing


# Generate the device cells in Magic
def generate(prefix, units):
    os.makedirs(WORK, exist_ok=True)
    script = []
    for name, (device, parameters) in units.items():
        cell = f"{prefix}_{name}"
        # Keep guard rings on li alone, so that met1 stubs may cross them, and gate contacts below
        if "fet" in device:
            parameters = "full_metal 0 topc 0 botc 1 " + parameters
        elif "res" in device:
            parameters = "full_metal 0 " + parameters
        script += [f"cellname create {cell}", f"load {cell}", "box 0 0 0 0",
                   f"set p [sky130::sky130_fd_pr__{device}_defaults]",
                   f"foreach {{key value}} {{{parameters}}} {{dict set p $key $value}}",
                   f"sky130::sky130_fd_pr__{device}_draw $p", f"gds write {cell}.gds"]
    script.append("quit -noprompt")
    path = os.path.join(WORK, f"{prefix}.tcl")
    with open(path, "w") as handle:
        handle.write("\n".join(script) + "\n")
    print(f"generating {len(units)} device cells for {prefix} in Magic", flush=True)
    with open(os.path.join(WORK, f"{prefix}.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)
    cells = {}
    for name in units:
        library = gdstk.read_gds(os.path.join(WORK, f"{prefix}_{name}.gds"))
        cells[name] = library.top_level()[0]
    return cells


# Find a device cell's wiring points
def boxes(cell, layer):
    found = [p.bounding_box() for p in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1])]
    return sorted(found, key=lambda box: (box[0][0], box[0][1]))


def pins(cell):
    taps = boxes(cell, "tap")
    ring = ((min(b[0][0] for b in taps), min(b[0][1] for b in taps)),
            (max(b[1][0] for b in taps), max(b[1][1] for b in taps))) if taps else cell.bounding_box()
    diffusion = boxes(cell, "diff")
    if diffusion:
        bottom = min(b[0][1] for b in diffusion)
        stripes = [((b[0][0] + b[1][0]) / 2, b[1][1], False) for b in boxes(cell, "met1") if b[1][1] > bottom]
        gates = [((b[0][0] + b[1][0]) / 2, b[0][1], False) for b in boxes(cell, "met1") if b[1][1] <= bottom]
        # Tie the body on the ring's left side, clear of the stripes of a short device
        side = max((b for b in boxes(cell, "li") if b[0][0] < ring[0][0] + 0.01), key=lambda b: b[1][1])
        body = (side[0][0] + 0.085, side[1][1] - 0.085, True)
        return {"up": stripes, "down": gates, "body": body, "ring": ring}
    ends = [b for b in boxes(cell, "li") if b[1][0] < ring[1][0] - 0.2 and b[0][0] > ring[0][0] + 0.2
            and b[1][1] < ring[1][1] - 0.2 and b[0][1] > ring[0][1] + 0.2]
    ends.sort(key=lambda b: b[0][1])
    points = []
    for end in (ends[0], ends[-1]):
        # Use the generator's own met1 where it put one on a resistor's end
        metal = [b for b in boxes(cell, "met1") if b[0][1] < end[1][1] and b[1][1] > end[0][1]]
        end = metal[0] if metal else end
        points.append(((end[0][0] + end[1][0]) / 2, (end[0][1] + end[1][1]) / 2, not metal))
    return {"up": [points[1]], "down": [points[0]], "body": None, "ring": ring}


# Draw wires and vias
def snap(value):
    return round(value / 0.005) * 0.005


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def wire(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    half = WIDTH[layer] / 2
    if x0 == x1:
        rectangle(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        rectangle(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


def via(cell, name, x, y):
    lower, upper, size, below, above = VIA[name]
    x, y = snap(x), snap(y)
    for layer, grow in ((name, 0), (lower, below), (upper, above)):
        half = size / 2 + grow
        rectangle(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    number = LAYER[layer][0]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=5))
    rectangle(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=number, datatype=16))


# Fill well and implant between unlike neighbours, where both carry them at the facing edges
def bridge(top, before, first, after, second):
    outer = (before.bounding_box()[1][0] + first[0], after.bounding_box()[0][0] + second[0])
    for layer in ("nwell", "nsdm", "psdm"):
        near = [b for b in boxes(before, layer) if b[1][0] + first[0] > outer[0] - 0.2]
        far = [b for b in boxes(after, layer) if b[0][0] + second[0] < outer[1] + 0.2]
        if near and far:
            low = max(min(b[0][1] for b in near) + first[1], min(b[0][1] for b in far) + second[1])
            high = min(max(b[1][1] for b in near) + first[1], max(b[1][1] for b in far) + second[1])
            right = max(b[1][0] for b in near) + first[0]
            left = min(b[0][0] for b in far) + second[0]
            rectangle(top, layer, right - 0.01, low, left + 0.01, high)


# Place rows of devices and wire them through channels
# Rows run from the bottom up, and each band gives a row's bottom, top and right edge. Terminals that face up
# (drains, sources, bodies, a resistor's top end) drop to the channel above their row, those that face down
# (gates, a resistor's lower end) to the channel below. Each net has one met2 track in each channel it touches,
# and its tracks meet on one met3 spine; the spines run over the right part of the rows.
def place(top, cells, rows, ports):
    channels = [{"low": [], "high": []} for _ in range(len(rows) + 1)]
    stubs = []
    bands = []
    y = 0.0
    heights = []
    for index, row in enumerate(rows):
        lower = [net for _, nets in row for net in nets["down"]]
        channels[index]["high"] = list(dict.fromkeys(lower))
        heights.append(max(pins(cells[unit])["ring"][1][1] - pins(cells[unit])["ring"][0][1] for unit, _ in row))
    for index, row in enumerate(rows):
        upper = [net for _, nets in row for net in nets["up"] + nets["body"]]
        channels[index + 1]["low"] = list(dict.fromkeys(upper))

    # Stack channels and rows
    base = []
    for index, channel in enumerate(channels):
        tracks = channel["low"] + channel["high"]
        channel["y"] = {}
        for slot, net in enumerate(channel["low"]):
            channel["y"][("low", net)] = y + MARGIN + slot * TRACK
        for slot, net in enumerate(channel["high"]):
            channel["y"][("high", net)] = y + MARGIN + (len(channel["low"]) + slot) * TRACK
        y += 2 * MARGIN + max(len(tracks) - 1, 0) * TRACK
        if index < len(rows):
            base.append(y)
            bands.append([y, y + heights[index], 0.0])
            y += heights[index]

    # Place each row's units side by side
    right = 0.0
    for index, row in enumerate(rows):
        x = 0.0
        previous = None
        for unit, nets in row:
            found = pins(cells[unit])
            (left, bottom), (edge, _) = found["ring"]
            if previous is not None:
                x += -0.17 if previous == unit else GAP
            origin = (x - left, base[index] - bottom)
            if previous not in (None, unit):
                bridge(top, cells[previous], last, cells[unit], origin)
            top.add(gdstk.Reference(cells[unit], origin))
            x += edge - left
            previous, last = unit, origin
            for (px, py, contact), net in zip(found["up"], nets["up"]):
                stubs.append((origin[0] + px, origin[1] + py, contact, net, channels[index + 1]["y"][("low", net)]))
            if found["body"] and nets["body"]:
                px, py, contact = found["body"]
                stubs.append((origin[0] + px, origin[1] + py, contact, nets["body"][0],
                              channels[index + 1]["y"][("low", nets["body"][0])]))
            for (px, py, contact), net in zip(found["down"], nets["down"]):
                stubs.append((origin[0] + px, origin[1] + py, contact, net, channels[index]["y"][("high", net)]))
        right = max(right, x)
        bands[index][2] = x

    # Drop each terminal to its track
    reach = {}
    for x, y0, contact, net, y1 in stubs:
        if contact:
            via(top, "mcon", x, y0)
        wire(top, "met1", x, y0, x, y1)
        via(top, "via1", x, y1)
        reach.setdefault((net, y1), []).append(x)

    # Run tracks to the spines
    nets = list(dict.fromkeys(net for net, _ in reach))
    # Keep the spines over the right of the rows, clear of the matched devices on the left
    start = max(right - len(nets) * SPINE, 0.0)
    spine = {net: start + slot * SPINE for slot, net in enumerate(nets)}
    for (net, y), xs in reach.items():
        wire(top, "met2", min(xs + [spine[net]]), y, max(xs + [spine[net]]), y)
        via(top, "via2", spine[net], y)
    for net in nets:
        ys = [y for other, y in reach if other == net]
        wire(top, "met3", spine[net], min(ys) - 0.3, spine[net], max(ys) + 0.3)
        if net in ports:
            label(top, "met3", net, spine[net], min(ys))
        spine[net] = (spine[net], min(ys), max(ys))
    return spine, bands


# Reach a net's spine at any height
def branch(top, spine, net, y):
    x, low, high = spine[net]
    wire(top, "met3", x, min(y, low), x, max(y, high))
    return x


# Unpack a MOS unit's nets
def mos(drain, gate, source, body, fingers=1):
    stripes = [source if finger % 2 == 0 else drain for finger in range(fingers + 1)]
    return {"up": stripes, "down": [gate] * fingers, "body": [body]}


def resistor(top, bottom):
    return {"up": [top], "down": [bottom], "body": []}


# Draw the bias block
def draw_bias(library):
    units = {
        "n_core": ("nfet_01v8", "w 2 l 2"),                  # multiplier sinks and PB copies
        "n_ref": ("nfet_01v8", "w 2 l 4"),                   # IBIAS references
        "n_cascode": ("nfet_01v8", "w 2 l 1"),               # NC replica stack
        "n_switch": ("nfet_01v8", "w 1 l 0.5"),
        "n_nor": ("nfet_01v8", "w 0.5 l 0.5"),
        "p_core": ("pfet_01v8_lvt", "w 10 l 4"),             # a quarter of xcore_p1 or xcore_p2, and xnc_p
        "p_detect": ("pfet_01v8_lvt", "w 8 l 4"),
        "p_pb": ("pfet_01v8", "w 8.85 l 2"),
        "p_switch": ("pfet_01v8", "w 1 l 0.5"),
        "p_pullup": ("pfet_01v8_lvt", "w 0.42 l 20"),
        "p_filter": ("pfet_01v8", "w 25 l 20 nf 5"),         # xpc_c, in its own well at VSS
        "r_core": ("res_high_po_1p41", "l 26.82 nx 3 snake 1"),      # 79.79 um in three legs
        "r_cascode": ("res_high_po_0p35", "l 33.2 nx 7 snake 1"),  # 229 um in seven legs
        "r_bleed": ("res_high_po_0p35", "l 34.63 nx 3 snake 1"),    # 100 um in three legs
        "r_filter": ("res_high_po_0p35", "l 29.62 nx 101 snake 1"),  # 3000 um in 101 legs
    }
    n = p = mos
    rows = [
        [("r_core", resistor("rtop", "VSS")), ("r_cascode", resistor("ncres", "VSS")),
         ("r_bleed", resistor("IBIAS", "NBL")), ("r_filter", resistor("rtop", "PC"))],
        [("n_core", n("VSS", "VSS", "VSS", "VSS")), ("n_core", n("PB", "NB", "pbstack", "VSS")),
         ("n_core", n("pmirror", "NB", "rtop", "VSS")), ("n_core", n("pmirror", "NB", "rtop", "VSS")),
         ("n_core", n("NB", "NB", "VSS", "VSS")),
         ("n_core", n("pmirror", "NB", "rtop", "VSS")), ("n_core", n("pmirror", "NB", "rtop", "VSS")),
         ("n_core", n("pbstack", "NB", "VSS", "VSS")), ("n_core", n("VSS", "VSS", "VSS", "VSS")),
         ("n_cascode", n("NC", "NC", "ncstack1", "VSS")), ("n_cascode", n("ncstack1", "NC", "ncstack2", "VSS")),
         ("n_cascode", n("ncstack2", "NC", "ncstack3", "VSS")), ("n_cascode", n("ncstack3", "NC", "ncres", "VSS"))],
        [("n_ref", n("VSS", "VSS", "VSS", "VSS")), ("n_ref", n("IBIAS", "IBIAS", "VSS", "VSS")),
         ("n_ref", n("sense", "IBIAS", "detstack1", "VSS")), ("n_ref", n("detstack1", "IBIAS", "detstack2", "VSS")),
         ("n_ref", n("detstack2", "IBIAS", "detstack3", "VSS")), ("n_ref", n("detstack3", "IBIAS", "VSS", "VSS")),
         ("n_ref", n("hysstack1", "IBIAS", "hysstack2", "VSS")), ("n_ref", n("hysstack2", "IBIAS", "VSS", "VSS")),
         ("n_ref", n("busystack", "IBIAS", "VSS", "VSS")), ("n_ref", n("busystack", "IBIAS", "VSS", "VSS")),
         ("n_ref", n("kick", "IBIAS", "VSS", "VSS")), ("n_ref", n("VSS", "VSS", "VSS", "VSS")),
         ("n_switch", n("sense", "ENB", "VSS", "VSS")), ("n_switch", n("sense", "busy", "hysstack1", "VSS")),
         ("n_switch", n("busy", "sense", "busystack", "VSS")), ("n_switch", n("pmirror", "busy", "kick", "VSS")),
         ("n_switch", n("NB", "ENB", "VSS", "VSS")), ("n_switch", n("NC", "ENB", "VSS", "VSS")),
         ("n_switch", n("IBIAS", "ENB", "VSS", "VSS")),
         ("n_nor", n("RDY", "busy", "VSS", "VSS")), ("n_nor", n("RDY", "ENB", "VSS", "VSS"))],
        [("p_core", p("VIN", "VIN", "VIN", "VIN")), ("p_core", p("NB", "pmirror", "VIN", "VIN")),
         ("p_core", p("pmirror", "pmirror", "VIN", "VIN")), ("p_core", p("NB", "pmirror", "VIN", "VIN")),
         ("p_core", p("pmirror", "pmirror", "VIN", "VIN")), ("p_core", p("pmirror", "pmirror", "VIN", "VIN")),
         ("p_core", p("NB", "pmirror", "VIN", "VIN")), ("p_core", p("pmirror", "pmirror", "VIN", "VIN")),
         ("p_core", p("NB", "pmirror", "VIN", "VIN")), ("p_core", p("NC", "pmirror", "VIN", "VIN")),
         ("p_core", p("VIN", "VIN", "VIN", "VIN")), ("p_detect", p("sense", "pmirror", "VIN", "VIN"))],
        [("p_pb", p("PB", "PB", "VIN", "VIN")),
         ("p_switch", p("busy", "EN", "VIN", "VIN")), ("p_switch", p("rdyup", "ENB", "VIN", "VIN")),
         ("p_switch", p("RDY", "busy", "rdyup", "VIN")), ("p_switch", p("pmirror", "EN", "VIN", "VIN")),
         ("p_switch", p("PB", "EN", "VIN", "VIN")),
         ("p_pullup", p("busyup1", "VSS", "VIN", "VIN")), ("p_pullup", p("busyup2", "VSS", "busyup1", "VIN")),
         ("p_pullup", p("busyup3", "VSS", "busyup2", "VIN")), ("p_pullup", p("busy", "VSS", "busyup3", "VIN"))],
        [("p_filter", mos("VSS", "PC", "VSS", "VSS", fingers=5))],
    ]
    ports = "VIN VSS IBIAS EN ENB NB PB NC PC NBL RDY".split()

    # Place and wire the rows
    cells = generate("mahlo_bias", units)
    top = gdstk.Cell("mahlo_bias")
    spine, bands = place(top, cells, rows, ports)

    # Add xbusy_c right of the core row, its top plate (c0) on VIN, its bottom plate (c1) on busy
    # Turn it half round, so that its bottom plate's met4 strip faces away from the spines.
    capacitor = generate("mahlo_bias_cap", {"c_busy": ("cap_mim_m3_1", "w 4 l 4")})["c_busy"]
    (left, bottom), (right, upper) = capacitor.bounding_box()
    y = (bands[1][0] + bands[1][1]) / 2 + 0.75
    x = bands[1][2] + 3.0 + right
    top.add(gdstk.Reference(capacitor, (x, y), rotation=math.pi))
    plate = boxes(capacitor, "met4")[0]
    via(top, "via3", branch(top, spine, "VIN", y), y)
    wire(top, "met4", spine["VIN"][0], y, x - plate[1][0] + 0.5, y)
    via(top, "via2", branch(top, spine, "busy", y - 1.5), y - 1.5)
    wire(top, "met2", spine["busy"][0], y - 1.5, x - right + 0.6, y - 1.5)
    via(top, "via2", x - right + 0.6, y - 1.5)
    library.add(top, *top.dependencies(True))
    return top


# Draw the error amplifier
def draw_ea(library):
    # Size the units from the schematic: device, then w, l and fingers of one unit
    units = {
        "pair": ("nfet_01v8", "w 10 l 1 nf 2"),              # xm1, xm2: two units each, common centroid
        "n_bias": ("nfet_01v8", "w 2 l 2"),                  # xmbn
        "n_floor": ("nfet_01v8", "w 1 l 4"),                 # xmtf
        "n_widlar": ("nfet_01v8", "w 8 l 2"),                # xmtb
        "n_track": ("nfet_01v8", "w 1.4 l 1"),               # xmtt
        "n_sense": ("nfet_01v8", "w 5 l 1 nf 2"),            # xmsn
        "mirror": ("nfet_01v8", "w 4.29 l 1.07 nf 2"),       # xmmd, xmmo: four units each, interdigitated
        "stage2": ("nfet_01v8", "w 10 l 0.5 nf 15"),         # xm5 in four units
        "n_short": ("nfet_01v8", "w 1 l 0.15"),              # xmdr, xmri, xmdi2n
        "n_slow": ("nfet_01v8", "w 1 l 0.5"),                # xmdi1n
        "n_hold": ("nfet_01v8", "w 2 l 0.15"),               # xmx1, xmx2
        "n_pull": ("nfet_01v8", "w 2 l 0.5"),                # xmpd
        "n_delay": ("nfet_01v8", "w 10 l 10"),               # xmdcap
        "r_mirror": ("res_high_po_5p73", "l 27.2"),          # xrmd, xrmo: four quarters each, interleaved
        "r_fold": ("res_high_po_5p73", "l 22.77"),           # xrfm, xrfo: four quarters each, interleaved
        "r_bias": ("res_high_po_2p85", "l 26.13 nx 11 snake 1"),      # xrbp in eleven legs, Magic counts 22.5 um less at the bends
        "r_stage2": ("res_high_po_5p73", "l 2.15"),          # xr5
        "r_shift": ("res_high_po_2p85", "l 24.19 nx 4 snake 1"),      # xrsd in four legs, Magic counts 6.75 um less at the bends
        "r_widlar": ("res_high_po_0p69", "l 24.91 nx 8 snake 1"),     # xrtw in eight legs, Magic counts 0.27 um less at the bends
        "fold": ("pfet_01v8", "w 15 l 4 nf 2"),              # xmfm, xmfo: two units each, interdigitated
        "cascode": ("pfet_01v8", "w 10 l 0.5 nf 3"),         # xmcm, xmco: two units each
        "p_bias": ("pfet_01v8", "w 10 l 4"),                 # xmbp
        "diode": ("pfet_01v8", "w 5 l 0.2"),                 # xmd in seventeen units, and xmsp
        "source": ("pfet_01v8", "w 20 l 2 nf 12"),           # xms
        "p_delay": ("pfet_01v8", "w 1 l 4"),                 # xmdc
        "p_short": ("pfet_01v8", "w 2 l 0.15"),              # xmrp, xmdi2p
        "p_slow": ("pfet_01v8", "w 2 l 0.5"),                # xmdi1p
        "p_hold": ("pfet_01v8", "w 4 l 0.15"),               # xmh1, xmh2
    }
    capacitors = {"c_miller": ("cap_mim_m3_1", "w 31.7 l 31.7"), "c_x": ("cap_mim_m3_1", "w 38 l 38")}

    # Tie units whose centre stripe would meet the body stub through their dummies
    def inner(drain, gate, source, fingers=2):
        return dict(mos(drain, gate, source, None, fingers), body=[])

    n = p = mos
    ground = n("VSS", "VSS", "VSS", "VSS", 2)
    supply = p("VIN", "VIN", "VIN", "VIN", 2)
    a, b = inner("fm", "INP", "tail"), inner("fo", "INN", "tail")
    d, o = inner("dmd", "dm", "sm"), inner("x", "dm", "so")
    m, f = inner("fm", "pbl", "fm_t"), inner("fo", "pbl", "fo_t")
    spare = resistor("VSS", "VSS")

    # Put the cascodes in the row above the mirror, and the mirror under the spines, to keep dm short
    rows = [
        [("pair", ground), ("pair", a), ("pair", b), ("pair", b), ("pair", a), ("pair", ground),
         ("n_widlar", n("tail", "NB", "tw", "VSS")), ("n_floor", n("tail", "NBL", "VSS", "VSS")),
         ("n_track", n("tail", "sense", "VSS", "VSS")),
         ("n_sense", n("sense", "sense", "VSS", "VSS", 2)), ("n_bias", n("pbl", "NB", "VSS", "VSS"))],
        [("stage2", n("GATE", "x", "s2", "VSS", 15))] * 4
        + [("mirror", ground), ("mirror", d), ("mirror", o), ("mirror", o), ("mirror", d),
           ("mirror", d), ("mirror", o), ("mirror", o), ("mirror", d), ("mirror", ground)],
        [("fold", supply), ("fold", m), ("fold", f), ("fold", f), ("fold", m), ("fold", supply),
         ("cascode", p("dm", "PC", "fm", "VIN", 3)), ("cascode", p("dm", "PC", "fm", "VIN", 3)),
         ("cascode", p("x", "PC", "fo", "VIN", 3)), ("cascode", p("x", "PC", "fo", "VIN", 3)),
         ("p_bias", p("pbl", "pbl", "pbs", "VIN"))],
        [("r_mirror", spare), ("r_mirror", resistor("mirror_d1", "sm")), ("r_mirror", resistor("mirror_o1", "so")),
         ("r_mirror", resistor("mirror_o1", "mirror_o2")), ("r_mirror", resistor("mirror_d1", "mirror_d2")),
         ("r_mirror", resistor("mirror_d3", "mirror_d2")), ("r_mirror", resistor("mirror_o3", "mirror_o2")),
         ("r_mirror", resistor("mirror_o3", "VSS_mirror")), ("r_mirror", resistor("mirror_d3", "VSS_mirror")),
         ("r_mirror", spare), ("r_stage2", resistor("s2", "VSS_stage2")), ("r_shift", resistor("dm", "dmd"))],
        [("r_fold", spare), ("r_fold", resistor("fold_m1", "fm_t")), ("r_fold", resistor("fold_o1", "fo_t")),
         ("r_fold", resistor("fold_o1", "fold_o2")), ("r_fold", resistor("fold_m1", "fold_m2")),
         ("r_fold", resistor("fold_m3", "fold_m2")), ("r_fold", resistor("fold_o3", "fold_o2")),
         ("r_fold", resistor("fold_o3", "VIN_star")), ("r_fold", resistor("fold_m3", "VIN_star")), ("r_fold", spare),
         ("r_bias", resistor("VIN_star", "pbs")), ("r_widlar", resistor("tw", "VSS"))],
        [("n_short", n("delay", "rdyb", "VSS", "VSS")), ("n_short", n("rdyb", "RDY", "VSS", "VSS")),
         ("n_short", n("ready", "held", "VSS", "VSS")), ("n_slow", n("held", "delay", "VSS", "VSS")),
         ("n_hold", n("x", "held", "VSS", "VSS")), ("n_hold", n("x", "ENB", "VSS", "VSS")),
         ("n_pull", n("CC", "held", "VSS", "VSS")), ("n_delay", n("VSS", "delay", "VSS", "VSS"))],
        [("diode", p("GATE", "GATE", "VIN", "VIN"))] * 17 + [("diode", p("sense", "GATE", "VIN", "VIN"))]
        + [("source", p("GATE", "PB", "VIN", "VIN", 12)),
           ("p_delay", p("delay", "PB", "VIN", "VIN")), ("p_short", p("rdyb", "RDY", "VIN", "VIN")),
           ("p_short", p("ready", "held", "VIN", "VIN")), ("p_slow", p("held", "delay", "VIN", "VIN")),
           ("p_hold", p("GATE", "ready", "VIN", "VIN")), ("p_hold", p("GATE", "EN", "VIN", "VIN"))],
    ]
    ports = "VIN VSS INP INN CC GATE NB PB NC PC RDY EN ENB NBL".split()

    # Place and wire the rows
    cells = generate("mahlo_ea", units)
    top = gdstk.Cell("mahlo_ea")
    spine, bands = place(top, cells, rows, ports)
    right = max(x for x, _, _ in spine.values())

    # Bridge the poly-resistor implant between abutted resistor units, which their shared ring leaves 0.73 um apart
    implant = []
    for reference in top.references:
        for polygon in reference.cell.get_polygons(layer=86, datatype=20):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            implant.append(tuple(round(value, 3) for value in (reference.origin[0] + x0, reference.origin[1] + y0,
                                                                reference.origin[0] + x1, reference.origin[1] + y1)))
    implant.sort(key=lambda box: (box[1], box[0]))
    for before, after in zip(implant, implant[1:]):
        if before[1] == after[1] and 0 < after[0] - before[2] < 0.84:
            top.add(gdstk.rectangle((before[2], before[1]), (after[0], min(before[3], after[3])), layer=86, datatype=20))

    # Join the quiet branches to their port at its label only
    # VIN_star feeds the folding-source resistors, VSS_mirror the mirror resistors, VSS_stage2 is xr5's return.
    for branch_net, port, drop in (("VIN_star", "VIN", 0.0), ("VSS_stage2", "VSS", 0.0), ("VSS_mirror", "VSS", -1.0)):
        x, low, _ = spine[port]
        y = low + drop
        branch(top, spine, port, y)
        wire(top, "met2", x, y, branch(top, spine, branch_net, y), y)
        via(top, "via2", spine[branch_net][0], y)
        if drop:
            via(top, "via2", x, y)

    # Add Cc and C_X beside the spines, each top plate (c0) reached from the left through met4
    # Cc's bottom plate is CC (VOUT at the top level), and nothing at VIN lies under it.
    plates = generate("mahlo_ea_cap", capacitors)
    y = bands[0][0]
    for name, net_top, net_bottom in (("c_miller", "fm", "CC"), ("c_x", "x", "VSS")):
        cell = plates[name]
        (left, bottom), (edge, upper) = cell.bounding_box()
        origin = (right + 6.0 - left, y - bottom)
        top.add(gdstk.Reference(cell, origin))
        plate = max(boxes(cell, "met4"), key=lambda box: box[1][0] - box[0][0])
        low, high = origin[1] + plate[0][1], origin[1] + plate[1][1]
        level = [(band[0], band[1]) for band in bands if band[0] < high - 1 and band[1] > low + 1]

        # Reach the top plate through met4
        y_top = max(min(b1, high) - 1.0 for b0, b1 in level)
        x_via = right + 3.0
        wire(top, "met2", branch(top, spine, net_top, y_top), y_top, x_via, y_top)
        via(top, "via2", spine[net_top][0], y_top)
        via(top, "via2", x_via, y_top)
        via(top, "via3", x_via, y_top)
        rectangle(top, "met3", x_via - 0.3, y_top - 0.3, x_via + 0.3, y_top + 0.3)
        wire(top, "met4", x_via, y_top, origin[0] + plate[0][0] + 1.0, y_top)

        # Reach the bottom plate through a met3 tab
        y_bottom = min(max(b0, low) + 1.0 for b0, b1 in level)
        wire(top, "met2", branch(top, spine, net_bottom, y_bottom), y_bottom, x_via + 1.0, y_bottom)
        via(top, "via2", spine[net_bottom][0], y_bottom)
        via(top, "via2", x_via + 1.0, y_bottom)
        wire(top, "met3", x_via + 1.0, y_bottom, origin[0] + left + 0.5, y_bottom)
        y = origin[1] + upper + 3.0

    # Label NC, which the amplifier does not use, on a met3 stub of its own
    wire(top, "met3", right + 3.0, bands[-1][1], right + 3.0, bands[-1][1] - 2.0)
    label(top, "met3", "NC", right + 3.0, bands[-1][1] - 1.0)
    library.add(top, *top.dependencies(True))
    return top


# Write each block's GDS
def main():
    os.makedirs(OUT, exist_ok=True)
    for name, draw in (("mahlo_bias", draw_bias), ("mahlo_ea", draw_ea)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = draw(library)
        if top is None:
            print(f"{name}: not drawn yet", flush=True)
            continue
        path = os.path.join(OUT, f"{name}.gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {os.path.relpath(path, ROOT)}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
