import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "rz_core.gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
METAL3 = (30, 0)
VIA2 = (29, 0)
METAL4 = (50, 0)
VIA3 = (49, 0)
METAL5 = (67, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
DROPPED = {(40, 0), (63, 0)}  # substrate marker and device text of the PCells

PITCH = 0.5  # track pitch
GAP = 1.0  # active to active between devices

library = gdstk.Library("hairzdac", unit=1e-6, precision=1e-9)
CELLS = {}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


# PCELLS
def pcell(kind, **params):
    name = f"{kind}_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in CELLS:
        return CELLS[name]
    PCELLS.mkdir(parents=True, exist_ok=True)
    path = PCELLS / f"{name}.gds"
    pairs = [f"{key}={value}" for key, value in params.items()]
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "layout" / "pcells.py"), name, kind, *pairs, str(path)], check=True)
    drawn = gdstk.read_gds(str(path))[name]
    cell = gdstk.Cell(name)
    # Pin shapes and texts of the PCells are dropped, so that only the top cell names nets.
    cell.add(*[polygon for polygon in drawn.polygons if polygon.datatype == 0 and (polygon.layer, polygon.datatype) not in DROPPED])
    library.add(cell)
    CELLS[name] = cell
    return cell


class Device:
    def __init__(self, parent, cell, x, y):
        self.parent = parent
        parent.add(gdstk.Reference(cell, (x, y)))
        metal = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL1]
        poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
        active = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.strips = sorted({round(x + (a[0] + b[0]) / 2, 3) for a, b in metal})
        self.fingers = sorted({(round(x + a[0], 3), round(x + b[0], 3)) for a, b in poly})
        self.x0 = x + min(a[0] for a, b in active)
        self.x1 = x + max(b[0] for a, b in active)
        self.y0 = y
        self.y1 = y + max(b[1] for a, b in metal)

    def strip(self, index, side):
        x = self.strips[index]
        y = self.y1 - 0.15 if side > 0 else self.y0 + 0.15
        box(self.parent, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square(self.parent, VIA1, x, y, 0.095)
        return x, y

    def gate(self, side, via=True):
        # The Metal1 strap runs out past the last strip, so its via clears the strips' vias.
        edge = self.y1 if side > 0 else self.y0
        centres = [(a + b) / 2 for a, b in self.fingers]
        near, far = edge + side * 0.16, edge + side * 0.56
        box(self.parent, GATPOLY, min(self.fingers[0][0], centres[0] - 0.15), near, max(self.fingers[-1][1], centres[-1] + 0.15), far)
        middle = edge + side * 0.36
        for centre in centres:
            square(self.parent, CONT, centre, middle, 0.08)
        x = self.strips[-1] + 0.55
        box(self.parent, METAL1, centres[0] - 0.13, middle - 0.13, x + 0.15, middle + 0.13)
        if via:
            square(self.parent, VIA1, x, middle, 0.095)
        return x, middle

    def rail(self, index, y):
        x = self.strips[index]
        box(self.parent, METAL1, x - 0.08, y, x + 0.08, (self.y0 + self.y1) / 2)


# ROUTING
def up(cell, point, y):
    x, start = point
    box(cell, METAL2, x - 0.1, start - 0.145, x + 0.1, y + 0.145)
    square(cell, VIA2, x, y, 0.095)


def down(cell, point, y):
    x, start = point
    box(cell, METAL2, x - 0.13, start - 0.28, x + 0.13, start + 0.28)
    square(cell, VIA2, x, start, 0.095)
    box(cell, METAL3, x - 0.13, start - 0.28, x + 0.13, start + 0.28)
    square(cell, VIA3, x, start, 0.095)
    box(cell, METAL4, x - 0.1, y - 0.145, x + 0.1, start + 0.145)
    square(cell, VIA3, x, y, 0.095)


def track(cell, y, x0, x1):
    box(cell, METAL3, x0 - 0.15, y - 0.1, x1 + 0.15, y + 0.1)


class Channel:
    # one Metal3 track a net, Metal2 from below, Metal4 from above
    def __init__(self, cell, nets, y):
        self.cell = cell
        self.y = {net: y + index * PITCH for index, net in enumerate(nets)}
        self.span = {net: [] for net in nets}

    def below(self, net, point):
        up(self.cell, point, self.y[net])
        self.span[net].append(point[0])

    def above(self, net, point):
        down(self.cell, point, self.y[net])
        self.span[net].append(point[0])

    def reach(self, net, x):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            track(self.cell, self.y[net], min(xs), max(xs))

    def middle(self, net):
        return (min(self.span[net]) + max(self.span[net])) / 2, self.y[net]


def tap(cell, x0, x1, y, kind):
    box(cell, ACTIV, x0, y, x1, y + 0.5)
    if kind == "p":
        box(cell, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.6)
    box(cell, METAL1, x0, y + 0.02, x1, y + 0.48)
    count = int((x1 - x0 - 0.3) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for index in range(count):
        square(cell, CONT, start + index * 0.5, y + 0.25, 0.08)


def label(cell, layer, net, x, y):
    square(cell, (layer[0], 2), x, y, 0.095)
    cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=25))


