# SPAD core layout

import math
import os
import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
STDCELL_GDS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
DEVICES = "SG13_dev"
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "mim": (36, 0), "salblock": (28, 0), "extblock": (111, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# Channel tracks on Metal3, stubs on Metal2, jumpers on Metal4
PITCH = 0.5
MARGIN = 0.45
WIRE = 0.2
HALF = 0.1
CAP = 0.145
SPACE = 0.21
GAP = 0.6

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
OUTPUTS = ("X", "Y")


def grid(value):
    return int(round(value / GRID)) * 5


def snap(value):
    return grid(value) / 1000.0


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# Netlist

def read_netlist(path, subckts=None):
    subckts = {} if subckts is None else subckts
    lines = []
    for line in open(path):
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subckts)
        elif keyword == ".subckt":
            current = {"ports": words[2:], "devices": {}}
            subckts[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if keyword.startswith("x"):
                current["devices"][words[0]] = (plain[-1], plain[:-1], params)
            else:
                current["devices"][words[0]] = (keyword[0], plain[:2], params)
    return subckts


class Core:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.stubs = []
        self.jumpers = []
        self.channels = []
        self.quiet = set()
        self.wide = set()
        self.library = None

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layer[layer]).insert(box)

    def cut(self, level, x, y):
        x, y = snap(x), snap(y)
        self.rect("via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, name, params, x, y, mirror=False):
        cell = self.layout.create_cell(name, DEVICES, params)
        if cell is None:
            raise RuntimeError("no PCell %s in %s" % (name, DEVICES))
        trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, grid(x), grid(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell

    def shapes(self, cell, layer):
        found = set()
        for shape in cell.each_shape(self.layer[layer]):
            if not shape.is_text():
                box = shape.dbbox()
                found.add((box.left, box.bottom, box.right, box.top))
        return sorted(found)

    def stdcell(self, name, x, y):
        if self.library is None:
            self.library = pya.Layout()
            self.library.read(STDCELL_GDS)
        source = self.library.cell(name)
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(source)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))
        pins = {}
        pin_layer = self.library.layer(8, 2)
        for text in source.each_shape(self.library.layer(8, 25)):
            if text.is_text():
                point = text.dtext.trans.disp
                for shape in source.each_shape(pin_layer):
                    if shape.dbbox().contains(pya.DPoint(point.x, point.y)):
                        pins[text.text_string] = shape.dbbox().moved(x, y)
        boundary = source.dbbox_per_layer(self.library.layer(189, 4))
        return boundary.width(), pins

    def stub(self, net, x, y1, y2):
        x, y1, y2 = snap(x), snap(y1), snap(y2)
        low, high = min(y1, y2) - CAP, max(y1, y2) + CAP
        self.rect("metal2", x - HALF, low, x + HALF, high)
        self.stubs.append((net, x, low, high))

    def riser(self, net, x, y1, y2):
        x, y1, y2 = snap(x), snap(y1), snap(y2)
        low, high = min(y1, y2) - CAP, max(y1, y2) + CAP
        if high - low < 0.75:
            low, high = snap((low + high) / 2 - 0.375), snap((low + high) / 2 + 0.375)
        self.rect("metal4", x - HALF, low, x + HALF, high)
        self.jumpers.append((net, x, low, high))

    def free(self, net, x, y1, y2):
        low, high = min(y1, y2) - CAP - SPACE, max(y1, y2) + CAP + SPACE
        for other_net, other, bottom, top in self.jumpers:
            clearance = WIRE + SPACE
            if other_net != net and (net in self.quiet or other_net in self.quiet):
                clearance = WIRE + 1.0
            # A jumper of the same net may lie on the same column, never beside it, because their vias would crowd
            beside = abs(other - x) > 0.001 or other_net != net
            if beside and abs(other - x) < clearance - 0.001 and top >= low and bottom <= high:
                return False
        return True

    def check(self):
        for wires, layer in ((self.stubs, "Metal2"), (self.jumpers, "Metal4")):
            ordered = sorted(wires, key=lambda wire: wire[1])
            for index, (net, x, low, high) in enumerate(ordered):
                for other, x2, low2, high2 in ordered[index + 1:]:
                    if x2 - x > WIRE + SPACE - 0.001:
                        break
                    if other != net and low2 < high + SPACE - 0.001 and high2 > low - SPACE + 0.001:
                        raise RuntimeError("%s of %s and %s meet at x %.3f and %.3f, y %.3f to %.3f and %.3f to %.3f" % (layer, net, other, x, x2, low, high, low2, high2))

    def label(self, net, layer, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(
            pya.Box(grid(x - HALF), grid(y - HALF), grid(x + HALF), grid(y + HALF)))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(grid(x), grid(y))))


class Channel:
    """Horizontal Metal3 tracks, one a net, fed by Metal2 stubs from the rows beside it."""

    def __init__(self, core, y, nets):
        self.core = core
        self.y = y
        self.nets = []
        for net in nets:
            # Keep one empty track on each side of a quiet net, two beside a wide one
            if net in core.quiet or net in core.wide:
                space = [None] * (2 if net in core.wide else 1)
                while len(self.nets) and self.nets[-len(space):] != space:
                    self.nets.append(None)
                self.nets += [net] + space
            else:
                self.nets.append(net)
        self.height = 2 * MARGIN + (len(self.nets) - 1) * PITCH
        self.spans = {}
        core.channels.append(self)

    def track(self, net):
        if net not in self.nets:
            raise RuntimeError("net %s has no track in the channel at y %.2f" % (net, self.y))
        return self.y + MARGIN + self.nets.index(net) * PITCH

    def reach(self, net, x):
        x = snap(x)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def attach(self, net, x, y):
        track = self.track(net)
        self.core.stub(net, x, y, track)
        self.core.cut(2, x, track)
        self.reach(net, x)

    def drop(self, net, x, y):
        """Join a Metal4 point above or below to this net's track."""
        track = self.track(net)
        self.core.riser(net, x, y, track)
        self.core.cut(3, x, track)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.spans.items():
            track = self.track(net)
            middle = (low + high) / 2
            low, high = min(low - CAP, middle - 0.4), max(high + CAP, middle + 0.4)
            self.core.rect("metal3", low, track - HALF, high, track + HALF)


