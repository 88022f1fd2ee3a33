#!/usr/bin/env python3
"""rapsrc core cells from the kit's PCells, one GDS per cell in build/layout/ (run with $PYTHON_EXE)."""
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary
# folder and deletes it again, so two layout builds at once (signoff builds each fault's copy in
# parallel) delete each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="rapsrc-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import gdstk  # noqa: E402
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "poly_pin": (5, 2), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1_pin": (8, 2), "m1_text": (8, 25),
    "via1": (19, 0), "m2": (10, 0), "m2_pin": (10, 2), "m2_text": (10, 25),
    "via2": (29, 0), "m3": (30, 0), "m5": (67, 0), "m5_pin": (67, 2), "tm1": (126, 0), "tm1_pin": (126, 2),
}

PIN_LAYERS = ("poly_pin", "m1_pin", "m2_pin", "m5_pin", "tm1_pin")

# wiring
DBU = 0.001
GRID = 0.005
TRACK_PITCH = 0.42
WIRE = 0.2
STUB = 0.16
GAP = 0.6
RES_PITCH = 0.8
RES_UNIT = 10.0
RING = 0.6
WELL_SPACE = 2.0


def read_netlist(cell):
    """Device name -> (model, nodes, parameters) from netlist/CELL.spice."""
    devices = {}
    for line in (ROOT / f"netlist/{cell}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        devices[words[0]] = (nodes[-1], nodes[:-1], params)
    return devices


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    return float(text.rstrip("u"))


VARIANTS = {}


def kit_cell(pcell, params):
    """The kit's PCell as a gdstk cell, made by KLayout once for each set of parameters."""
    key = (pcell, tuple(sorted(params.items())))
    if key not in VARIANTS:
        layout = db.Layout()
        layout.dbu = DBU
        layout.create_cell(pcell, "SG13_dev", params)
        path = Path(tempfile.gettempdir()) / f"{pcell}-{len(VARIANTS)}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        VARIANTS[key] = gdstk.read_gds(str(path)).top_level()[0]
    return VARIANTS[key]


class Box(NamedTuple):
    left: float
    bottom: float
    right: float
    top: float

    @property
    def middle(self):
        return (self.left + self.right) / 2


def bounds(cell, layer=None, rotation=0, origin=(0, 0)):
    """Bounding box of a cell or of one of its layers, turned by rotation degrees, then moved to origin."""
    if layer:
        points = [point for polygon in cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
                  for point in polygon.points]
    else:
        points = cell.bounding_box()
    cos, sin = math.cos(math.radians(rotation)), math.sin(math.radians(rotation))
    xs = [x * cos - y * sin + origin[0] for x, y in points]
    ys = [x * sin + y * cos + origin[1] for x, y in points]
    return Box(min(xs), min(ys), max(xs), max(ys))


class Sketch:
    """A cell under construction, with the net of each channel track."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.taps = {}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), *LAYERS[layer]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, pcell, params, x, y, rotation=0, anchor=None):
        """Places a PCell with the lower left of its bbox (or of one layer's) at (x, y).

        Returns a function that gives the placed bbox of a layer.
        """
        variant = kit_cell(pcell, params)
        corner = bounds(variant, anchor, rotation)
        origin = (x - corner.left, y - corner.bottom)
        self.cell.add(gdstk.Reference(variant, origin, rotation=math.radians(rotation)))
        return lambda name: bounds(variant, name, rotation, origin)

    def label(self, metal, net, x1, y1, x2, y2):
        self.labels.append((metal, net, x1, y1, x2, y2))

    def finish(self):
        """Flattens the devices into the cell, and keeps only the ports on the pin layers."""
        self.cell.flatten()
        self.cell.filter([LAYERS[layer] for layer in PIN_LAYERS])
        # gdstk writes a presentation for every text, so we ask for lower left, which is how viewers
        # drew these labels when KLayout wrote them with none.
        for metal, net, x1, y1, x2, y2 in self.labels:
            self.box(f"{metal}_pin", x1, y1, x2, y2)
            layer, texttype = LAYERS[f"{metal}_text"]
            self.cell.add(gdstk.Label(net, ((x1 + x2) / 2, (y1 + y2) / 2), "sw", layer=layer, texttype=texttype))
        return self.cell

    # vias
    def via1(self, x, y, m1=(0.21, 0.29)):
        self.square("via1", x, y, 0.19)
        self.box("m1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, for a terminal that drops on Metal3."""
        self.via1(x, y, m1=(0.21, 0.44))
        self.box("m2", x - WIRE / 2, y - 0.38, x + WIRE / 2, y + 0.38)
        self.square("via2", x, y, 0.19)

    # channel
    def rise(self, x, y, net):
        """Metal1 stub from (x, y) up to the net's track."""
        top = self.tracks[net]
        self.box("m1", x - STUB / 2, y, x + STUB / 2, top + 0.145)
        self.via1(x, top)
        self.taps.setdefault(net, []).append(x)

    def drop(self, x, y, net):
        """Metal3 stub from a stack at (x, y) down to the net's track."""
        bottom = self.tracks[net]
        self.box("m3", x - WIRE / 2, y + 0.145, x + WIRE / 2, min(bottom - 0.145, y - 0.62))
        self.square("via2", x, bottom, 0.19)
        self.taps.setdefault(net, []).append(x)

    def draw_tracks(self, ports, left):
        for net, y in self.tracks.items():
            taps = self.taps.get(net, [])
            if not taps:
                continue
            x1, x2 = min(taps) - 0.15, max(taps) + 0.15
            if net in ports:
                x1 = min(x1, left)
            if x2 - x1 < 0.8:
                x2 = x1 + 0.8
            self.box("m2", x1, y - WIRE / 2, x2, y + WIRE / 2)
            if net in ports:
                self.label("m2", net, x1, y - WIRE / 2, x1 + 0.6, y + WIRE / 2)

    # rows
    def mos(self, model, params, x, y, gate_up):
        """One transistor with a gate contact toward the channel, on the row edge y that faces it."""
        pcell = "nmos" if "nmos" in model else "pmos"
        if gate_up:
            y -= max(um(params["w"]), 0.3)
        layer_box = self.device(pcell, {"w": params["w"], "l": params["l"], "ng": "1"}, x, y, anchor="activ")
        active = layer_box("activ")
        poly = layer_box("poly")
        gate_x = poly.middle
        if gate_up:
            self.box("poly", poly.left, active.top, poly.right, active.top + 0.40)
            self.square("cont", gate_x, active.top + 0.22, 0.16)
            gate = (gate_x, active.top + 0.09)
        else:
            self.box("poly", poly.left, active.bottom - 0.40, poly.right, active.bottom)
            self.square("cont", gate_x, active.bottom - 0.22, 0.16)
            self.box("m1", gate_x - 0.11, active.bottom - 0.44, gate_x + 0.11, active.bottom)
            gate = (gate_x, active.bottom - 0.22)
        return {"S": active.left + 0.15, "D": active.right - 0.15, "G": gate, "active": active}


def fingers(devices, name, count=None):
    """A device as count fingers of equal width (its ng by default), each (model, drain, gate, source, params)."""
    model, (drain, gate, source, _), params = devices[name]
    count = count or int(params.get("ng", "1"))
    finger = {"w": f"{round(um(params['w']) / count, 3):g}u", "l": params["l"]}
    return [(model, drain, gate, source, finger)] * count


def common_centroid(devices, first, second, dummy):
    """Fingers of two matched devices as ABBA ABBA ..., with one finger tied to dummy at each end."""
    a, b = fingers(devices, first), fingers(devices, second)
    if len(a) != len(b) or len(a) % 2:
        raise ValueError(f"{first} and {second} need one even finger count for ABBA")
    row = [a.pop() if letter == "A" else b.pop() for letter in "ABBA" * (len(a) // 2)]
    model, _, _, _, params = row[0]
    end = (model, dummy, dummy, dummy, params)
    return [end] + row + [end]


def around(devices, outer, inner):
    """Fingers of outer split in two halves on either side of the fingers of inner (AABAA), so both share one centroid."""
    a, b = fingers(devices, outer), fingers(devices, inner)
    if len(a) % 2:
        raise ValueError(f"{outer} needs an even finger count to surround {inner}")
    return a[:len(a) // 2] + b + a[len(a) // 2:]


def mirrored(devices, names, dummy):
    """Fingers of several devices in one row that is mirror-symmetric about its middle, so all share one centroid.

    Each device's half of its fingers is spread evenly over the left half of the row, and the right half repeats
    it in reverse. One finger tied to dummy ends the row on each side.
    """
    half = []
    for order, name in enumerate(names):
        row = fingers(devices, name)
        if len(row) % 2:
            raise ValueError(f"{name} needs an even finger count for a mirrored row")
        count = len(row) // 2
        half += [((step + 0.5) / count, order, row[0]) for step in range(count)]
    half = [finger for _, _, finger in sorted(half, key=lambda entry: entry[:2])]
    model, _, _, _, params = half[0]
    end = (model, dummy, dummy, dummy, params)
    return [end] + half + half[::-1] + [end]


def long_nmos_row(sketch, row, x, top):
    """NMOS fingers turned a quarter, channel length upright, active tops at top.

    The drain at the top and the gate contact on the right rise to the channel; the source at the bottom
    must be on VSS and runs down to the ring.
    """
    for model, drain, gate, source, params in row:
        if source != "VSS":
            raise ValueError(f"a turned NMOS needs its source on VSS, not {source}")
        height = um(params["l"]) + 0.68
        layer_box = sketch.device("nmos", {"w": params["w"], "l": params["l"], "ng": "1"}, x, top - height,
                                  rotation=90, anchor="activ")
        active = layer_box("activ")
        middle = active.middle
        sketch.box("m1", middle - 0.08, RING, middle + 0.08, active.bottom + 0.2)
        sketch.rise(middle, active.top - 0.2, drain)

        # gate head on the right, at the drain end of the poly
        # The drain's Metal1 runs the full width of the turned finger, so the gate stub keeps 0.18 um off it.
        gate_x, gate_y = active.right + 0.3, active.top - 0.49
        sketch.box("poly", active.right, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        sketch.square("cont", gate_x, gate_y, 0.16)
        sketch.rise(gate_x, gate_y - 0.13, gate)
        x = active.right + 1.0
    return x


def nmos_row(sketch, row, x, top):
    """NMOS fingers left to right with their active tops at top; VSS terminals run down to the ring."""
    for model, drain, gate, source, params in row:
        pins = sketch.mos(model, params, x, top, gate_up=True)
        active = pins["active"]
        for side, net in (("S", source), ("D", drain)):
            if net == "VSS":
                sketch.box("m1", pins[side] - 0.08, RING, pins[side] + 0.08, active.bottom + 0.1)
            else:
                sketch.rise(pins[side], active.top - 0.1, net)
        sketch.rise(pins["G"][0], pins["G"][1], gate)
        x = active.right + GAP
    return x


def pmos_row(sketch, row, x, base, rail_net, rail):
    """PMOS fingers left to right on base; terminals on rail_net run up to the tie strip at height rail."""
    for model, drain, gate, source, params in row:
        pins = sketch.mos(model, params, x, base, gate_up=False)
        active = pins["active"]
        for side, net in (("S", source), ("D", drain)):
            if net == rail_net:
                sketch.box("m1", pins[side] - 0.08, active.top - 0.1, pins[side] + 0.08, rail)
            else:
                sketch.stack(pins[side], active.bottom + 0.2)
                sketch.drop(pins[side], active.bottom + 0.2, net)
        sketch.stack(*pins["G"])
        sketch.drop(*pins["G"], gate)
        x = active.right + GAP
    return x


def well(sketch, left, right, bottom, rail):
    """N-well up to 0.5 um above its tie strip, which runs along it at height rail."""
    sketch.box("nwell", left, bottom, right, rail + 0.5)
    sketch.box("activ", left + 0.4, rail - 0.2, right - 0.4, rail + 0.2)
    sketch.box("m1", left + 0.4, rail - 0.3, right - 0.4, rail + 0.3)
    count = int((right - left - 1.2) / 0.5)
    for step in range(count + 1):
        sketch.square("cont", left + 0.6 + step * (right - left - 1.2) / count, rail, 0.16)


def ring(sketch, x1, y1, x2, y2):
    """Substrate tie ring on VSS: Activ under pSD, contacts every 0.5 um, Metal1 on top."""
    for inset, layer in ((0, "m1"), (0, "psd"), (0.1, "activ")):
        outer = gdstk.rectangle((x1 + inset, y1 + inset), (x2 - inset, y2 - inset))
        inner = gdstk.rectangle((x1 + RING - inset, y1 + RING - inset), (x2 - RING + inset, y2 - RING + inset))
        sketch.cell.add(*gdstk.boolean(outer, inner, "not", DBU, *LAYERS[layer]))
    middle = RING / 2
    count = int((x2 - x1 - 2 * middle) / 0.5)
    for step in range(count + 1):
        x = x1 + middle + step * (x2 - x1 - 2 * middle) / count
        sketch.square("cont", x, y1 + middle, 0.16)
        sketch.square("cont", x, y2 - middle, 0.16)
    count = int((y2 - y1 - 2 * middle) / 0.5)
    for step in range(1, count):
        y = y1 + middle + step * (y2 - y1 - 2 * middle) / count
        sketch.square("cont", x1 + middle, y, 0.16)
        sketch.square("cont", x2 - middle, y, 0.16)


def resistor_bank(sketch, params, units, x, y, ends_up, pcell="rppd"):
    """Series rppd (or rhigh) units side by side, bodies from y upward, joined end to end in Metal1.

    Returns the end pads of the first and last unit as (left, right, bottom pad y1, y2, top pad y1, y2).
    The chain starts at the top of the first unit when ends_up, else at its bottom.
    """
    length = um(params["l"]) / units
    unit = {"w": params["w"], "l": f"{length:.3f}u", "b": "0"}
    pads = []
    for index in range(units):
        layer_box = sketch.device(pcell, unit, x + index * RES_PITCH - 0.2, y - 0.61)
        metal = layer_box("m1")
        pads.append((metal.left, metal.right, metal.bottom, metal.bottom + 0.3, metal.top - 0.3, metal.top))
    for index in range(units - 1):
        left, right = pads[index], pads[index + 1]
        at_top = (index % 2 == 0) != ends_up
        y1, y2 = (left[4], left[5]) if at_top else (left[2], left[3])
        sketch.box("m1", left[0], y1, right[1], y2)
    return pads[0], pads[-1]


def close_channel(sketch, ports):
    """VSS reaches the channel at the ring's left side, then every track is drawn with its ports labelled."""
    sketch.square("via1", RING / 2, sketch.tracks["VSS"], 0.19)
    sketch.taps["VSS"].append(RING / 2)
    sketch.draw_tracks(ports, RING + 0.4)


def draw_bias_gen():
    devices = read_netlist("bias_gen")
    sketch = Sketch("bias_gen")

    nmos_devices = ["XNPB", "XNBR", "XNREF", "XNOK", "XNSTB", "XNBA", "XCDC", "XNPC", "XNNC", "XNBC",
                    "XNOKC", "XNST", "XNINV", "XNOFF", "XAI", "XAO", "XAD", "XAM"]
    pmos_devices = ["XPPB", "XPNB", "XPBA", "XAS", "XPPC", "XPNC", "XPBR", "XPOK", "XPINV", "XPOFF", "XAP"]
    track_nets = ["ISENSE", "NCSRC", "STMID", "OKMID", "NPMID", "NBMID", "CASCODE_GATE", "IBIAS", "NBIAS",
                  "VSS", "ADAPT", "ADAPT_SLOW", "NADP", "CASCODE_DRIVE", "NOT_OK", "BIAS_OK", "OKB", "NCAS", "VBR", "PCAS",
                  "PBIAS", "NCMID", "PMID"]
    ports = ["IBIAS", "NBIAS", "PBIAS", "NCAS", "PCAS", "VBR", "BIAS_OK", "CASCODE_DRIVE",
             "CASCODE_GATE", "ISENSE", "NADP"]
    nmos_fingers = [finger for name in nmos_devices for finger in fingers(devices, name)]
    pmos_fingers = [finger for name in pmos_devices for finger in fingers(devices, name)]

    # vertical plan, from the ring up
    low_units, high_units = 25, 20
    bank_low = RING + 1.6
    low_top = bank_low + um(devices["XRNC"][2]["l"]) / low_units + 0.43
    tallest = max(um(finger[4]["w"]) for finger in nmos_fingers)
    channel = max(low_top, RING + 1.2 + tallest + 0.4) + 0.7
    nmos_top = channel - 1.1
    for index, net in enumerate(track_nets):
        sketch.tracks[net] = channel + index * TRACK_PITCH
    channel_top = channel + (len(track_nets) - 1) * TRACK_PITCH
    pmos_base = channel_top + 1.1
    pmos_top = pmos_base + max(um(finger[4]["w"]) for finger in pmos_fingers)
    vin_rail = pmos_top + 0.9
    well_top = vin_rail + 0.5
    bank_high = channel_top + 1.0

    # NMOS row, the NBIAS diode between its copies
    x = nmos_row(sketch, nmos_fingers, RING + 1.6, nmos_top)

    # IBIAS resistor, turned so both ends face the channel
    model, (first, second, _), params = devices["XRREF"]
    layer_box = sketch.device("rppd", {"w": params["w"], "l": params["l"], "b": "0"},
                              x + 0.4, nmos_top - 1.4, rotation=90)
    metal = layer_box("m1")
    sketch.rise(metal.left + 0.15, metal.top, first)
    sketch.rise(metal.right - 0.15, metal.top, second)
    nmos_right = metal.right + 1.0

    # PMOS row
    pmos_left = RING + 1.6
    pmos_right = pmos_row(sketch, pmos_fingers, pmos_left, pmos_base, "VIN", vin_rail)

    # VIN rail on an n-well tie strip
    well_left = pmos_left - 0.8
    well(sketch, well_left, pmos_right, pmos_base - 0.6, vin_rail)
    sketch.box("psd", pmos_left - 0.18, pmos_base - 0.3, pmos_right - GAP + 0.18, pmos_top + 0.3)
    sketch.label("m1", "VIN", well_left + 0.4, vin_rail - 0.3, well_left + 1.4, vin_rail + 0.3)

    # resistor banks right of the rows
    bank_x = max(nmos_right, pmos_right) + 1.0
    model, (top_net, bottom_net, _), params = devices["XRNC"]
    first, last = resistor_bank(sketch, params, low_units, bank_x, bank_low, True)
    sketch.rise((first[0] + first[1]) / 2, first[4], top_net)
    sketch.box("m1", last[0], RING, last[1], last[3])
    model, (left_net, right_net, _), params = devices["XRPC"]
    first, last = resistor_bank(sketch, params, high_units, bank_x, bank_high + 0.61, False)
    for pad, net in ((first, left_net), (last, right_net)):
        middle = (pad[0] + pad[1]) / 2
        sketch.stack(middle, (pad[2] + pad[3]) / 2)
        sketch.drop(middle, (pad[2] + pad[3]) / 2, net)
    bank_right = bank_x + max(low_units, high_units) * RES_PITCH
    high_top = bank_high + 0.61 + um(params["l"]) / high_units + 0.43

    # the sense filter: XAR's rhigh units as long as XRNC's, both ends up to the channel, beside the banks
    model, (start, end, _), params = devices["XAR"]
    filter_units = 2 * math.ceil(um(params["l"]) / (2 * (low_top - bank_low - 0.43)))
    filter_x = bank_right + 0.8
    pads = resistor_bank(sketch, params, filter_units, filter_x, bank_low, True, pcell="rhigh")
    for pad, net in zip(pads, (start, end)):
        sketch.rise((pad[0] + pad[1]) / 2, pad[4], net)
    filter_right = filter_x + filter_units * RES_PITCH

    # XAF over the filter bank, its top plate on ADAPT_SLOW and its bottom plate on the ring's VSS
    model, (net, _), params = devices["XAF"]
    side = um(params["w"]) + 1.2
    via_x = filter_right + 1.0
    plate_x = via_x - 0.82 - 0.6 - side
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, plate_x, 0, anchor="m5")
    top_plate, bottom_plate = layer_box("tm1"), layer_box("m5")
    track = sketch.tracks[net]
    plate_via(sketch, "Metal2", "TopMetal1", via_x, track, 2, 2)
    sketch.taps[net].append(via_x)
    sketch.box("tm1", top_plate.right - 1.0, track - 0.82, via_x + 0.82, track + 0.82)
    for step in range(4):
        plate_via(sketch, "Metal1", "Metal5", snap(plate_x + 3 + step * (side - 6) / 3), RING / 2, 3, 1)

    close_channel(sketch, ports)

    # substrate ring
    width = via_x + 0.82 + 1.2
    height = max(well_top, high_top + 0.61, bottom_plate.top + 0.3) + 0.8 + RING
    ring(sketch, 0, 0, width, height)
    sketch.label("m1", "VSS", RING + 0.5, 0, RING + 1.5, RING)

    return sketch.finish()


def draw_refbuf():
    devices = read_netlist("refbuf")
    sketch = Sketch("refbuf")

    track_nets = ["VSS", "VNS", "N1", "N2", "INJ", "VNC", "VBUF", "VPC", "P2", "P1", "FB", "VREF", "RANGE_HIGH",
                  "RANGE_LOW", "TAIL_HIGH", "TAIL", "NADP", "PBIAS", "BIAS_OK", "HOLD", "RAMP", "VIN"]
    ports = ["VREF", "INJ", "VBUF", "FB", "PBIAS", "NADP", "RANGE_HIGH", "BIAS_OK"]

    # rows, the pair and the mirror common-centroid, the cascodes side by side
    nmos_fingers = (common_centroid(devices, "XMN3", "XMN4", "VSS") + fingers(devices, "XMN5")
                    + fingers(devices, "XMN6") + fingers(devices, "XMB1") + fingers(devices, "XRI")
                    + fingers(devices, "XSN") + fingers(devices, "XSR"))
    supply_fingers = (mirrored(devices, ["XMT", "XMTH", "XMA", "XMAH"], "VIN") + fingers(devices, "XTS")
                      + fingers(devices, "XRP") + fingers(devices, "XMB0") + fingers(devices, "XSP")
                      + fingers(devices, "XSC"))
    tail_fingers = (common_centroid(devices, "XM1", "XM2", "TAIL") + fingers(devices, "XMC1")
                    + fingers(devices, "XMC2") + fingers(devices, "XMS"))

    # An even unit count puts both ends of each resistor and the VPC joint at the top of the bank.
    units = {name: 2 * max(1, round(um(devices[name][2]["l"]) / (2 * RES_UNIT))) for name in ("XRB1", "XRB2")}
    bank_top = max(um(devices[name][2]["l"]) / count for name, count in units.items()) + 0.43

    # vertical plan, from the ring up
    bank_low = RING + 1.6
    tallest = max(um(finger[4]["w"]) for finger in nmos_fingers)
    channel = max(bank_low + bank_top, RING + 1.2 + tallest + 0.4) + 0.7
    nmos_top = channel - 1.1
    for index, net in enumerate(track_nets):
        sketch.tracks[net] = channel + index * TRACK_PITCH
    channel_top = channel + (len(track_nets) - 1) * TRACK_PITCH
    pmos_base = channel_top + 1.1
    pmos_top = pmos_base + max(um(finger[4]["w"]) for finger in supply_fingers + tail_fingers)
    rail = pmos_top + 0.9
    height = rail + 0.5 + 0.8 + RING

    nmos_right = mixed_nmos_row(sketch, nmos_fingers, RING + 1.6, nmos_top)

    # PMOS row in two wells: the tail row, the range switch and XMB0 on VIN, the pair and its cascodes on TAIL
    supply_left = RING + 1.6
    supply_right = mixed_pmos_row(sketch, supply_fingers, supply_left, pmos_base, "VIN", rail)
    tail_left = supply_right + WELL_SPACE + 0.8
    tail_right = pmos_row(sketch, tail_fingers, tail_left, pmos_base, "TAIL", rail)
    for left, right in ((supply_left, supply_right), (tail_left, tail_right)):
        well(sketch, left - 0.8, right, pmos_base - 0.6, rail)
        sketch.box("psd", left - 0.18, pmos_base - 0.3, right - GAP + 0.18, pmos_top + 0.3)
    sketch.label("m1", "VIN", supply_left - 0.4, rail - 0.3, supply_left + 0.6, rail + 0.3)
    for left, net in ((supply_left, "VIN"), (tail_left, "TAIL")):
        sketch.stack(left - 0.2, rail)
        sketch.drop(left - 0.2, rail, net)

    # XRB1 then XRB2, right of the NMOS row
    bank_x = nmos_right + 1.0
    upper = resistor_bank(sketch, devices["XRB1"][2], units["XRB1"], bank_x, bank_low, True)
    lower = resistor_bank(sketch, devices["XRB2"][2], units["XRB2"], bank_x + units["XRB1"] * RES_PITCH,
                          bank_low, True)
    joint, start = upper[1], lower[0]
    sketch.box("m1", joint[0], min(joint[4], start[4]), start[1], max(joint[5], start[5]))
    for pad, net in ((upper[0], "VNS"), (joint, "VPC"), (lower[1], "VSS")):
        sketch.rise((pad[0] + pad[1]) / 2, pad[4], net)
    bank_right = bank_x + (units["XRB1"] + units["XRB2"]) * RES_PITCH

    # XCR right of the rows, its bottom plate on the lower ring
    # A via stack to a top plate is as wide as two tracks, so the neighbours of its track must end before it.
    params = devices["XCR"][2]
    ramp = sketch.tracks["RAMP"]
    index = track_nets.index("RAMP")
    neighbours = [tap for net in track_nets[index - 1:index + 2:2] for tap in sketch.taps.get(net, [])]
    ramp_x = max([tail_right + 0.4] + [tap + 1.0 for tap in neighbours])
    plate_via(sketch, "Metal2", "TopMetal1", ramp_x, ramp, 2, 2)
    sketch.taps["RAMP"].append(ramp_x)
    side = um(params["w"]) + 1.2
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, ramp_x + 0.95, 0, anchor="m5")
    top_plate, bottom_plate = layer_box("tm1"), layer_box("m5")
    sketch.box("tm1", ramp_x - 0.82, ramp - 0.82, top_plate.left + 1.0, ramp + 0.82)
    for step in range(4):
        plate_via(sketch, "Metal1", "Metal5", snap(ramp_x + 0.95 + 3 + step * (side - 6) / 3), RING / 2, 3, 1)

    # XCL on the right ring, over the end of the bank, reached by the VBUF track under XCR
    # The VBUF stack keeps TopMetal1's 1.64 um from XCR's top plate.
    params = devices["XCL"][2]
    vbuf = sketch.tracks["VBUF"]
    index = track_nets.index("VBUF")
    neighbours = [tap for net in track_nets[index - 1:index + 2:2] for tap in sketch.taps.get(net, [])]
    stack_x = max([bottom_plate.right + 1.9] + [tap + 1.0 for tap in neighbours])
    sketch.device("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                  stack_x - 0.82, vbuf - 0.82)
    sketch.taps["VBUF"].append(stack_x)
    plate = um(params["w"]) + 1.2, um(params["l"]) + 1.2
    width = max(stack_x + 0.35 + 0.6 + plate[0], bank_right + 1.2)
    plate_x = width - plate[0]
    plate_y = min(max(vbuf - plate[1] / 2, 0), height - plate[1])
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, plate_x, plate_y, anchor="m5")
    top_plate = layer_box("tm1")
    sketch.box("tm1", stack_x - 0.82, vbuf - 0.82, top_plate.left + 1.0, vbuf + 0.82)
    for step in range(3):
        y = plate_y + 1.0 + step * (plate[1] - 2.0) / 2
        sketch.device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 3},
                      width - RING / 2 - 0.105, y - 0.5)

    close_channel(sketch, ports)

    ring(sketch, 0, 0, width, height)
    sketch.label("m1", "VSS", RING + 0.5, 0, RING + 1.5, RING)

    return sketch.finish()


def draw_ripple_amp():
    devices = read_netlist("ripple_amp")
    sketch = Sketch("ripple_amp")

    # INJ between the return devices and VSS, away from VIN, which would couple straight into the injection
    track_nets = ["INJ", "VSS", "REP", "REP_CASC", "RIP_CASC", "RIP3", "REP3", "RIP2", "REP2", "RIP1", "REP1",
                  "PCAS", "VIN", "NBIAS", "VBR"]
    ports = ["INJ", "PCAS", "NBIAS", "VBR"]

    # The transconductor and the replica share one centroid level by level, the cascodes likewise.
    stack = [finger for level in range(1, 5) for finger in around(devices, f"XRIP{level}", f"XREP{level}")]
    model, _, _, _, params = stack[0]
    end = (model, "VIN", "VIN", "VIN", params)
    pmos_fingers = [end] + stack + [end] + around(devices, "XRIPC", "XREPC")

    # return diode centred among the return devices, dummies on VSS at the ends
    returns = [fingers(devices, f"XRET{index}")[0] for index in range(1, 5)]
    model, _, _, _, params = returns[0]
    end = (model, "VSS", "VSS", "VSS", params)
    return_fingers = [end] + returns[:2] + fingers(devices, "XRD") + returns[2:] + [end]

    # vertical plan, from the ring up
    tallest = max(um(devices["XRCAP"][2]["w"]), um(devices["XRD"][2]["l"]) + 0.68)
    channel = RING + 1.2 + tallest + 0.4 + 0.7
    nmos_top = channel - 1.1
    for index, net in enumerate(track_nets):
        sketch.tracks[net] = channel + index * TRACK_PITCH
    channel_top = channel + (len(track_nets) - 1) * TRACK_PITCH
    pmos_base = channel_top + 1.1
    pmos_top = pmos_base + max(um(finger[4]["w"]) for finger in pmos_fingers)
    rail = pmos_top + 0.9
    height = rail + 0.5 + 0.8 + RING

    # NMOS row, then the MOS capacitor upright
    x = long_nmos_row(sketch, return_fingers, RING + 1.6, nmos_top)
    nmos_right = nmos_row(sketch, fingers(devices, "XRCAP"), x, nmos_top)

    # PMOS row in one well on VIN, dummy gates on the VIN track
    pmos_left = RING + 1.6
    pmos_right = pmos_row(sketch, pmos_fingers, pmos_left, pmos_base, "VIN", rail)
    well(sketch, pmos_left - 0.8, pmos_right, pmos_base - 0.6, rail)
    sketch.box("psd", pmos_left - 0.18, pmos_base - 0.3, pmos_right - GAP + 0.18, pmos_top + 0.3)
    sketch.label("m1", "VIN", pmos_left - 0.4, rail - 0.3, pmos_left + 0.6, rail + 0.3)
    sketch.stack(pmos_left - 0.2, rail)
    sketch.drop(pmos_left - 0.2, rail, "VIN")

    # NBIAS has no device here, so it is only a labelled stub
    sketch.taps["NBIAS"] = [RING + 1.0]

    # XCBR in the lower right corner, its top plate reached from the end of the VBR track
    # The via stack to the top plate is as wide as two tracks, so the VBR track's neighbour must end before it.
    params = devices["XCBR"][2]
    vbr = sketch.tracks["VBR"]
    index = track_nets.index("VBR")
    neighbours = [tap for net in track_nets[index - 1:index + 2:2] for tap in sketch.taps.get(net, [])]
    stack_x = max([pmos_right + 0.4] + [tap + 1.0 for tap in neighbours])
    sketch.device("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                  stack_x - 0.82, vbr - 0.82)
    sketch.taps["VBR"].append(stack_x)
    plate = um(params["w"]) + 1.2, um(params["l"]) + 1.2
    width = max(stack_x + 2.0, nmos_right + 1.2)
    plate_x = width - plate[0]
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, plate_x, 0, anchor="m5")
    top_plate = layer_box("tm1")
    sketch.box("tm1", stack_x - 0.82, top_plate.top - 1.0, stack_x + 0.82, vbr + 0.82)
    for step in range(3):
        y = 1.0 + step * (plate[1] - 2.0) / 2
        sketch.device("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 3},
                      width - RING / 2 - 0.105, y - 0.5)

    close_channel(sketch, ports)

    ring(sketch, 0, 0, width, height)
    sketch.label("m1", "VSS", RING + 0.5, 0, RING + 1.5, RING)

    return sketch.finish()


# poly tab that carries a short device's gate contact past its drain
GATE_TAB = 0.6


def short_nmos(sketch, finger, x, top):
    """An NMOS too short for three stubs side by side, with its gate contact moved past the drain.

    Returns the x of the next finger.
    """
    model, drain, gate, source, params = finger
    layer_box = sketch.device("nmos", {"w": params["w"], "l": params["l"], "ng": "1"},
                              x, top - max(um(params["w"]), 0.3), anchor="activ")
    active, poly = layer_box("activ"), layer_box("poly")
    contact = (active.right + 0.45, active.top + 0.425)
    sketch.box("poly", poly.left, active.top, poly.right, active.top + 0.6)
    sketch.box("poly", poly.left, active.top + 0.25, contact[0] + 0.15, active.top + 0.6)
    sketch.square("cont", *contact, 0.16)
    for side, net in ((active.left + 0.15, source), (active.right - 0.15, drain)):
        if net == "VSS":
            sketch.box("m1", side - 0.08, RING, side + 0.08, active.bottom + 0.1)
        else:
            sketch.rise(side, active.top - 0.1, net)
    sketch.rise(contact[0], contact[1] - 0.13, gate)
    return active.right + GATE_TAB + GAP


def short_pmos(sketch, finger, x, base, rail_net, rail):
    """The PMOS counterpart of short_nmos, with its gate toward the channel."""
    model, drain, gate, source, params = finger
    layer_box = sketch.device("pmos", {"w": params["w"], "l": params["l"], "ng": "1"}, x, base, anchor="activ")
    active, poly = layer_box("activ"), layer_box("poly")
    contact = (active.right + 0.45, active.bottom - 0.425)
    sketch.box("poly", poly.left, active.bottom - 0.6, poly.right, active.bottom)
    sketch.box("poly", poly.left, active.bottom - 0.6, contact[0] + 0.15, active.bottom - 0.25)
    sketch.square("cont", *contact, 0.16)
    for side, net in ((active.left + 0.15, source), (active.right - 0.15, drain)):
        if net == rail_net:
            sketch.box("m1", side - 0.08, active.top - 0.1, side + 0.08, rail)
        else:
            sketch.stack(side, active.bottom + 0.2)
            sketch.drop(side, active.bottom + 0.2, net)
    sketch.stack(*contact)
    sketch.drop(*contact, gate)
    return active.right + GATE_TAB + GAP


def is_short(finger):
    return um(finger[4]["l"]) < 0.3


def mixed_nmos_row(sketch, row, x, top):
    """nmos_row that also takes short fingers."""
    for finger in row:
        x = short_nmos(sketch, finger, x, top) if is_short(finger) else nmos_row(sketch, [finger], x, top)
    return x


def mixed_pmos_row(sketch, row, x, base, rail_net, rail):
    """pmos_row that also takes short fingers."""
    for finger in row:
        if is_short(finger):
            x = short_pmos(sketch, finger, x, base, rail_net, rail)
        else:
            x = pmos_row(sketch, [finger], x, base, rail_net, rail)
    return x


def row_span(row):
    """Length that mixed_nmos_row or mixed_pmos_row takes for these fingers."""
    return sum(um(finger[4]["l"]) + 0.68 + GAP + (GATE_TAB if is_short(finger) else 0) for finger in row)


def interleave(first, second):
    """Two equal lists of fingers as ABBA ABBA ..."""
    first, second = list(first), list(second)
    if len(first) != len(second) or len(first) % 2:
        raise ValueError("ABBA needs two equal and even finger counts")
    return [first.pop() if letter == "A" else second.pop() for letter in "ABBA" * (len(first) // 2)]


def dummy(finger, net):
    return (finger[0], net, net, net, finger[4])


def plate_via(sketch, bottom, top, x, y, columns=1, rows=1):
    """Via stack centred on (x, y)."""
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    box = bounds(kit_cell("via_stack", params))
    sketch.device("via_stack", params, x - (box.right - box.left) / 2, y - (box.top - box.bottom) / 2)


def compensation_capacitor(sketch, devices, name, x):
    """A MIM from its top plate's track, reached at x, to VOUT on its bottom plate. Returns the bottom plate."""
    _, (net, _), params = devices[name]
    track = sketch.tracks[net]
    plate_via(sketch, "Metal2", "TopMetal1", x, track, 2, 2)
    sketch.taps[net].append(x)
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, x + 0.95, 0.3, anchor="m5")
    top_plate, bottom_plate = layer_box("tm1"), layer_box("m5")
    sketch.box("tm1", x - 0.82, track - 0.82, top_plate.left + 1.0, track + 0.82)
    plate_via(sketch, "Metal2", "Metal5", bottom_plate.left + 0.45, sketch.tracks["VOUT"], 2, 2)
    sketch.taps.setdefault("VOUT", []).append(bottom_plate.left + 0.45)
    return bottom_plate


def draw_error_amp():
    devices = read_netlist("error_amp")
    sketch = Sketch("error_amp")

    # GATE and the folding nodes sit next to the NMOS row and the load nets next to the PMOS row, which keeps
    # the stubs that run side by side with theirs short.
    track_nets = ["GATE", "NBIAS", "BOOST_OUT_GATE", "BOOST_IN_GATE", "FOLD_OUT", "VSS", "FOLD_IN", "SINK_LEG_OUT",
                  "SINK_LEG_IN", "SINK_OUT_A1", "SINK_IN_A1", "SINK_OUT_B1", "BOOST_IN_DRIVE", "SINK_IN_B1",
                  "SINK_OUT_A2", "BOOST_OUT_DRIVE", "SINK_IN_A2", "SINK_OUT_B2", "SINK_IN_B2", "SINK_ON", "TAIL_ON",
                  "DAMP", "DMID", "CC_SW", "RANGE_LOW", "VOUT", "RANGE_HIGH", "SHIFT_IN", "SHIFT_OUT", "PBIAS",
                  "VIN", "TAIL_LEG", "TAIL", "FB", "VBUF", "BIAS_OK", "DISCHARGE", "MIRROR", "PCAS", "LOAD_IN", "LOAD_OUT", "NCAS"]
    ports = ["VBUF", "FB", "GATE", "VOUT", "RANGE_HIGH", "BIAS_OK", "PBIAS", "NBIAS", "NCAS", "PCAS",
             "BOOST_IN_DRIVE", "BOOST_IN_GATE", "BOOST_OUT_DRIVE", "BOOST_OUT_GATE"]

    def split(name, count=None):
        return fingers(devices, name, count)

    # folding sinks, each stage ABBA, the main legs between their own dummies
    # The main legs have three fingers a side in the netlist. Two of the same total width make ABBA possible.
    legs = [interleave(split(f"XS1B{stage}"), split(f"XS2B{stage}")) for stage in (3, 2, 1)]
    mains = [interleave(split(f"XS1A{stage}", 2), split(f"XS2A{stage}", 2)) for stage in (3, 2, 1)]
    sinks = ([dummy(legs[0][0], "VSS")] + sum(legs, []) + [dummy(mains[0][0], "VSS")] + sum(mains, [])
             + [dummy(mains[0][0], "VSS")])

    # The soft-switch MOS capacitors are drawn as one finger each, which halves their length in the row.
    switch_fingers = split("XSC", 1) + split("XTC", 1) + split("XRI1") + split("XB1") + split("XB2")
    cascode_fingers = (split("XSS1") + split("XSS2") + split("XC1") + split("XC2") + split("XCS") + split("XCSG")
                       + split("XDSN") + split("XDN") + split("XDV"))

    # PMOS wells, left to right
    wells = [
        ("VIN", split("XBL1") + split("XBL2") + split("XFS1") + split("XFS2") + split("XT1") + split("XT2")
         + split("XTS") + split("XRI2") + [dummy(split("XL1")[0], "VIN")] + interleave(split("XL1"), split("XL2"))
         + [dummy(split("XL1")[0], "VIN")]),
        ("SHIFT_IN", split("XF1")),
        ("SHIFT_OUT", split("XF2")),
        ("TAIL", common_centroid(devices, "XM1", "XM2", "TAIL")),
        ("VIN", split("XLC1") + split("XLC2") + split("XOFF") + split("XDSP") + split("XDP")),
    ]

    # rhigh banks with both ends up, units as long as the NMOS row is tall
    tallest = max(um(finger[4]["w"]) for finger in switch_fingers + sinks + cascode_fingers)
    bank_low = RING + 1.6
    units = 2 * math.ceil(um(devices["XSR"][2]["l"]) / (2 * (tallest - 0.43)))
    unit_length = um(devices["XSR"][2]["l"]) / units

    # vertical plan, from the ring up
    channel = max(bank_low + unit_length + 0.43, RING + 1.2 + tallest + 0.4) + 0.7
    nmos_top = channel - 1.1
    for index, net in enumerate(track_nets):
        sketch.tracks[net] = channel + index * TRACK_PITCH
    channel_top = channel + (len(track_nets) - 1) * TRACK_PITCH
    pmos_base = channel_top + 1.1
    pmos_top = pmos_base + max(um(finger[4]["w"]) for _, row in wells for finger in row)
    rail = pmos_top + 0.9

    # booster capacitors over the rhigh banks at the left, their VSS plates on the ring
    booster_caps = {"XBC1": "BOOST_IN_DRIVE", "XBC2": "BOOST_OUT_DRIVE"}
    side = um(devices["XBC1"][2]["w"]) + 1.2
    first_via = RING + 1.2
    plate_x = first_via + 0.95
    for index, (name, net) in enumerate(booster_caps.items()):
        params = devices[name][2]
        layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, plate_x, 0, anchor="m5")
        top_plate = layer_box("tm1")
        via_x = first_via if index == 0 else plate_x + side + 0.95
        y = sketch.tracks[net]
        plate_via(sketch, "Metal2", "TopMetal1", via_x, y, 2, 2)
        sketch.taps[net] = [via_x]
        if index == 0:
            sketch.box("tm1", via_x - 0.82, y - 0.82, top_plate.left + 1.0, y + 0.82)
        else:
            sketch.box("tm1", top_plate.right - 1.0, y - 0.82, via_x + 0.82, y + 0.82)
        for step in range(4):
            plate_via(sketch, "Metal1", "Metal5", plate_x + 3 + step * (side - 6) / 3, RING / 2, 3, 1)
        plate_x += side + 0.6
    rows_left = plate_x - 0.6 + 0.95 + 0.82 + 1.2

    # XSR and XTR under the capacitors
    bank_x = first_via + 2.0
    for name in ("XSR", "XTR"):
        model, (start, end, _), params = devices[name]
        pads = resistor_bank(sketch, params, units, bank_x, bank_low, True, pcell="rhigh")
        for pad, net in zip(pads, (start, end)):
            sketch.rise((pad[0] + pad[1]) / 2, pad[4], net)
        bank_x += units * RES_PITCH + 0.8

    # NMOS row: switches, folding sinks, cascodes
    x = mixed_nmos_row(sketch, switch_fingers, rows_left, nmos_top)
    ground = x - GAP / 2
    sketch.box("m1", ground - 0.08, RING, ground + 0.08, sketch.tracks["VSS"])
    sketch.via1(ground, sketch.tracks["VSS"])
    sketch.taps.setdefault("VSS", []).append(ground)
    x = mixed_nmos_row(sketch, sinks, x, nmos_top)
    cascodes_left = x
    x = mixed_nmos_row(sketch, cascode_fingers, x, nmos_top)
    cascodes_right = x

    # gate damping resistors, turned at the end of the row
    for name in ("XRD1", "XRD2"):
        model, (first, second, _), params = devices[name]
        layer_box = sketch.device("rppd", {"w": params["w"], "l": params["l"], "b": "0"},
                                  x + 0.4, nmos_top - 1.4, rotation=90)
        metal = layer_box("m1")
        sketch.rise(metal.left + 0.15, metal.top, first)
        sketch.rise(metal.right - 0.15, metal.top, second)
        x = metal.right + GAP
    nmos_right = metal.right

    # PMOS row, placed so the load cascodes end over the NMOS cascodes
    span = sum(row_span(row) for _, row in wells) + (len(wells) - 1) * (WELL_SPACE + 0.8)
    x = max(rows_left, cascodes_right - span)
    vin_strips = []
    for index, (net, row) in enumerate(wells):
        left = x
        right = mixed_pmos_row(sketch, row, left, pmos_base, net, rail)
        well(sketch, left - 0.8, right, pmos_base - 0.6, rail)
        sketch.box("psd", left - 0.18, pmos_base - 0.3, right - GAP + 0.18, pmos_top + 0.3)
        if net == "VIN":
            vin_strips.append((left - 0.4, right - 0.4))
        if index == 0 or net != "VIN":
            sketch.stack(left - 0.2, rail)
            sketch.drop(left - 0.2, rail, net)
        x = right + WELL_SPACE + 0.8
    pmos_right = right

    # Cc into the fold node, then the high range's share on CC_SW
    compensation = compensation_capacitor(sketch, devices, "XCC", max(nmos_right, pmos_right) + 1.0 + 0.82)
    bottom_plate = compensation_capacitor(sketch, devices, "XCC2", compensation.right + 1.8)

    # DAMP into XCD, whose bottom plate is VIN
    damp = sketch.tracks["DAMP"]
    damp_x = bottom_plate.right + 1.8
    plate_via(sketch, "Metal2", "TopMetal1", damp_x, damp, 2, 2)
    sketch.taps["DAMP"].append(damp_x)
    params = devices["XCD"][2]
    side = um(params["w"]) + 1.2
    layer_box = sketch.device("cmim", {"w": params["w"], "l": params["l"]}, damp_x + 0.95,
                              max(0.3, rail + 1.6 - side), anchor="m5")
    top_plate = layer_box("tm1")
    damping_plate = layer_box("m5")
    sketch.box("tm1", damp_x - 0.82, damp - 0.82, top_plate.left + 1.0, damp + 0.82)

    # VIN bus above the strips, on to the XCD bottom plate
    bus = rail + 0.8
    for left, right in vin_strips:
        sketch.box("m1", left, rail, right, bus + 0.15)
    sketch.box("m1", vin_strips[0][0], bus - 0.15, damping_plate.left + 0.6, bus + 0.15)
    plate_via(sketch, "Metal1", "Metal5", damping_plate.left + 0.3, bus, 1, 3)
    sketch.label("m1", "VIN", vin_strips[0][0], rail - 0.3, vin_strips[0][0] + 1.0, rail + 0.3)

    # NCAS has no device inside the cell, so its port is a short labelled piece of track
    sketch.taps["NCAS"] = [rows_left + 1.0]

    sketch.draw_tracks(ports, math.inf)

    width = damping_plate.right + 0.3
    height = max(rail + 0.5 + 0.8 + RING, compensation.top + 0.3)
    ring(sketch, 0, 0, width, height)
    sketch.label("m1", "VSS", RING + 0.5, 0, RING + 1.5, RING)

    return sketch.finish()


CELLS = {"bias_gen": draw_bias_gen, "ripple_amp": draw_ripple_amp, "refbuf": draw_refbuf, "error_amp": draw_error_amp}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(OUT / f"{name}.gds")
        box = bounds(cell)
        print(f"{name}: {box.right - box.left:.2f} x {box.top - box.bottom:.2f} um")


if __name__ == "__main__":
    main()