# DRIVER
NMOS_ROW = [  # name, kind, w, l, ng, drain, gate, source
    ("invert_n", "nmos", "2u", "0.13u", 1, "phase_b", "phase", "gnd"),
    ("ground_arm", "nmos", "16u", "0.13u", 2, "ground_mid", "phase_b", "gnd"),
    ("set_pull", "nmosHV", "16u", "0.45u", 2, "set_mid", "phase", "gnd"),
    ("set_arm", "nmosHV", "4u", "0.45u", 1, "set_b", "off", "set_mid"),
    ("reset", "nmosHV", "32u", "0.45u", 4, "on", "phase_b", "gnd"),
    ("transfer_n", "nmosHV", "3u", "0.45u", 1, "transfer_off", "on", "gnd"),
    ("off_n", "nmosHV", "4u", "0.45u", 1, "off", "on", "gnd"),
    ("late1_n", "nmosHV", "1u", "0.45u", 1, "late_b", "off", "gnd"),
    ("late2_n", "nmosHV", "4u", "0.45u", 1, "late", "late_b", "gnd"),
    ("discharge", "nmosHV", "20u", "0.45u", 2, "gate", "off", "gnd"),
    ("ground", "nmosHV", "32u", "0.45u", 4, "bottom", "late", "ground_mid"),
    ("link", "nmosHV", "64u", "0.45u", 8, "bottom", "on", "source"),
    ("link_keep", "nmosHV", "12u", "0.45u", 2, "bottom", "late_b", "source"),
]
PMOS_ROW = [  # name, kind, w, l, ng, drain, gate, source
    ("invert_p", "pmos", "4u", "0.13u", 1, "phase_b", "phase", "dvdd"),
    ("set_restore", "pmosHV", "2u", "0.4u", 1, "set_b", "off", "vdrv"),
    ("set_keep", "pmosHV", "0.5u", "2u", 1, "set_b", "gnd", "vdrv"),
    ("set", "pmosHV", "12u", "0.4u", 1, "on", "set_b", "vdrv"),
    ("hold", "pmosHV", "0.5u", "0.4u", 1, "on", "off", "vdrv"),
    ("transfer_p", "pmosHV", "8u", "0.45u", 1, "transfer_off", "on", "vdrv"),
    ("off_p", "pmosHV", "12u", "0.45u", 1, "off", "on", "vdrv"),
    ("late1_p", "pmosHV", "6u", "0.45u", 1, "late_b", "off", "vdrv"),
    ("late2_p", "pmosHV", "4u", "0.45u", 1, "late", "late_b", "vdrv"),
    ("charge", "pmosHV", "40u", "0.4u", 4, "vboot", "gate", "top"),
    ("transfer", "pmosHV", "30u", "0.4u", 2, "gate", "transfer_off", "top"),
]
WELLS = {"invert_p": "dvdd", "charge": "top", "transfer": "top"}  # every other PMOS sits in the vdrv well
PORTS = ["phase", "gate", "source", "dvdd", "vdrv", "vboot", "gnd"]
DRIVER_NETS = PORTS + ["phase_b", "set_b", "set_mid", "off", "on", "transfer_off", "late_b", "late", "ground_mid", "bottom", "top"]
TRACKS_Y = 13.2  # first driver track, above the 12 um ground device
PMOS_Y = TRACKS_Y + len(DRIVER_NETS) * PITCH + 1.2
CAP_W, CAP_L = 73.0, 36.5  # MIM drawn long in x, so that it ends below the axis
CAP_X = -4.5 - CAP_W  # MIM lower left corner, left of the rows