def rise(core, x, y, level):
    """Vias from a metal level up to Metal4 at one point, with landing pads between."""
    x, y = snap(x), snap(y)
    for number in range(level, 4):
        core.cut(number, x, y)
        if number > level:
            core.rect("metal%d" % number, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def join_tracks(core):
    """Chain every net's tracks from channel to channel with Metal4 jumpers."""
    nets = []
    for channel in core.channels:
        nets += [net for net in channel.spans if net not in nets]
    for net in nets:
        holding = sorted((channel for channel in core.channels if net in channel.spans), key=lambda c: c.y)
        for first, second in zip(holding, holding[1:]):
            y1, y2 = first.track(net), second.track(net)
            low = max(first.spans[net][0], second.spans[net][0])
            high = min(first.spans[net][1], second.spans[net][1])
            near = (low + high) / 2 if low <= high else (first.spans[net][0] + second.spans[net][1]) / 2
            for step in range(2000):
                x = near + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
                if core.free(net, x, y1, y2):
                    break
            else:
                raise RuntimeError("no column for %s" % net)
            core.riser(net, x, y1, y2)
            core.cut(3, x, y1)
            core.cut(3, x, y2)
            first.reach(net, x)
            second.reach(net, x)


# Devices

class Mos:
    """One PCell transistor, with its gate contact and via pads for the channel stubs."""

    def __init__(self, name, model, drain, gate, source, w, l, ng=1, bulk=None):
        self.name, self.model = name, model
        self.drain, self.gate, self.source = drain, gate, source
        self.bulk = bulk
        self.w, self.l, self.ng = w, l, ng
        self.finger = round(w / ng, 3)
        self.height = max(self.finger, 0.3)
        self.hv = model.endswith("HV")
        # The PCells draw no contacts on a narrow finger off the 10 nm grid
        if self.finger < 0.3 and abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise RuntimeError("%s: finger width %g um is off the 10 nm grid" % (name, self.finger))

    def width(self):
        return self.ng * (self.l + 0.38) + 0.3

    def place(self, core, x, y, facing, ground=None):
        """ground, if given, is (net, y) of a ring side that takes the strips of that net in Metal1."""
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng}
        cell = core.pcell(self.model, params, x, y, facing < 0)
        self.x = x
        strips = [x + (left + right) / 2 for left, _, right, _ in core.shapes(cell, "metal1")]
        fingers = [(x + left, x + right) for left, _, right, _ in core.shapes(cell, "gatpoly")]
        if len(strips) != self.ng + 1 or len(fingers) != self.ng:
            raise RuntimeError("%s: PCell drew %d strips and %d gates" % (self.name, len(strips), len(fingers)))

        def at(offset):
            return y + facing * offset

        # Gate bar and contact beyond the active area
        centre = (fingers[0][0] + fingers[0][1]) / 2
        # A finger under 0.3 um is drawn as a dogbone whose poly ends 0.105 um below the active area
        reach = -0.105 if self.finger < 0.3 else -0.16
        core.rect("gatpoly", min(fingers[0][0], centre - 0.15), at(-0.49), max(fingers[-1][1], centre + 0.15), at(reach))
        core.rect("cont", centre - 0.08, at(-0.42), centre + 0.08, at(-0.26))
        core.rect("metal1", centre - 0.155, at(-0.495), centre + 0.155, at(-0.185))
        core.cut(1, centre, at(-0.34))
        self.gate_pin = (centre, at(-0.34))

        # Via pads at the far end of each diffusion strip
        self.strip_pins = []
        for index, strip in enumerate(strips):
            end = self.height if self.height >= 1.0 else max(self.height + 0.14, 0.445)
            core.rect("metal1", strip - 0.105, at(self.height - 0.29), strip + 0.105, at(end))
            net = self.source if index % 2 == 0 else self.drain
            if ground and net == ground[0]:
                core.rect("metal1", strip - 0.105, at(end - 0.29), strip + 0.105, ground[1])
                continue
            core.cut(1, strip, at(end - 0.145))
            self.strip_pins.append((net, strip, at(end - 0.145)))


class Ring:
    """A guard ring of tap PCells with a Metal1 loop over it."""

    def __init__(self, ntap):
        self.ntap = ntap
        self.width = 1.0 if ntap else 0.78

    def draw(self, core, x1, y1, x2, y2):
        t = self.width
        name = "ntap1" if self.ntap else "ptap1"
        across = {"w": "%gu" % round(x2 - x1, 3), "l": "%gu" % t}
        core.pcell(name, across, x1, y1)
        core.pcell(name, across, x1, y2 - t)

        # Shorten the sides until their end contacts clear the corner rows
        # The PCell centres its contacts, and on some lengths the last one comes within 0.14 um of the
        # contacts of the top and bottom strips. The full side is drawn in Activ underneath.
        length = round(y2 - y1 - 2 * t, 3)
        side = length
        while self.ntap and (side + 0.18 + 1e-6) % 0.34 < 0.2:
            side = round(side - 0.01, 3)
        along = {"w": "%gu" % t, "l": "%gu" % side}
        inset = snap((length - side) / 2)
        core.pcell(name, along, x1, y1 + t + inset)
        core.pcell(name, along, x2 - t, y1 + t + inset)
        if side != length:
            core.rect("activ", x1, y1 + t, x1 + t, y2 - t)
            core.rect("activ", x2 - t, y1 + t, x2, y2 - t)
        edge = 0.03 if self.ntap else 0.09
        for box in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
            core.rect("metal1", box[0] + edge, box[1] + edge, box[2] - edge, box[3] - edge)
        self.box = (x1, y1, x2, y2)

    def tie(self, core, channel, net, below):
        """Stub from the ring's lower or upper left corner to the net's track."""
        x1, y1, x2, y2 = self.box
        x = x1 + self.width / 2
        y = y1 + self.width / 2 if below else y2 - self.width / 2
        core.cut(1, x, y)
        channel.attach(net, x, y)