def driver():
    cell = gdstk.Cell("rz_driver")
    library.add(cell)
    channel = Channel(cell, DRIVER_NETS, TRACKS_Y)

    # NMOS ROW
    x, lv_end, hv_start = 0.0, None, None
    nmos = []
    for name, kind, w, l, ng, drain, gate, source in NMOS_ROW:
        if kind == "nmosHV" and hv_start is None:
            lv_end, hv_start = x - GAP, x + 1.5
            x = hv_start + 0.8
        device = Device(cell, pcell(kind, w=w, l=l, ng=ng), x, 0.0)
        nmos.append((device, drain, gate, source))
        x = device.x1 + GAP
    nmos_end = x - GAP
    for device, drain, gate, source in nmos:
        channel.below(gate, device.gate(+1))
        for index in range(len(device.strips)):
            net = source if index % 2 == 0 else drain
            if net == "gnd":
                device.rail(index, -1.05)
            else:
                channel.below(net, device.strip(index, +1))
    channel.below("gnd", nmos[1][0].strip(0, +1))
    tap(cell, -0.3, lv_end + 0.3, -1.3, "p")
    tap(cell, hv_start + 0.3, nmos_end + 0.3, -1.3, "p")
    box(cell, METAL1, -0.3, -1.28, nmos_end + 0.3, -0.82)
    box(cell, THICKOX, hv_start, -1.9, nmos_end + 1.0, max(d.y1 for d, *_ in nmos) + 0.9)

    # PMOS ROW
    x, groups, pmos = 0.0, {}, []
    for name, kind, w, l, ng, drain, gate, source in PMOS_ROW:
        well = WELLS.get(name, "vdrv")
        if groups and well not in groups:
            x += 1.8 + 2 * 0.62
        device = Device(cell, pcell(kind, w=w, l=l, ng=ng), x, PMOS_Y)
        groups.setdefault(well, []).append(device)
        pmos.append((device, drain, gate, source, well))
        x = device.x1 + GAP
    rails = {}
    for well, devices in groups.items():
        x0, x1 = devices[0].x0 - 0.3, devices[-1].x1 + 0.3
        rails[well] = max(d.y1 for d in devices) + 0.9
        tap(cell, x0, x1, rails[well], "n")
        margin = 0.31 if well == "dvdd" else 0.62
        box(cell, NWELL, x0 - margin, PMOS_Y - 0.62, x1 + margin, rails[well] + 0.5 + margin)
        if well != "dvdd":
            box(cell, THICKOX, x0 - margin, PMOS_Y - 0.9, x1 + margin, rails[well] + 0.5 + margin)
    for device, drain, gate, source, well in pmos:
        channel.above(gate, device.gate(-1))
        for index in range(len(device.strips)):
            net = source if index % 2 == 0 else drain
            if net == well:
                device.rail(index, rails[well] + 0.25)
            else:
                channel.above(net, device.strip(index, -1))
    for device, drain, gate, source, well in pmos:
        if source == well and device is groups[well][0]:
            channel.above(well, device.strip(0, -1))

    # BOOTSTRAP CAPACITOR
    cell.add(gdstk.Reference(pcell("cmim", w=f"{CAP_W:g}u", l=f"{CAP_L:g}u"), (CAP_X, 0.0)))
    right = CAP_X + CAP_W
    bottom = (right + 0.3, channel.y["bottom"])
    box(cell, METAL4, bottom[0] - 0.13, bottom[1] - 0.28, bottom[0] + 0.13, bottom[1] + 0.28)
    square(cell, VIA3, *bottom, 0.095)
    square(cell, VIA4, *bottom, 0.095)
    channel.reach("bottom", bottom[0])
    # The top plate leaves on TopMetal1 to its own Metal5 island, clear of the bottom plate.
    top = (right + 1.9, channel.y["top"])
    box(cell, TOPMETAL1, right - 1.0, top[1] - 0.9, top[0] + 0.7, top[1] + 0.9)
    box(cell, METAL5, top[0] - 0.5, top[1] - 0.5, top[0] + 0.5, top[1] + 0.5)
    square(cell, TOPVIA1, *top, 0.21)
    box(cell, METAL4, top[0] - 0.13, top[1] - 0.28, top[0] + 0.13, top[1] + 0.28)
    square(cell, VIA3, *top, 0.095)
    square(cell, VIA4, *top, 0.095)
    channel.reach("top", top[0])

    edge = max(nmos_end, x) + 1.0
    for net in PORTS:
        channel.reach(net, edge)
    channel.draw()
    return cell, edge, channel.y


# SWITCHES
SWITCHES = [("reset_p", "y_p", "grp", "outp"), ("track_p", "x_p", "gtp", "outp"),
            ("track_n", "x_n", "gtn", "outn"), ("reset_n", "y_n", "grn", "outn")]
SWITCH_NETS = ["outp", "x_p", "y_p", "gtp", "grp", "gnd", "dvdd", "vdrv", "vboot", "phi_t", "phi_r",
               "grn", "gtn", "y_n", "x_n", "outn"]  # p side under the axis, n side over it in reverse order
SIDES = {  # driver ports to core nets, track driver below the axis and reset driver above it
    "p": ({"phase": "phi_t", "gate": "gtp", "source": "outp"}, {"phase": "phi_r", "gate": "grp", "source": "y_p"}),
    "n": ({"phase": "phi_t", "gate": "gtn", "source": "outn"}, {"phase": "phi_r", "gate": "grn", "source": "y_n"}),
}
SPINE = ["gnd", "dvdd", "vdrv", "vboot", "phi_t", "phi_r", "source", "source_reset", "gate", "gate_reset"]