class Group:
    """Transistors of one well or substrate region inside their own guard ring."""

    def __init__(self, devices, tie, well=False, turned=False):
        for device in devices:
            if device.bulk not in (None, tie):
                raise RuntimeError("%s has its body on %s, not on the ring's %s" % (device.name, device.bulk, tie))
        self.devices = devices
        self.tie = tie
        self.well = well
        self.hv = any(device.hv for device in devices)
        self.ring = Ring(well)
        self.clear = 1.0 if well else 0.6
        self.turned = turned

    def width(self):
        inner = sum(device.width() for device in self.devices) + GAP * (len(self.devices) - 1)
        return inner + 2 * (self.clear + self.ring.width)

    def depth(self):
        tallest = max(device.height for device in self.devices)
        return tallest + 0.18 + 0.495 + 2 * (self.clear + self.ring.width)

    def place(self, core, x, y, facing):
        """Place at x with the ring's outer edge on the row's gate side at y. A turned group faces the other way."""
        inset = self.ring.width + self.clear + 0.495
        base = y + facing * (self.depth() - inset if self.turned else inset)
        if self.turned:
            facing = -facing
        edge = base + facing * (self.depth() - inset - self.ring.width / 2)
        ground = (self.tie, edge) if self.turned else None
        cursor = x + self.ring.width + self.clear
        for device in self.devices:
            device.place(core, cursor, base, facing, ground)
            cursor += device.width() + GAP
        x1, x2 = x, x + self.width()
        y1, y2 = sorted((base - facing * inset, base - facing * inset + facing * self.depth()))
        self.ring.draw(core, x1, y1, x2, y2)

        tallest = max(device.height for device in self.devices)
        if self.well:
            margin = 0.62 if self.hv else 0.24
            core.rect("nwell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
            reach = 0.4 if self.hv else 0.3
            low, high = sorted((base - facing * reach, base + facing * (tallest + reach)))
            core.rect("psd", self.devices[0].x - 0.3, low, cursor - GAP + 0.3, high)
        if self.hv:
            core.rect("tgo", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


class Row:
    """Groups side by side; gates face one channel and diffusions the other."""

    def __init__(self, groups, spacing=1.0):
        self.groups = groups
        self.spacing = spacing

    def depth(self):
        return max(group.depth() for group in self.groups)

    def width(self):
        return sum(group.width() for group in self.groups) + self.spacing * (len(self.groups) - 1)

    def channel_nets(self, facing):
        gates, diffusions = [], []
        for group in self.groups:
            near, far = (diffusions, gates) if group.turned else (gates, diffusions)
            near += [device.gate for device in group.devices]
            far += [net for device in group.devices for net in (device.source, device.drain)] + [group.tie]
        gates, diffusions = ordered(gates), ordered(diffusions)
        return (gates, diffusions) if facing > 0 else (diffusions, gates)

    def place(self, core, x, y, facing, gates, diffusions):
        """y is the row's edge on the gate side; facing +1 puts the diffusions above."""
        cursor = x
        for group in self.groups:
            group.place(core, cursor, y, facing)
            cursor += group.width() + self.spacing
            near, far = (diffusions, gates) if group.turned else (gates, diffusions)
            for device in group.devices:
                near.attach(device.gate, *device.gate_pin)
                for net, sx, sy in device.strip_pins:
                    far.attach(net, sx, sy)
            group.ring.tie(core, far, group.tie, (facing < 0) != group.turned)
        self.right = cursor - self.spacing


class CellRow:
    """Kit gates in a row inside a substrate ring; inputs face the channel below, outputs the one above."""

    CLEAR = 0.8
    FILL = "sg13g2_fill_2"

    def __init__(self, cells, power, ground):
        self.cells = cells
        self.power, self.ground = power, ground
        self.ring = Ring(False)

    def depth(self):
        return 3.78 + 2 * (self.CLEAR + self.ring.width)

    def channel_nets(self, facing):
        for name, nets in self.cells:
            if (nets["VDD"], nets["VSS"]) != (self.power, self.ground):
                raise RuntimeError("%s is not on the row's rails" % name)
        signals = [(pin, net) for _, nets in self.cells for pin, net in nets.items() if pin not in ("VDD", "VSS")]
        inputs = [net for pin, net in signals if pin not in OUTPUTS]
        outputs = [net for pin, net in signals if pin in OUTPUTS]
        return ordered(inputs + [self.ground]), ordered(outputs + [self.power])

    def place(self, core, x, y, facing, below, above):
        if facing < 0:
            raise RuntimeError("kit gates are placed unflipped")
        base = y + self.ring.width + self.CLEAR
        cursor = x + self.ring.width + self.CLEAR
        fill, _ = core.stdcell(self.FILL, cursor, base)
        rails = cursor + fill / 2
        cursor += fill
        for name, nets in self.cells:
            width, pins = core.stdcell(name, cursor, base)
            for pin, net in nets.items():
                if pin in ("VDD", "VSS"):
                    continue
                box = pins[pin]
                centre = box.center()
                if pin in OUTPUTS:
                    point = (centre.x, box.top - 0.2)
                    if box.width() > box.height():
                        point = (box.right - 0.2, centre.y)
                    core.cut(1, *point)
                    above.attach(net, *point)
                else:
                    core.cut(1, centre.x, centre.y)
                    below.attach(net, centre.x, centre.y)
            cursor += width
        fill, _ = core.stdcell(self.FILL, cursor, base)
        cursor += fill
        x2 = cursor + self.CLEAR + self.ring.width
        self.ring.draw(core, x, y, x2, y + self.depth())
        core.cut(1, rails, base)
        below.attach(self.ground, rails, base)
        core.cut(1, rails, base + 3.78)
        above.attach(self.power, rails, base + 3.78)
        self.ring.tie(core, below, self.ground, True)
        self.right = x2


class Mim:
    """A cap_cmim PCell with a TopMetal1 lead to a Metal5 island and Metal4 points for both plates."""

    LEAD = 1.64

    def __init__(self, name, top, bottom, w, l):
        self.name, self.top_net, self.bottom_net = name, top, bottom
        self.w, self.l = w, l

    def place(self, core, x, y, side):
        """side is the direction of the top-plate lead: 1 right, -1 left."""
        core.pcell("cmim", {"w": "%gu" % self.w, "l": "%gu" % self.l}, x, y)
        centre_y = y + self.l / 2
        edge = x + self.w if side > 0 else x
        island = edge + side * 1.2
        inner = x + 0.15 if side > 0 else x + self.w - 0.15
        core.rect("topmetal1", inner, centre_y - self.LEAD / 2, island + side * 0.63, centre_y + self.LEAD / 2)
        core.rect("topvia1", island - 0.21, centre_y - 0.21, island + 0.21, centre_y + 0.21)
        core.rect("metal5", island - 0.31, centre_y - 0.31, island + 0.31, centre_y + 0.31)
        core.cut(4, island, centre_y)
        self.top_pin = (island, centre_y)

        # Bottom plate: a via in the Metal5 margin on the far side
        far = (x - 0.3) if side > 0 else (x + self.w + 0.3)
        core.cut(4, far, centre_y)
        self.bottom_pin = (far, centre_y)
        self.box = (x - 0.6, y - 0.6, x + self.w + 0.6, y + self.l + 0.6)

    def connect(self, core, top_channel, bottom_channel):
        x, y = self.top_pin
        core.rect("metal4", x - HALF, y - CAP, x + HALF, y + CAP)
        top_channel.drop(self.top_net, x, y)
        x, y = self.bottom_pin
        bottom_channel.drop(self.bottom_net, x, y)


class MimArray:
    """Unit capacitors in a block under one TopMetal1 plate, ringed by shorted dummies of the same size.

    The dummies share a TopMetal1 frame tied down to the bottom-plate sheet. The plate leaves through
    the ring's lower row, where the middle dummy is left out, to a Metal5 island in a slot of the sheet
    just under the units.
    """

    SPACE = 0.6
    RING = 2.0
    BORDER = 2.0
    LEAD = 1.64
    CUT = 2.5
    PUSH = 0.75

    def __init__(self, units, ground, columns):
        self.units = units
        self.ground = ground
        self.columns = columns
        self.rows = -(-len(units) // columns)
        self.w, self.l = units[0].w, units[0].l
        if any((unit.w, unit.l) != (self.w, self.l) for unit in units):
            raise RuntimeError("unit capacitors differ in size")
        if self.rows * columns != len(units):
            raise RuntimeError("%d unit capacitors do not fill %d columns" % (len(units), columns))
        self.gap = (columns + 1) // 2

    def offsets(self, size, count):
        inner = [size + self.RING + index * (size + self.SPACE) for index in range(count)]
        return [0.0] + inner + [inner[-1] + size + self.RING]

    def size(self):
        xs, ys = self.offsets(self.w, self.columns), self.offsets(self.l, self.rows)
        return 2 * (self.BORDER + self.PUSH) + xs[-1] + self.w, 2 * self.BORDER + ys[-1] + self.l

    def exit(self):
        """Offset of the plate's exit from the array's left edge."""
        return self.BORDER + self.PUSH + self.offsets(self.w, self.columns)[self.gap] + self.w / 2

    def place(self, core, x, y):
        width, height = self.size()
        xs, ys = self.offsets(self.w, self.columns), self.offsets(self.l, self.rows)
        left, bottom = x + self.BORDER + self.PUSH, y + self.BORDER
        last_x, last_y = len(xs) - 1, len(ys) - 1

        # Place units and dummies, the lower row moved aside from the exit to make room for the lead
        for column, offset_x in enumerate(xs):
            for row, offset_y in enumerate(ys):
                if (column, row) == (self.gap, 0):
                    continue
                unit_x, unit_y = left + offset_x, bottom + offset_y
                if row == 0:
                    unit_x += self.PUSH if column > self.gap else -self.PUSH
                core.pcell("cmim", {"w": "%gu" % self.w, "l": "%gu" % self.l}, unit_x, unit_y)
                if 0 < column < last_x and 0 < row < last_y:
                    continue

                # Tie each dummy's top plate to the sheet beyond its outer edge
                centre_x, centre_y = unit_x + self.w / 2, unit_y + self.l / 2
                if row == 0:
                    via = (centre_x, unit_y - 1.2)
                elif row == last_y:
                    via = (centre_x, unit_y + self.l + 1.2)
                elif column == 0:
                    via = (unit_x - 1.2, centre_y)
                else:
                    via = (unit_x + self.w + 1.2, centre_y)
                core.rect("topvia1", via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)

        # Join the dummies' top plates in a frame, open at the exit
        outer = (left - self.PUSH - 1.85, bottom - 1.85, left + xs[-1] + self.w + self.PUSH + 1.85, bottom + ys[-1] + self.l + 1.85)
        inner = (left + self.w, bottom + self.l, left + xs[-1], bottom + ys[-1])
        lane = left + xs[self.gap] + self.w / 2
        core.rect("topmetal1", outer[0], outer[1], lane - self.CUT, inner[1])
        core.rect("topmetal1", lane + self.CUT, outer[1], outer[2], inner[1])
        core.rect("topmetal1", outer[0], inner[3], outer[2], outer[3])
        core.rect("topmetal1", outer[0], outer[1], inner[0], outer[3])
        core.rect("topmetal1", inner[2], outer[1], outer[2], outer[3])

        # Cover the units with one plate, its lead down into the gap
        core.rect("topmetal1", left + xs[1] - 0.25, bottom + ys[1] - 0.25,
                  left + xs[-2] + self.w + 0.25, bottom + ys[-2] + self.l + 0.25)
        island = bottom + ys[1] - 1.5
        core.rect("topmetal1", lane - self.LEAD / 2, island - 0.82, lane + self.LEAD / 2, bottom + ys[1] + 0.5)
        core.rect("topvia1", lane - 0.21, island - 0.21, lane + 0.21, island + 0.21)
        core.rect("metal5", lane - 0.31, island - 0.31, lane + 0.31, island + 0.31)
        core.cut(4, lane, island)
        self.top_pin = (lane, island)

        # Draw the bottom-plate sheet, open from the island down to the array's edge
        slot, top = 0.9, bottom + ys[1] - 0.9
        core.rect("metal5", x, y, lane - slot, y + height)
        core.rect("metal5", lane + slot, y, x + width, y + height)
        core.rect("metal5", lane - slot, top, lane + slot, y + height)
        core.cut(4, x + 1.0, y + 1.0)
        self.bottom_pin = (x + 1.0, y + 1.0)
        self.box = (x, y, x + width, y + height)

    def connect(self, core, channel):
        x, y = self.top_pin
        channel.drop(self.units[0].top_net, x, y)
        x, y = self.bottom_pin
        core.rect("metal4", x - HALF, y - CAP, x + HALF, y + CAP)
        channel.drop(self.ground, x, y)


class Serpentine:
    """Equal rppd strips in chain order, each between two shorted dummy strips, joined head to head on Metal2."""

    PITCH = 1.6
    CLEAR = 0.8

    def __init__(self, strips, ground):
        self.strips = strips
        self.ground = ground
        self.w, self.l = strips[0][1], strips[0][2]
        if any((w, l) != (self.w, self.l) for _, w, l, _ in strips):
            raise RuntimeError("resistor strips differ in size")
        self.ring = Ring(False)

    def size(self):
        count = 2 * len(self.strips) + 1
        inner = (count - 1) * self.PITCH + self.w
        return inner + 2 * (self.CLEAR + 0.2 + self.ring.width), self.l + 2 * (0.61 + 0.6 + self.ring.width)

    def place(self, core, x, y):
        width, height = self.size()
        self.ring.draw(core, x, y, x + width, y + height)
        left = x + self.ring.width + self.CLEAR + 0.2
        bottom = y + self.ring.width + 0.6 + 0.61
        count = 2 * len(self.strips) + 1
        for index in range(count):
            core.pcell("rppd", {"w": "%gu" % self.w, "l": "%gu" % self.l, "b": "0"}, left + index * self.PITCH, bottom)
        levels = (bottom - 0.28, bottom + self.l + 0.28)

        # Fill the implant and blocking layers between strips, which are too close for their own spacing rules
        right = left + (count - 1) * self.PITCH + self.w
        for layer in ("psd", "extblock"):
            core.rect(layer, left - 0.2, bottom - 0.61, right + 0.2, bottom + self.l + 0.61)
        core.rect("salblock", left - 0.2, bottom, right + 0.2, bottom + self.l)

        def head(number, side):
            return left + (2 * number + 1) * self.PITCH + self.w / 2, levels[side]

        # Give each head its net so that consecutive strips share a side
        nets = {}
        for number, (_, _, _, (a, b)) in enumerate(self.strips):
            if number == 0:
                following = self.strips[1][3] if len(self.strips) > 1 else ()
                shared, free = (a, b) if a in following else (b, a)
                nets[(number, 1)], nets[(number, 0)] = shared, free
            else:
                previous = nets[(number - 1, 0)] if nets[(number - 1, 0)] in (a, b) else nets[(number - 1, 1)]
                side = 0 if nets[(number - 1, 0)] == previous else 1
                nets[(number, side)] = previous
                nets[(number, 1 - side)] = b if previous == a else a

        # Join heads of the same net over the dummy between them
        for number in range(len(self.strips) - 1):
            for side in (0, 1):
                if nets[(number, side)] == nets[(number + 1, side)]:
                    (x1, level), (x2, _) = head(number, side), head(number + 1, side)
                    core.cut(1, x1, level)
                    core.cut(1, x2, level)
                    core.rect("metal2", x1 - 0.15, level - 0.15, x2 + 0.15, level + 0.15)

        # Short every dummy along its body to Metal1 bars that join the ring
        bars = (bottom - 1.0, bottom - 0.7), (bottom + self.l + 0.7, bottom + self.l + 1.0)
        for low, high in bars:
            core.rect("metal1", x + 0.09, low, x + width - 0.09, high)
        for index in range(0, count, 2):
            strip = left + index * self.PITCH
            core.rect("metal1", strip + 0.02, bars[0][0], strip + self.w - 0.02, bars[1][1])

        # Take ground ends to their bar and leave the others for the wiring
        self.free = []
        for key, net in nets.items():
            hx, hy = head(*key)
            if net == self.ground:
                low, high = (bars[0][0], hy) if key[1] == 0 else (hy, bars[1][1])
                core.rect("metal1", hx - self.w / 2 + 0.02, low, hx + self.w / 2 - 0.02, high)
            elif sum(1 for other in nets.values() if other == net) == 1:
                self.free.append((net, hx, hy))
        self.corner = (x + self.ring.width / 2, y + self.ring.width / 2)


class Block:
    """One instance of a subcircuit: its devices from the netlist, with nets named through its ports."""

    def __init__(self, core, netlist, subckt, name, nets):
        self.core = core
        self.name = name
        definition = netlist[subckt]
        self.ports = dict(zip(definition["ports"], nets))
        self.definition = definition
        self.placed = set()

    def net(self, local):
        return self.ports.get(local, "%s_%s" % (self.name, local))

    def nets(self, *locals):
        return [self.net(local) for local in locals]

    def entry(self, name):
        if name in self.placed:
            raise RuntimeError("%s.%s is placed twice" % (self.name, name))
        if name not in self.definition["devices"]:
            raise RuntimeError("%s: the netlist has no device %s, so take it out of the block's rows" % (self.name, name))
        self.placed.add(name)
        return self.definition["devices"][name]

    def mos(self, name, ng=1, split=1):
        model, (drain, gate, source, bulk), params = self.entry(name)
        w, l = microns(params["w"]), microns(params["l"])
        if "m" in params:
            raise RuntimeError("%s.%s: m is not drawn" % (self.name, name))
        return [Mos("%s.%s" % (self.name, name), MODELS[model], self.net(drain), self.net(gate), self.net(source),
                    round(w / split, 3), l, ng, self.net(bulk)) for _ in range(split)]

    def row(self, names, fingers=None):
        fingers = fingers or {}
        devices = []
        for name in names.split():
            devices += self.mos(name, fingers.get(name, 1))
        return devices

    def cap(self, name):
        model, (top, bottom), params = self.entry(name)
        if model != "cap_cmim":
            raise RuntimeError("%s.%s is not a cap_cmim" % (self.name, name))
        return Mim("%s.%s" % (self.name, name), self.net(top), self.net(bottom), microns(params["w"]), microns(params["l"]))

    def named(self, model, first=None):
        """Names, in netlist order, of the unplaced devices of a model, optionally with a given first net."""
        return " ".join(name for name, (kind, nets, _) in self.definition["devices"].items()
                        if kind == model and name not in self.placed and (first is None or nets[0] == first))

    def resistors(self, names):
        strips = []
        for name in names.split():
            model, nets, params = self.entry(name)
            if model != "rppd" or params.get("b", "0") != "0" or self.net(nets[2]) != self.net("vss"):
                raise RuntimeError("%s.%s is not a straight rppd on the substrate" % (self.name, name))
            strips.append((name, microns(params["w"]), microns(params["l"]), tuple(self.nets(*nets[:2]))))

        # Order the strips along the chain, from an end
        ends = [strip for strip in strips
                if any(sum(net in other[3] for other in strips) == 1 for net in strip[3])]
        chain = [ends[0]] if ends else strips[:1]
        while len(chain) < len(strips):
            following = [strip for strip in strips if strip not in chain and set(strip[3]) & set(chain[-1][3])]
            if not following:
                raise RuntimeError("%s: resistors %s are not one chain" % (self.name, names))
            chain.append(following[0])
        return chain

    def gates(self, names):
        cells = []
        for name in names.split():
            model, nets, _ = self.entry(name)
            pins = STDCELL_PINS[model]
            cells.append((model, dict(zip(pins, self.nets(*nets)))))
        return cells

    def finish(self):
        drawn = {name for name, (model, _, _) in self.definition["devices"].items() if model not in ("c", "r")}
        missing = drawn - self.placed
        if missing:
            raise RuntimeError("%s: not drawn: %s" % (self.name, " ".join(sorted(missing))))


# Pin order of the kit gates' subcircuits
STDCELL_PINS = {name: pins.split() + ["VDD", "VSS"] for name, pins in (
    ("sg13g2_and2_1", "X A B"), ("sg13g2_inv_1", "Y A"), ("sg13g2_a21oi_1", "Y A1 A2 B1"),
    ("sg13g2_nor2_1", "Y A B"), ("sg13g2_nor3_1", "Y A B C"), ("sg13g2_nand2_1", "Y A B"), ("sg13g2_buf_2", "X A"),
    ("sg13g2_buf_4", "X A"))}


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def stack(core, x, y, rows, extra=None):
    """Rows bottom to top, each between its own channels, so that every channel is fed from one side.

    A transistor row facing up has its gate channel below and its diffusion channel above, and one
    facing down the reverse. A row of kit gates has its inputs below and its outputs above.
    """
    cursor = y
    plan = []
    channels = []
    extra = extra or {}

    def near_row(nets, last):
        # Quiet nets take the track next to the row, for the shortest stubs
        quiet = [net for net in nets if net in core.quiet]
        others = [net for net in nets if net not in core.quiet]
        return others + quiet if last else quiet + others

    for index, (row, facing) in enumerate(rows):
        first, second = row.channel_nets(facing)
        below = Channel(core, cursor, near_row(ordered(first + extra.get(2 * index, [])), True))
        above = Channel(core, cursor + below.height + row.depth(), near_row(ordered(second + extra.get(2 * index + 1, [])), False))
        plan.append((row, below.y + below.height, facing, below, above))
        channels += [below, above]
        cursor = above.y + above.height
    for row, row_y, facing, below, above in plan:
        if facing > 0:
            row.place(core, x, row_y, 1, below, above)
        else:
            row.place(core, x, row_y + row.depth(), -1, above, below)
    return cursor, channels


def beside(core, caps, x, y, channel):
    """Capacitors left to right from x, both plates dropped to a channel below them."""
    for cap in caps:
        cap.place(core, x + 0.6, y + 0.6, 1)
        cap.connect(core, channel, channel)
        x = cap.box[2] + 2.5
    return x


# Blocks

def level_shifter(core, netlist, name, nets, x, y):
    block = Block(core, netlist, "level_shifter", name, nets)
    lower = Row([Group(block.row("xni xn1 xn2"), block.net("vss")),
                 Group(block.row("xc1 xc2 xf1"), block.net("vss"))])
    upper = Row([Group(block.row("xpi"), block.net("vdds"), well=True),
                 Group(block.row("xp1 xp2"), block.net("vddh"), well=True)], spacing=4.0)
    top, _ = stack(core, x, y, [(lower, 1), (upper, -1)])
    block.finish()
    return top, x + max(lower.width(), upper.width())


def anode_frontend(core, netlist, name, nets, x, y):
    block = Block(core, netlist, "anode_frontend", name, nets)
    fingers = {"xnr": 8, "xpr1": 4, "xpr2": 4, "xpg1": 2, "xnf": 6, "xnr1": 2, "xnr2": 2}

    # Stack the gate and quench rows, then the recharge rows
    # The recharge driver and its release logic keep rows of their own, so that their nets, which
    # switch at every count, stay short.
    gate_lower = Row([Group(block.row("xnq xnf xsf xng1 xnd1 xnd2 xnd3 xnd4 xnp1 xnp2", fingers), block.net("vss"))])
    gate_upper = Row([Group(block.row("xpg1 xpg xpd1 xpd2 xpd3 xpd4 xpp1 xpp2", fingers), block.net("vddh"), well=True)])
    recharge_lower = Row([Group(block.row("xb1 xq1 xk1 xk2 xk3 xk4 xk6 xr4 xr5 xr6 xnr1 xnr2 xnr", fingers),
                                block.net("vss"))])
    recharge_upper = Row([Group(block.row("xb2 xq2 xk5 xk7 xr1 xr2 xr3 xpr1 xpr2", fingers), block.net("vddh"), well=True)])
    top, channels = stack(core, x, y, [(gate_lower, 1), (gate_upper, -1), (recharge_lower, 1), (recharge_upper, -1)])
    right = x + max(gate_lower.width(), gate_upper.width(), recharge_lower.width(), recharge_upper.width())
    caps = [block.cap(name) for name in block.named("cap_cmim").split()]
    right = beside(core, caps, right + 1.0, channels[1].y + channels[1].height, channels[1])
    block.finish()
    return top, right


def discriminator(core, netlist, name, nets, x, y):
    block = Block(core, netlist, "discriminator", name, nets)
    lower = Row([Group(block.row("xn1 xn2 xn3 xn4 xn8 xn5 xn6"), block.net("vss"))])
    upper = Row([Group(block.row("xp1 xp2 xp6 xp7 xp4 xp8"), block.net("vddh"), well=True)])
    top, _ = stack(core, x, y, [(lower, 1), (upper, -1)])
    block.finish()
    return top, x + max(lower.width(), upper.width())


def holdoff_timer(core, netlist, name, nets, x, y, spare=None):
    """spare is a free corner (x, y) of the core for the threshold resistor, else it goes beside the rows."""
    block = Block(core, netlist, "holdoff_timer", name, nets)
    net = block.net
    core.quiet.update(block.nets("ir", "ith", "q1", "q2", "o1", "o2", "c1"))
    core.wide.add(net("ir"))

    # Split the first stage's pair as ABBA between shorted dummies
    ramp_a, ramp_b = block.mos("xpa1", ng=1, split=2)
    threshold_a, threshold_b = block.mos("xpa2", ng=1, split=2)
    dummies = [Mos("%s.dummy%d" % (name, index), ramp_a.model, net("tail"), net("tail"), net("tail"), ramp_a.w, ramp_a.l)
               for index in range(2)]
    pair = [dummies[0], ramp_a, threshold_a, threshold_b, ramp_b, dummies[1]]

    # Stack the kit gates, the logic row, the second stage and the first stage
    # The second stage's pair, loads and output stage share one row, so that o1, o2 and c1 stay inside
    # its two channels, and the first stage faces the ramp and threshold tracks above it.
    cells = CellRow(block.gates("xen xenb xa1 xa2 xab xrt xri xreb xpn xpb xhb xzg"), net("vdds"), net("vss"))
    logic = Row([Group(block.row("xsn xon1 xon2 xon3 xkn xdn xnoa xnob xnda xnra"), net("vss")),
                 Group(block.row("xrp2 xrp3 xrp4 xkp xdp xpoa xpob xpda xpra"), net("vdds"), well=True)],
                spacing=2.0)
    second = Row([Group(block.row("xcp6 xqc xcp5 xcp4"), net("vdds"), well=True),
                  Group(block.row("xcn7 xcn6 xcn5 xqa xcn4 xcn2 xcn1 xcn3"), net("vss")),
                  Group(block.row("xcp2 xcp1"), net("tailc"), well=True),
                  Group(block.row("xsc xtc", {"xtc": 2}), net("vdds"), well=True)], spacing=2.0)
    first = Row([Group(block.row("xzd xzr xza"), net("vss"), turned=True),
                 Group(pair, net("tail"), well=True),
                 Group(block.row("xtd xta", {"xta": 2}), net("vdds"), well=True),
                 Group(block.row("xca2"), net("da2"), well=True),
                 Group(block.row("xca1"), net("da1"), well=True)], spacing=2.0)
    top, channels = stack(core, x, y, [(cells, 1), (logic, 1), (second, 1), (first, -1)], {3: [net("icmp")]})
    gates, delays, loads = channels[7], channels[3], channels[6]
    right = x + max(logic.width(), second.width(), first.width(), cells.right - x)

    # Place the first stage's loads right of the rows, each a chain of strips between dummies
    # Both ends of a chain lie at its foot, which sits level with the second stage's devices, where no
    # track runs.
    outer = x + max(second.width(), first.width())
    body = channels[4].y + channels[4].height
    for names in ("xra1 xra2 xra3 xra4 xra5 xra6", "xrb1 xrb2 xrb3 xrb4 xrb5 xrb6"):
        chain = Serpentine(block.resistors(names), net("vss"))
        chain.place(core, outer + 2.0, body + 0.1)
        for head_net, hx, hy in chain.free:
            rise(core, hx, hy, 1)
            loads.drop(head_net, hx, hy)
        rise(core, *chain.corner, 1)
        delays.drop(net("vss"), *chain.corner)
        outer += 2.0 + chain.size()[0]

    # Place the ramp capacitor right above the pair, its lead straight down to the ramp track
    ramp = MimArray([block.cap(name) for name in block.named("cap_cmim", "ir").split()], net("vss"), 3)
    ramp_x = snap(ramp_a.gate_pin[0] + 0.5 - ramp.exit())
    ramp.place(core, ramp_x, top + 1.0)
    ramp.connect(core, gates)
    ring_width, ring_height = ramp.size()

    # Place the threshold capacitor beside the array
    threshold = block.cap(block.named("cap_cmim", "ith"))
    threshold.place(core, ramp_x + ring_width + 3.0, top + 3.6, 1)
    threshold.connect(core, gates, gates)

    # Place the threshold resistor in the spare corner or beside the rows
    outer = max(outer, right)
    serpentine = Serpentine(block.resistors(block.named("rppd")), net("vss"))
    corner = spare or (max(outer, threshold.box[2] - serpentine.size()[0]) + 3.0, y)
    serpentine.place(core, *corner)
    for head_net, hx, hy in serpentine.free:
        rise(core, hx, hy, 1)
        gates.drop(head_net, hx, hy)
    rise(core, *serpentine.corner, 1)
    delays.drop(net("vss"), *serpentine.corner)
    outer = max(outer, corner[0] + 1.0) if spare else corner[0] + serpentine.size()[0]

    # Tail line and delay capacitors
    outer = beside(core, [block.cap(name) for name in block.named("cap_cmim").split()], outer + 3.0,
                   delays.y + delays.height, delays)

    block.finish()
    return max(top + 1.0 + ring_height, threshold.box[3]), max(outer, threshold.box[2])


BUILDERS = {"level_shifter": level_shifter, "anode_frontend": anode_frontend, "discriminator": discriminator,
            "holdoff_timer": holdoff_timer}


def spad_core(core, netlist):
    instances = netlist["spad_core"]["devices"]
    placed = set()

    def build(name, x, y, **options):
        subckt, nets, _ = instances[name]
        print("placing %s (%s)" % (name, subckt))
        placed.add(name)
        return BUILDERS[subckt](core, netlist, name, nets, x, y, **options)

    # Place the blocks bottom to top, with the timer's resistor right of the lower ones
    top, front_right = build("xfront", 0, 0)
    top, disc_right = build("xdisc", 0, top + 2.0)
    shifter_top, right = build("xshift_gate", 0, top + 2.0)
    other_top, other_right = build("xshift_rch", right + 4.0, top + 2.0)
    spare = (max(front_right, disc_right, other_right) + 4.0, 0.0)
    # Start the timer on a half-micron line, since the tap rings' contact arrays of some heights on
    # other offsets come out too close at their corners
    build("xtimer", 0, math.ceil((max(shifter_top, other_top) + 2.0) * 2) / 2, spare=spare)

    missing = set(instances) - placed
    if missing:
        raise RuntimeError("spad_core: not drawn: %s" % " ".join(sorted(missing)))


def main():
    netlist_path = globals().get("netlist", os.path.join("spice", "spad_core.spice"))
    target = globals().get("block", "spad_core")
    output = globals().get("out", os.path.join("build", "gds", target + ".gds"))
    netlist = read_netlist(netlist_path)
    core = Core(target)
    ports = netlist[target]["ports"]
    if target == "spad_core":
        spad_core(core, netlist)
    else:
        print("placing %s alone" % target)
        BUILDERS[target](core, netlist, "x", ports, 0, 0)

    print("joining tracks")
    join_tracks(core)

    # Pins at the left edge on each port's lowest track; quiet nets are labelled where they lie
    edge = core.top.dbbox().left - 1.0
    pins = []
    for net in ports:
        holding = [channel for channel in core.channels if net in channel.spans]
        if not holding:
            raise RuntimeError("port %s is not drawn" % net)
        channel = min(holding, key=lambda c: c.y)
        if net not in core.quiet:
            channel.reach(net, edge + CAP)
        pins.append((net, channel.spans[net][0], channel.track(net)))
    for channel in core.channels:
        channel.draw()
    core.check()
    for net, x, y in pins:
        core.label(net, "metal3", x, y)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    core.layout.write(output)
    box = core.top.dbbox()
    print("wrote %s, %.1f x %.1f um" % (output, box.width(), box.height()))


main()