def place(parent, cell, x, y, mirror_x, mirror_y):
    """A reference that maps (u, v) to (x + mirror_x u, y + mirror_y v)."""
    turn = math.pi if mirror_x < 0 else 0.0
    parent.add(gdstk.Reference(cell, (x, y), rotation=turn, x_reflection=mirror_x * mirror_y < 0))


def dummy(cell, x, y, side):
    device = Device(cell, pcell("nmosHV", w="20u", l="0.45u", ng=2), x, y)
    rail = y - 1.05 if side > 0 else device.y1 + 1.15
    for index in range(len(device.strips)):
        device.rail(index, rail)
    tie, middle = device.gate(side, via=False)
    box(cell, METAL1, tie - 0.08, rail, tie + 0.08, middle)
    return device


# TOP
def top():
    cell = gdstk.Cell("rz_core")
    library.add(cell)
    drive, width, tracks = driver()
    axis = PMOS_Y + 20.0

    # SWITCH ARRAY
    # Each switch is two halves, one in each row, in mirrored order about the centre, so that
    # every switch has the same centroid and every half has a dummy on either side.
    # The array's tracks straddle the axis, clear of the drivers' port tracks.
    lower = axis - 11.3 - (len(SWITCH_NETS) - 1) * PITCH / 2
    channel = Channel(cell, SWITCH_NETS, lower + 11.3)
    upper = lower + 11.3 + len(SWITCH_NETS) * PITCH + 1.2
    start = width + 1.0 + len(SPINE) * 0.6 + 2.0
    for y, side, order in ((lower, +1, SWITCHES), (upper, -1, SWITCHES[::-1])):
        pin = channel.below if side > 0 else channel.above
        ends = [dummy(cell, start, y, side)]
        for name, source, gate, drain in order:
            half = Device(cell, pcell("nmosHV", w="40u", l="0.45u", ng=4), ends[-1].x1 + GAP + 0.5, y)
            pin(gate, half.gate(side))
            for index in range(len(half.strips)):
                pin(source if index % 2 == 0 else drain, half.strip(index, side))
            ends.append(dummy(cell, half.x1 + GAP + 0.5, y, side))
        pin("gnd", ends[2].strip(0, side))
        if side > 0:
            tap(cell, ends[0].x0 - 0.8, ends[-1].x1 + 0.8, y - 1.3, "p")
            box(cell, THICKOX, ends[0].x0 - 1.5, y - 1.9, ends[-1].x1 + 1.5, ends[0].y1 + 0.9)
        else:
            tap(cell, ends[0].x0 - 0.8, ends[-1].x1 + 0.8, ends[0].y1 + 0.9, "p")
            box(cell, THICKOX, ends[0].x0 - 1.5, y - 0.9, ends[-1].x1 + 1.5, ends[0].y1 + 2.0)
    centre = (ends[0].x0 + ends[-1].x1) / 2

    # DRIVERS AND SPINES
    # The n side is the p side mirrored about the centre line, and each reset driver is its
    # track driver mirrored about the axis.
    for side, mirror in (("p", 1), ("n", -1)):
        track_ports, reset_ports = SIDES[side]
        names = {"source": track_ports["source"], "source_reset": reset_ports["source"],
                 "gate": track_ports["gate"], "gate_reset": reset_ports["gate"]}
        taps = {}
        for (y, flip), ports in zip(((0.0, 1), (2 * axis, -1)), SIDES[side]):
            place(cell, drive, 0.0 if mirror > 0 else 2 * centre, y, mirror, flip)
            for port in PORTS:
                taps.setdefault(ports.get(port, port), []).append(y + flip * tracks[port])
        edge = width if mirror > 0 else 2 * centre - width
        for index, line in enumerate(SPINE):
            net = names.get(line, line)
            x = width + 1.0 + index * 0.6
            x = x if mirror > 0 else 2 * centre - x
            ys = taps[net] + [channel.y[net]]
            box(cell, METAL4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            for y in ys:
                square(cell, VIA3, x, y, 0.095)
            for y in taps[net]:
                track(cell, y, min(edge, x), max(edge, x))
            channel.reach(net, x)
    channel.draw()

    # PORTS
    for net in ["dvdd", "gnd", "vdrv", "vboot", "phi_t", "phi_r", "x_p", "x_n", "y_p", "y_n", "outp", "outn"]:
        label(cell, METAL3, net, *channel.middle(net))
    return cell


top()
output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(output))
print(f"wrote {output}")
