# Colfold core layout

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
DEVICES = OUT / "devices"

# GDS layers of sky130A
DIFF = (65, 20)
TAP = (65, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Least width and spacing of each routing layer, with margin
SPACING = {MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3, MET5: 1.6}
WIRE = {MET2: 0.2, MET3: 0.4, MET4: 0.4, MET5: 1.6}
PITCH = 0.8

# Via cuts with the half sizes (x, y) of the metal below and above
VIAS = {
    (MET1, MET2): (VIA1, 0.075, (0.13, 0.16), (0.13, 0.16)),
    (MET2, MET3): (VIA2, 0.1, (0.14, 0.185), (0.17, 0.17)),
    (MET3, MET4): (VIA3, 0.1, (0.19, 0.16), (0.17, 0.17)),
    (MET4, MET5): (VIA4, 0.4, (0.6, 0.6), (0.8, 0.8)),
}
STACK = [MET1, MET2, MET3, MET4, MET5]

# Kit device generators by model name and resistor width
GENERATORS = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    ("sky130_fd_pr__res_xhigh_po", 0.35): "sky130_fd_pr__res_xhigh_po_0p35",
    ("sky130_fd_pr__res_xhigh_po", 0.69): "sky130_fd_pr__res_xhigh_po_0p69",
}


def fail(message):
    print(f"layout: error: {message}", file=sys.stderr)
    sys.exit(1)


def generator(model, width=None):
    key = model if width is None else (model, width)
    if key not in GENERATORS:
        fail(f"no device generator for {model}" + (f" {width:g} um wide" if width else ""))
    return GENERATORS[key]


def snap(value):
    """Round to the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


def number(text):
    return f"{text:g}".replace(".", "p").replace("-", "m")


# Schematic reading

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_netlist(path):
    """Instances of the one subcircuit in an ip file, with their sizes."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, instances = None, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].upper() == "X":
            nodes = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): float(v) for k, v in (w.split("=") for w in words[1:] if "=" in w)}
            instances[words[0]] = Instance(words[0], nodes[:-1], nodes[-1], params)
        elif words[0][0].upper() == "C" or words[0][0].upper() == "R":
            fail(f"{path.name}: ideal element {words[0]} left in a drawn block")
    if ports is None:
        fail(f"{path.name}: no .subckt line")
    return ports, instances


# Device generation in Magic

@dataclass
class Variant:
    generator: str
    params: dict

    @property
    def name(self):
        short = self.generator.replace("sky130_fd_pr__", "")
        return short + "".join(f"_{k}{number(v)}" for k, v in self.params.items()
                               if k in ("w", "l", "nf", "nx"))


def generate(variants):
    """Draw every device variant with Magic's own generators into build/layout/devices."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    for old in DEVICES.glob("*"):
        old.unlink()
    script = ["proc draw {name device params} {",
              "    load $name -silent",
              "    set p [sky130::${device}_defaults]",
              "    foreach {k v} $params { dict set p $k $v }",
              "    sky130::${device}_draw $p",
              "    save $name",
              "    gds write $name.gds",
              "}"]
    for v in variants:
        params = " ".join(f"{k} {val:g}" if isinstance(val, float) else f"{k} {val}"
                          for k, val in v.params.items())
        script.append(f"draw {v.name} {v.generator} {{{params}}}")
    script.append("quit -noprompt")
    (DEVICES / "generate.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.exists():
        fail(f"no Magic startup file at {rcfile} (is PDK_ROOT set?)")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                             cwd=DEVICES, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"Magic did not run: {error}")
    (DEVICES / "generate.log").write_text(run.stdout + run.stderr)
    missing = [v.name for v in variants if not (DEVICES / f"{v.name}.gds").exists()]
    if run.returncode != 0 or missing:
        fail(f"Magic did not write {', '.join(missing) or 'its devices'}; see {DEVICES / 'generate.log'}")
    cells = {}
    for v in variants:
        library = gdstk.read_gds(DEVICES / f"{v.name}.gds")
        top = [c for c in library.top_level()]
        if len(top) != 1:
            fail(f"{v.name}.gds holds {len(top)} top cells")
        cells[v.name] = top[0]
    return cells


# Shapes of a generated device

def boxes(cell, layer):
    found = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def outline(shapes):
    return (min(s[0] for s in shapes), min(s[1] for s in shapes),
            max(s[2] for s in shapes), max(s[3] for s in shapes))


@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: tuple
    side: str          # "down" or "up": the channel that the stub reaches

    def __post_init__(self):
        self.x, self.y = snap(self.x), snap(self.y)


class Drawing:
    """The top cell under construction, with the net of every routing shape."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []   # (layer, box, net)

    def place_cell(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def box(self, layer, x0, y0, x1, y1, net):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((layer, (x0, y0, x1, y1), net))

    def own(self, layer, box, net):
        """Record a device shape that routing must keep clear of."""
        self.shapes.append((layer, box, net))

    def via(self, lower, upper, x, y, net):
        x, y = snap(x), snap(y)
        i, j = STACK.index(lower), STACK.index(upper)
        for a, b in zip(STACK[i:j], STACK[i + 1:j + 1]):
            cut, half, below, above = VIAS[(a, b)]
            self.box(cut, x - half, y - half, x + half, y + half, net)
            self.box(a, x - below[0], y - below[1], x + below[0], y + below[1], net)
            self.box(b, x - above[0], y - above[1], x + above[0], y + above[1], net)

    def wire(self, layer, x0, y0, x1, y1, net, width=None):
        half = (width or WIRE[layer]) / 2
        if x0 == x1:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)
        elif y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
        else:
            fail("wires are straight")

    def label(self, layer, x, y, net):
        self.cell.add(gdstk.Label(net, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def check(self):
        """Fail on any two shapes of different nets that touch or sit closer than the layer's spacing."""
        by_layer = {}
        for layer, b, net in self.shapes:
            if layer in SPACING:
                by_layer.setdefault(layer, []).append((b, net))
        faults = []
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0][0])
            gap = SPACING[layer] - 1e-6
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] >= a[2] + gap:
                        break
                    if net_a == net_b:
                        continue
                    if b[1] < a[3] + gap and a[1] < b[3] + gap:
                        faults.append(f"{layer} {net_a} {tuple(round(v, 3) for v in a)} "
                                      f"against {net_b} {tuple(round(v, 3) for v in b)}")
        if faults:
            fail(f"{self.cell.name}: {len(faults)} routing clashes, first: " + "; ".join(faults[:5]))


class Reflected:
    """A view of a drawing that reflects a block about its own origin.

    flip turns the block upside down and mirror turns it left to right, so
    that the two halves of a differential pair can be drawn as mirror images."""

    def __init__(self, drawing, x, y, flip, mirror):
        self.drawing, self.x, self.y, self.flip, self.mirror = drawing, x, y, flip, mirror

    def point(self, x, y):
        return (2 * self.x - x if self.mirror else x), (2 * self.y - y if self.flip else y)

    def place_cell(self, cell, x, y):
        x, y = self.point(x, y)
        rotation = math.pi if self.mirror else 0
        self.drawing.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation,
                                              x_reflection=self.flip != self.mirror))

    def box(self, layer, x0, y0, x1, y1, net):
        self.drawing.box(layer, *self.point(x0, y0), *self.point(x1, y1), net)

    def own(self, layer, box, net):
        x0, y0 = self.point(box[0], box[1])
        x1, y1 = self.point(box[2], box[3])
        self.drawing.own(layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net)

    def via(self, lower, upper, x, y, net):
        self.drawing.via(lower, upper, *self.point(x, y), net)

    def wire(self, layer, x0, y0, x1, y1, net, width=None):
        self.drawing.wire(layer, *self.point(x0, y0), *self.point(x1, y1), net, width)

    def pin(self, pin):
        x, y = self.point(pin.x, pin.y)
        side = {"up": "down", "down": "up"}[pin.side] if self.flip else pin.side
        return Pin(pin.net, x, y, pin.layer, side)


# Blocks: one generated device with the nets of its terminals

class Block:
    cell = None
    flip = mirror = False

    def bind(self, cell):
        self.cell = cell
        self.frame_extent = tuple(v for corner in cell.bounding_box() for v in corner)
        taps = boxes(cell, TAP)
        self.frame_ring = outline(taps) if taps else None

    def turned(self, box):
        """A box of the cell's own frame as the block is placed."""
        if box is None:
            return None
        x0, y0, x1, y1 = box
        if self.mirror:
            x0, x1 = -x1, -x0
        if self.flip:
            y0, y1 = -y1, -y0
        return (x0, y0, x1, y1)

    @property
    def extent(self):
        return self.turned(self.frame_extent)

    @property
    def ring(self):
        return self.turned(self.frame_ring)

    @property
    def base(self):
        return self.ring[1] if self.ring else self.extent[1]

    def place(self, d, dx, dy):
        if not (self.flip or self.mirror):
            return self.draw(d, dx, dy)
        view = Reflected(d, dx, dy, self.flip, self.mirror)
        return [view.pin(p) for p in self.draw(view, dx, dy)]

    def ring_pin(self, d, dx, dy, net):
        """Join the guard ring's bottom bar to its net at the left side of the ring."""
        bars = [b for b in boxes(self.cell, MET1) if b[3] < self.body[1] and b[2] - b[0] > 1.0]
        if len(bars) != 1:
            fail(f"{self.cell.name}: found {len(bars)} guard ring bars")
        bar = bars[0]
        # Carry the bar to the ring's ends, so that abutted rings join on met1
        # whichever way each block is turned
        d.box(MET1, self.frame_ring[0] + dx, bar[1] + dy, self.frame_ring[2] + dx, bar[3] + dy, net)
        x = self.frame_ring[0] + 0.085 + dx
        y = (bar[1] + bar[3]) / 2 + dy
        d.via(MET1, MET2, x, y, net)
        return Pin(net, x, y, MET2, "down")


class Mos(Block):
    """Fingers of one or more transistors on shared diffusion, with dummies.

    Each entry of fingers is an instance name, or "dummy" for a finger whose
    terminals all sit on the block's dummy net. Without a width, every finger
    is as wide as its instance in the schematic."""

    def __init__(self, fingers, width=None, dummy=None, flip=False, mirror=False):
        self.fingers, self.width, self.dummy = fingers, width, dummy
        self.flip, self.mirror = flip, mirror

    def resolve(self, instances):
        real = [instances[f] for f in self.fingers if f != "dummy"]
        # Without a finger width, each finger takes its instance's width
        if self.width is None:
            widths = {i.params["w"] for i in real}
            if len(widths) != 1:
                fail(f"fingers {self.fingers} need one finger width, the schematic gives {sorted(widths)}")
            self.width = widths.pop()
        models = {i.model for i in real}
        lengths = {i.params["l"] for i in real}
        bulks = {i.nodes[3] for i in real}
        if len(models) != 1 or len(lengths) != 1 or len(bulks) != 1:
            fail(f"block {self.fingers} mixes models, lengths or bulks")
        self.model, self.length, self.bulk = models.pop(), lengths.pop(), bulks.pop()
        dummy = self.dummy or self.bulk
        terminals = []
        for f in self.fingers:
            if f == "dummy":
                terminals.append((dummy, dummy, dummy))
            else:
                d, g, s, _ = instances[f].nodes
                terminals.append((d, g, s))
        # Turn each finger so that neighbours share their strip
        for first in (0, 1):
            strips, gates = [], []
            for i, (d, g, s) in enumerate(terminals):
                left, right = (s, d) if (i > 0 and strips[-1] == s) or (i == 0 and first == 0) else (d, s)
                if i > 0 and strips[-1] != left:
                    break
                if i == 0:
                    strips.append(left)
                strips.append(right)
                gates.append(g)
            else:
                self.strips, self.gates = strips, gates
                break
        else:
            fail(f"fingers {self.fingers} cannot share diffusion in this order")
        self.variant = Variant(generator(self.model), {
            "w": self.width, "l": self.length, "nf": len(self.fingers),
            "topc": 1, "botc": 0, "viagb": 100, "viagl": 0, "viagr": 0, "viagt": 0})

    def widths(self):
        return [(f, self.width) for f in self.fingers if f != "dummy"]

    def draw(self, d, dx, dy):
        self.body = outline(boxes(self.cell, DIFF))
        metal = boxes(self.cell, MET1)
        span = self.body[3] - self.body[1]
        strips = sorted((b for b in metal if b[1] >= self.body[1] - 0.05 and b[3] <= self.body[3] + 0.05
                         and b[3] - b[1] > 0.5 * span), key=lambda b: b[0])
        pads = sorted((b for b in metal if b[1] > self.body[3]), key=lambda b: b[0])
        if len(strips) != len(self.strips) or len(pads) != len(self.gates):
            fail(f"{self.cell.name}: {len(strips)} strips and {len(pads)} gate pads, "
                 f"expected {len(self.strips)} and {len(self.gates)}")
        d.place_cell(self.cell, dx, dy)
        pins = []
        for b, net in zip(strips, self.strips):
            d.own(MET1, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy), net)
            x, y = (b[0] + b[2]) / 2 + dx, (b[1] + b[3]) / 2 + dy
            d.via(MET1, MET2, x, y, net)
            pins.append(Pin(net, x, y, MET2, "down"))
        for b, net in zip(pads, self.gates):
            d.own(MET1, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy), net)
        # Join each run of fingers on one gate net
        start = 0
        for i in range(1, len(pads) + 1):
            if i == len(pads) or self.gates[i] != self.gates[start]:
                net = self.gates[start]
                first, last, middle = pads[start], pads[i - 1], pads[(start + i - 1) // 2]
                d.box(MET1, first[0] + dx, first[1] + dy, last[2] + dx, last[3] + dy, net)
                # Keep the via's metal off the strips below the pad
                x, y = (middle[0] + middle[2]) / 2 + dx, middle[1] + 0.16 + dy
                d.via(MET1, MET2, x, y, net)
                pins.append(Pin(net, x, y, MET2, "up"))
                start = i
        pins.append(self.ring_pin(d, dx, dy, self.bulk))
        return pins


class Res(Block):
    """A poly resistor drawn as equal segments in series."""

    def __init__(self, name, segments=1, flip=False, mirror=False):
        self.name, self.segments = name, segments
        self.flip, self.mirror = flip, mirror

    def resolve(self, instances):
        i = instances[self.name]
        self.nodes, self.bulk = i.nodes[:2], i.nodes[2]
        self.length = i.params["l"] / self.segments
        self.variant = Variant(generator(i.model, i.params["w"]), {
            "l": round(self.length, 3), "nx": self.segments, "viagb": 100})

    def widths(self):
        return []

    def names(self):
        return [self.name]

    def draw(self, d, dx, dy):
        metal = boxes(self.cell, MET1)
        self.body = outline([b for b in metal if b[2] - b[0] < 1.0])
        top = sorted((b for b in metal if b[1] > 0), key=lambda b: b[0])
        bottom = sorted((b for b in metal if b[3] < 0 and b[2] - b[0] < 1.0), key=lambda b: b[0])
        n = self.segments
        if len(top) != n or len(bottom) != n:
            fail(f"{self.cell.name}: {len(top)} and {len(bottom)} resistor pads for {n} segments")
        d.place_cell(self.cell, dx, dy)
        a, b = self.nodes
        nets_top = [None] * n
        nets_bottom = [None] * n
        nets_bottom[0] = a
        for k in range(n - 1):
            inner = f"{self.name}.{k}"
            pair = (top if k % 2 == 0 else bottom)
            nets = nets_top if k % 2 == 0 else nets_bottom
            nets[k] = nets[k + 1] = inner
            d.box(MET1, pair[k][0] + dx, pair[k][1] + dy, pair[k + 1][2] + dx, pair[k + 1][3] + dy, inner)
        if n % 2:
            nets_top[n - 1] = b
        else:
            nets_bottom[n - 1] = b
        pins = []
        for pads, nets, side in ((top, nets_top, "up"), (bottom, nets_bottom, "down")):
            for pad, net in zip(pads, nets):
                d.own(MET1, (pad[0] + dx, pad[1] + dy, pad[2] + dx, pad[3] + dy), net)
                if net in (a, b):
                    x, y = (pad[0] + pad[2]) / 2 + dx, (pad[1] + pad[3]) / 2 + dy
                    d.via(MET1, MET2, x, y, net)
                    pins.append(Pin(net, x, y, MET2, side))
        pins.append(self.ring_pin(d, dx, dy, self.bulk))
        return pins


class Cap(Block):
    """A MIM capacitor; the top plate and the bottom plate's contact strip are on met4."""

    def __init__(self, name, mirror=False):
        self.name, self.mirror = name, mirror

    def resolve(self, instances):
        i = instances[self.name]
        self.nodes, self.bulk = i.nodes, None
        self.variant = Variant(generator(i.model), {"w": i.params["w"], "l": i.params["l"]})

    def widths(self):
        return []

    def names(self):
        return [self.name]

    def draw(self, d, dx, dy):
        plates = sorted(boxes(self.cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if len(plates) != 2:
            fail(f"{self.cell.name}: expected two met4 shapes")
        strip, plate = plates
        bottom = outline(boxes(self.cell, MET3))
        d.place_cell(self.cell, dx, dy)
        top_net, bottom_net = self.nodes
        d.own(MET4, (plate[0] + dx, plate[1] + dy, plate[2] + dx, plate[3] + dy), top_net)
        d.own(MET4, (strip[0] + dx, strip[1] + dy, strip[2] + dx, strip[3] + dy), bottom_net)
        d.own(MET3, (bottom[0] + dx, bottom[1] + dy, bottom[2] + dx, bottom[3] + dy), bottom_net)
        return [Pin(top_net, (plate[0] + plate[2]) / 2 + dx, plate[1] + 0.3 + dy, MET4, "down"),
                Pin(bottom_net, (strip[0] + strip[2]) / 2 + dx, strip[1] + 0.3 + dy, MET4, "down")]


class Array(Block):
    """Unit MIM capacitors on a grid, rows listed from the bottom.

    Each entry is an instance name or "dummy"; a ring of dummies is added around
    the grid. Units of one net above each other are chained on met4, dummies join
    their neighbours and a met4 shield on the bulk net runs in every gap between
    columns. Each net leaves its column on met5 over the units beyond it, up for
    top plates and down for bottom plates unless exits says otherwise. With
    mirror "right" the right half of the columns is drawn mirrored, so that the
    two halves are mirror images, and with "all" every column is. The units in
    alone sit alone in their columns among dummies."""

    PITCH_X = 8.5
    PITCH_Y = 7.0

    def __init__(self, grid, bulk="vssa", ring=True, exits=None, mirror="none", alone=()):
        self.grid, self.bulk, self.exits, self.ringed, self.alone = grid, bulk, exits or {}, ring, alone
        if ring:
            width = len(grid[0]) + 2
            self.grid = [["dummy"] * width] + [["dummy"] + row + ["dummy"] for row in grid] + [["dummy"] * width]
        columns = len(self.grid[0])
        first = {"none": columns, "right": (columns + 1) // 2, "all": 0}[mirror]
        # Turn the columns of lone units the other way, so that a pair of them
        # at the centre face each other with their top plates
        lone = {c for row in self.grid for c, name in enumerate(row) if name in alone}
        self.mirrored = {c for c in range(columns) if (c >= first) != (c in lone)}

    def resolve(self, instances):
        names = {n for row in self.grid for n in row if n != "dummy"}
        models = {(instances[n].model, instances[n].params["w"], instances[n].params["l"]) for n in names}
        if len(models) != 1:
            fail(f"array units differ: {models}")
        model, w, l = models.pop()
        self.nets = {n: tuple(instances[n].nodes) for n in names}
        self.nets["dummy"] = (self.bulk, self.bulk)
        self.variant = Variant(generator(model), {"w": w, "l": l})

    def names(self):
        return [n for row in self.grid for n in row if n != "dummy"]

    def widths(self):
        return []

    def column_box(self, box, c):
        """A box of the unit cell as drawn in column c, in the block's frame."""
        if c in self.mirrored:
            box = (-box[2], box[1], -box[0], box[3])
        return (box[0] + c * self.PITCH_X, box[1], box[2] + c * self.PITCH_X, box[3])

    def lead_x(self, kind, c):
        """Where a top plate (kind 0) or bottom plate (kind 1) of column c leaves.

        A bottom plate whose strip faces the strip of the next column moves its
        via toward its own plate, clear of the shield between the strips."""
        box = self.column_box(self.plate if kind == 0 else self.strip, c)
        x = (box[0] + box[2]) / 2
        strip_right = c not in self.mirrored
        neighbour = c + 1 if strip_right else c - 1
        if kind == 1 and 0 <= neighbour < len(self.grid[0]) and (neighbour in self.mirrored) == strip_right:
            x += -0.55 if strip_right else 0.55
        return snap(x)

    def bind(self, cell):
        self.cell = cell
        strip, plate = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.plate, self.strip, self.bottom = plate, strip, outline(boxes(cell, MET3))
        rows, cols = len(self.grid), len(self.grid[0])
        if self.mirrored and abs(self.bottom[0] + self.bottom[2]) > 1e-6:
            fail(f"{cell.name}: a mirrored column needs a bottom plate centred on the unit's origin")
        b = self.bottom
        self.frame_extent = (b[0], b[1], b[2] + (cols - 1) * self.PITCH_X, b[3] + (rows - 1) * self.PITCH_Y)
        self.frame_ring = None

    def draw(self, d, dx, dy):
        py = self.PITCH_Y
        plate, strip, bottom = self.plate, self.strip, self.bottom
        rows, cols = len(self.grid), len(self.grid[0])

        def at(box, r, c):
            b = self.column_box(box, c)
            return (b[0] + dx, b[1] + r * py + dy, b[2] + dx, b[3] + r * py + dy)

        def outer(c, side):
            """The met4 shape of column c that lies at its left (0) or right (1) side."""
            shapes = sorted((at(plate, 0, c), at(strip, 0, c)), key=lambda b: b[0])
            return shapes[side], shapes[side] == at(plate, 0, c)

        # Place the units
        for r in range(rows):
            for c in range(cols):
                top, bot = self.nets[self.grid[r][c]]
                x = c * self.PITCH_X + dx
                if c in self.mirrored:
                    view = Reflected(d, x, r * py + dy, False, True)
                    view.place_cell(self.cell, x, r * py + dy)
                else:
                    d.place_cell(self.cell, x, r * py + dy)
                d.own(MET4, at(plate, r, c), top)
                d.own(MET4, at(strip, r, c), bot)
                d.own(MET3, at(bottom, r, c), bot)

        # Chain equal nets up each column
        for c in range(cols):
            for r in range(rows - 1):
                (t0, b0), (t1, b1) = self.nets[self.grid[r][c]], self.nets[self.grid[r + 1][c]]
                if t0 == t1:
                    lo, hi = at(plate, r, c), at(plate, r + 1, c)
                    d.box(MET4, lo[0] + 1.0, lo[3], lo[2] - 1.0, hi[1], t0)
                if b0 == b1:
                    lo, hi = at(strip, r, c), at(strip, r + 1, c)
                    d.box(MET4, lo[0], lo[3], lo[2], hi[1], b0)

        # Give a lone unit the chains of a unit inside a column, half into each
        # gap: the top-plate chain above (its lead takes the gap below) and the
        # strip chain both ways
        half = (py - (plate[3] - plate[1])) / 2 - 0.15
        for r in range(rows):
            for c in range(cols):
                if self.grid[r][c] in self.alone:
                    top, bot = self.nets[self.grid[r][c]]
                    p, q = at(plate, r, c), at(strip, r, c)
                    d.box(MET4, p[0] + 1.0, p[3], p[2] - 1.0, p[3] + half, top)
                    d.box(MET4, q[0], p[1] - half, q[2], q[1], bot)
                    d.box(MET4, q[0], q[3], q[2], p[3] + half, bot)

        # Join the plates of each dummy, and neighbouring dummies along each row
        for r in range(rows):
            for c in range(cols):
                if self.grid[r][c] != "dummy":
                    continue
                p, q = at(plate, r, c), at(strip, r, c)
                if p[0] < q[0]:
                    d.box(MET4, p[2] - 0.5, -0.5 + r * py + dy, q[0] + 0.1, 0.5 + r * py + dy, self.bulk)
                else:
                    d.box(MET4, q[2] - 0.1, -0.5 + r * py + dy, p[0] + 0.5, 0.5 + r * py + dy, self.bulk)
                if c + 1 < cols and self.grid[r][c + 1] == "dummy":
                    (lo, _), (hi, hi_plate) = outer(c, 1), outer(c + 1, 0)
                    y0, y1 = at(strip, r, c)[1] + 1.0, at(strip, r, c)[3] - 1.0
                    d.box(MET4, lo[0], y0, hi[0] + 0.5 if hi_plate else hi[2], y1, self.bulk)

        # Shield every gap between columns
        for c in range(cols - 1):
            x = snap((outer(c, 1)[0][2] + outer(c + 1, 0)[0][0]) / 2)
            d.box(MET4, x - 0.2, at(strip, 0, c)[1], x + 0.2, at(strip, rows - 1, c)[3], self.bulk)

        # Lead every net out of its column on met5
        pins = []
        for c in range(cols):
            for kind, box in ((0, plate), (1, strip)):
                seen = set()
                for r in range(rows):
                    net = self.nets[self.grid[r][c]][kind]
                    if (net == self.bulk and self.ringed) or net in seen:
                        continue
                    seen.add(net)
                    side = self.exits.get(net, "up" if kind == 0 else "down")
                    units = [q for q in range(rows) if self.nets[self.grid[q][c]][kind] == net]
                    q = max(units) if side == "up" else min(units)
                    # Put a top plate's via in the gap beyond the unit, clear of the
                    # capacitor, on a stub as wide as a chain, and a bottom plate's on
                    # its contact strip
                    b, m = at(box, q, c), at(bottom, q, c)
                    x = self.lead_x(kind, c) + dx
                    if kind == 0:
                        y = snap(m[3] + (py - (m[3] - m[1])) / 2 if side == "up" else m[1] - (py - (m[3] - m[1])) / 2)
                        d.box(MET4, b[0] + 1.0, b[3] - 0.2 if side == "up" else b[1] + 0.2, b[2] - 1.0, y, net)
                    else:
                        y = snap(b[3] - 0.8 if side == "up" else b[1] + 0.8)
                        d.box(MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6, net)
                    d.via(MET4, MET5, x, y, net)
                    edge = self.extent[3] + dy if side == "up" else self.extent[1] + dy
                    d.wire(MET5, x, y, x, edge, net)
                    pins.append(Pin(net, x, edge, MET5, side))
        if not self.ringed:
            return pins
        # Tie the ring to its net at the bottom left corner
        b = at(strip, 0, 0)
        x, y = snap((b[0] + b[2]) / 2), snap(b[1] + 0.8)
        d.box(MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6, self.bulk)
        d.via(MET4, MET5, x, y, self.bulk)
        d.wire(MET5, x, y, x, self.extent[1] + dy, self.bulk)
        pins.append(Pin(self.bulk, x, self.extent[1] + dy, MET5, "down"))
        return pins


# Rows of blocks with a routing channel below and above each row

ABUT = None
MARGIN = 0.9
CAP_MARGIN = 1.8     # MIM bottom plates keep 1.2 um from other met3


@dataclass
class Row:
    blocks: list
    spaces: list = field(default_factory=list)   # space before each block after the first, ABUT to share rings
    centre: object = None                        # the row's axis from its placed blocks, else its middle


def between(left, right):
    """A row axis through the middle of the gap between two of its blocks."""
    def axis(placed):
        edges = {id(b): (b.extent[0] + dx, b.extent[2] + dx) for b, dx, _ in placed}
        return (edges[id(left)][1] + edges[id(right)][0]) / 2
    return axis


def staggered(block):
    """A row axis half a finger of block off the row's middle.

    A turned-over row whose strips face those of the row above across one
    channel is staggered, so that stubs of different nets never meet."""
    def axis(placed):
        strips = sorted((b[0] + b[2]) / 2 for b in boxes(block.cell, MET1)
                        if b[1] < 0 < b[3] and b[2] - b[0] < 1.0)
        if len(strips) < 2:
            fail(f"{block.cell.name}: no finger pitch")
        middle = (min(b.extent[0] + dx for b, dx, _ in placed) + max(b.extent[2] + dx for b, dx, _ in placed)) / 2
        return middle + (strips[1] - strips[0]) / 2
    return axis


def build(name, netlist, rows, probes=(), shield=None, first=(), last=()):
    """Place the rows bottom to top, route every pin to its channel and join channels with trunks.

    The groups of nets in first take the lowest tracks of every channel that
    they use and those in last the highest, the nets of one group sharing a
    track."""
    ports, instances = read_netlist(netlist)
    for row in rows:
        for block in row.blocks:
            block.resolve(instances)
    return name, ports, instances, rows, probes, shield, (first, last)


def draw(name, ports, instances, rows, probes, shield, ends, cells):
    d = Drawing(name)
    # Place each row's blocks left to right on a common ring bottom
    layouts = []
    for row in rows:
        for block in row.blocks:
            block.bind(cells[block.variant.name])
        previous, placed = None, []
        for k, block in enumerate(row.blocks):
            space = row.spaces[k - 1] if k > 0 and k - 1 < len(row.spaces) else 2.0
            if previous is None:
                dx = -block.extent[0]
            elif space is ABUT:
                if not (previous.ring and block.ring) or previous.bulk != block.bulk:
                    fail(f"{name}: only rings on one bulk net may abut")
                if abs((previous.ring[3] - previous.ring[1]) - (block.ring[3] - block.ring[1])) > 1e-6:
                    fail(f"{name}: only rings of one height may abut, since their contacts must line up")
                dx = previous.ring[2] + previous_dx - 0.17 - block.ring[0]
            else:
                dx = previous.extent[2] + previous_dx + space - block.extent[0]
            dx = snap(dx)
            placed.append((block, dx, snap(-block.base)))
            previous, previous_dx = block, dx
        # Centre the row on the common axis at x = 0
        if row.centre:
            centre = row.centre(placed)
        else:
            centre = (min(b.extent[0] + dx for b, dx, _ in placed) + max(b.extent[2] + dx for b, dx, _ in placed)) / 2
        placed = [(b, snap(dx - centre), oy) for b, dx, oy in placed]
        low = min(b.extent[1] + oy for b, _, oy in placed)
        high = max(b.extent[3] + oy for b, _, oy in placed)
        scratch = Drawing("scratch")
        pins = []
        for block, dx, oy in placed:
            pins += block.place(scratch, dx, oy)
        margin = CAP_MARGIN if any(isinstance(b, (Cap, Array)) for b in row.blocks) else MARGIN
        layouts.append((placed, low, high, pins, margin))

    # Share one channel between each row and the next
    def channel(k, pin):
        return k if pin.side == "down" else k + 1

    from_below = [set() for _ in range(len(rows) + 1)]
    from_above = [set() for _ in range(len(rows) + 1)]
    for k, (_, _, _, pins, _) in enumerate(layouts):
        for pin in pins:
            (from_below if pin.side == "up" else from_above)[channel(k, pin)].add(pin.net)
    members = [a | b for a, b in zip(from_below, from_above)]
    # With a shield net every track has a shield track on each side
    step = 2 if shield else 1
    channels, stubs, shields = [], [], []

    def open_channel(y, k):
        """Tracks of the nets in first, then from below, of both rows, from above, and those in last.

        The nets of one group in first or last share one track, each on its own side."""
        below, above = from_below[k], from_above[k]
        first, last = ([g for g in (tuple(n for n in group if n in below | above) for group in end) if g]
                       for end in ends)
        taken = {n for group in first + last for n in group}
        order = list(first)
        order += [(n,) for n in sorted(below - above - taken)]
        order += [(n,) for n in sorted((below & above) - taken)]
        order += [(n,) for n in sorted(above - below - taken)]
        order += last
        channels.append({net: y + (step * i + step - 0.5) * PITCH for i, group in enumerate(order) for net in group})
        if shield:
            shields.extend(y + (2 * i + 0.5) * PITCH for i in range(len(order) + 1))
        return snap(y + (step * len(order) + step - 1) * PITCH)

    y = 0.0
    for k, (placed, low, high, pins, margin) in enumerate(layouts):
        top = open_channel(y, k)
        shift = snap(top + margin - low)
        for block, dx, oy in placed:
            for p in block.place(d, dx, oy + shift):
                stubs.append((p, channel(k, p)))
        y = snap(high + shift + margin)
    open_channel(y, len(rows))
    if sum(len(c) for c in channels) != sum(len(m) for m in members):
        fail(f"{name}: channel tracks do not match the pins")
    edge = min(b.extent[0] + dx for placed, *_ in layouts for b, dx, _ in placed)
    route(d, channels, stubs, ports, probes, edge, shield, shields)
    d.check()
    return d.cell


def route(d, channels, stubs, ports, probes, edge, shield=None, shields=()):
    # Draw the stubs and note the reach of every track
    reach = {}
    landings = {}
    for pin, c in stubs:
        track = channels[c][pin.net]
        d.wire(pin.layer, pin.x, pin.y, pin.x, track, pin.net)
        # Stubs from above and below that meet a track at nearly one place share a via
        near = {MET2: 0.45, MET4: 0.5, MET5: 1.7}[pin.layer]
        placed = landings.setdefault((c, pin.net, pin.layer), [])
        shared = next((x for x in placed if abs(x - pin.x) < near), None)
        if shared is None:
            lower, upper = (MET2, MET3) if pin.layer == MET2 else (MET3, pin.layer)
            d.via(lower, upper, pin.x, track, pin.net)
            placed.append(pin.x)
        elif shared != pin.x:
            d.wire(pin.layer, pin.x, track, shared, track, pin.net)
        low, high = reach.get((c, pin.net), (pin.x, pin.x))
        reach[(c, pin.net)] = (min(low, pin.x), max(high, pin.x))
    # Give every net that spans channels a trunk at the left
    spans = {}
    for c, net in reach:
        spans.setdefault(net, []).append(c)
    left = snap(min(min(v[0] for v in reach.values()), edge) - 1.5)
    right = snap(max(v[1] for v in reach.values()) + 0.5)
    step = 2 if shield else 1
    trunks = {}
    if shield:
        spans.setdefault(shield, [])
        trunks[shield] = left
    for net in sorted(n for n, cs in spans.items() if len(cs) > 1 and n != shield):
        trunks[net] = left - (len(trunks) * step - (1 if shield else 0)) * PITCH
    for (c, net), (low, high) in reach.items():
        track = channels[c][net]
        if net in trunks:
            low = min(low, trunks[net])
            d.via(MET3, MET4, trunks[net], track, net)
        d.wire(MET3, low - 0.2, track, high + 0.2, track, net)
    for net, x in trunks.items():
        ys = [channels[c][net] for c in spans[net]] + (list(shields) if net == shield else [])
        d.wire(MET4, x, min(ys), x, max(ys), net)
    # Shield tracks across every channel, tied to shield trunks between the trunks
    if shield:
        low = min(trunks.values()) - PITCH
        xs = [low + 2 * k * PITCH for k in range(len(trunks))]
        for y in shields:
            d.wire(MET3, low - 0.2, y, right, y, shield)
            for x in xs:
                d.via(MET3, MET4, x, y, shield)
        for x in xs:
            d.wire(MET4, x, min(shields), x, max(shields), shield)
    # Label ports and probed nets
    for net in list(ports) + list(probes):
        if net in trunks:
            d.label(MET4, trunks[net], max(channels[c][net] for c in spans[net]), net)
        elif net in spans:
            c = spans[net][0]
            d.label(MET3, reach[(c, net)][0], channels[c][net], net)
        else:
            fail(f"{d.cell.name}: net {net} has no pin")
    lonely = [net for net, cs in spans.items() if len(cs) == 1 and net not in ports
              and sum(1 for p, c in stubs if p.net == net) < 2]
    if lonely:
        fail(f"{d.cell.name}: nets with a single pin: {', '.join(lonely)}")


# Colfold common-mode feedback

def cmfb():
    rows = [
        # Diode loads as a cross-quad of 1 um fingers, drawn as the OTA's steered
        # sinks, so that the 1:1 mirror keeps its ratio. The lower row is turned
        # over, so that the drains of both rows meet in the one channel between
        # them with the cascodes' sources.
        Row([Mos(["XMcb"], 2.0), Mos(["dummy", "XMd2", "XMd2", "XMd1", "XMd1", "dummy"], 1.0, flip=True),
             Cap("XCs1"), Cap("XCs2")], [2.0, 2.0, 2.0]),
        # The other row of the quad and the cascodes, each the width of the OTA
        # cascode that it copies
        Row([Mos(["dummy", "XMd1", "XMd1", "XMd2", "XMd2", "dummy"], 1.0),
             Mos(["XMdc1"], 4.0), Mos(["XMdc2"], 4.0, mirror=True)], [2.0, ABUT]),
        # PMOS mirror, the tails on both sides of the bias diode
        Row([Mos(["dummy", "XMtail1", "XMtail1", "XMbias", "XMbias", "XMtail2", "XMtail2", "dummy"], 6.0),
             Mos(["dummy", "XMcb_src"], 6.0)], [ABUT]),
        # Error pair as a cross-quad, one well per quarter since each half has its own tail
        Row([Mos(["dummy", "XM1", "XM1", "dummy"], 0.5), Mos(["dummy", "XM2", "XM2", "dummy"], 0.5)]),
        Row([Mos(["dummy", "XM2", "XM2", "dummy"], 0.5), Mos(["dummy", "XM1", "XM1", "dummy"], 0.5)]),
        # Sense divider, cascode-gate resistor and degeneration
        Row([Res("XRs1", 14), Res("XRs2", 14), Res("XRcb", 4), Res("XRdeg")]),
    ]
    return build("colfold_cmfb", ROOT / "ip/colfold_cmfb.spice", rows, probes=["sense"])


# Colfold OTA

def ota():
    pair = ["XMp2p", "XMp2p"], ["XMp2n", "XMp2n"]
    # The second of each pair of single devices is the mirror image of the
    # first, and every track runs between shield tracks. The hold switches then
    # couple az_hold to azp and azn alike: 0.05 fF more on one side moved the
    # stored level by 100 uV.
    rows = [
        # Fixed folding sinks and their diode as one common-centroid group over
        # two rows, two 3 um fingers to a unit, beside the steered sinks as a
        # cross-quad. The lower row is turned over, so that the drains of both
        # rows meet in the one channel between them.
        Row([fixed := Mos(["dummy", "XMs2", "XMs2", "XMbn", "XMbn", "XMs1", "XMs1", "dummy"], 3.0, flip=True),
             Mos(["dummy", "XMt2", "XMt2", "XMt1", "XMt1", "dummy"], 1.0, flip=True)], centre=staggered(fixed)),
        Row([Mos(["dummy", "XMs1", "XMs1", "XMs2", "XMs2", "XMs1", "XMs1", "XMs2", "XMs2", "dummy"], 3.0),
             Mos(["dummy", "XMt1", "XMt1", "XMt2", "XMt2", "dummy"], 1.0)]),
        # Cascode-gate diode, the cascodes about the sink diode's cascode, the
        # second-stage NMOS and the autozero switches
        Row([Mos(["XMcb"], 2.0), Mos(["XMc1"], 4.0), Mos(["XMbnc"]), Mos(["XMc2"], 4.0, mirror=True),
             Mos(["dummy"] + ["XMn2p"] * 2 + ["XMn2n"] * 4 + ["XMn2p"] * 2 + ["dummy"], 5.0),
             Mos(["XSw1"]), Mos(["XSw2"], mirror=True)],
            [2.0, ABUT, ABUT, 2.0, 2.0, 2.0]),
        # Main and auxiliary pairs, each a cross-quad in its own well with
        # dummies, beside the hold and Miller capacitors
        Row([Mos(["dummy", "XM1", "XM1", "XM2", "XM2", "dummy"], 5.0),
             Mos(["dummy", "XMa1", "XMa1", "XMa2", "XMa2", "dummy"], 5.0),
             Cap("XCh1"), Cap("XCh2", mirror=True)], [3.0, 3.0, 2.0]),
        Row([Mos(["dummy", "XM2", "XM2", "XM1", "XM1", "dummy"], 5.0),
             Mos(["dummy", "XMa2", "XMa2", "XMa1", "XMa1", "dummy"], 5.0),
             Cap("XCc1"), Cap("XCc2", mirror=True)], [3.0, 3.0, 2.0]),
        # PMOS mirror: tails and first-stage sources placed symmetrically about
        # the bias diode, then the sink diode's and the cascode gate's sources
        Row([Mos(["dummy"] + ["XMauxtail"] * 2 + ["XMtail"] * 2 + ["XMo1"] * 2 + ["XMbias"] * 2
                 + ["XMo2"] * 2 + ["XMtail"] * 2 + ["XMauxtail"] * 2 + ["dummy"], 6.0),
             Mos(["dummy", "XMbn_src", "XMbn_src", "XMcb_src"], 6.0)], [ABUT]),
        # Second-stage PMOS sources, the two sides interleaved by pairs, with the
        # rest of the tails
        Row([Mos(["XMp2p"] + (pair[1] + pair[0]) * 3 + ["dummy"], 6.0),
             Mos(["dummy"] + ["XMtail"] * 2 + ["XMauxtail"] * 2, 6.0)], [ABUT]),
        # The other side's sources, the cascode-gate resistor and the Miller zero
        # resistors
        Row([Mos(["XMp2n"] + (pair[0] + pair[1]) * 3 + ["dummy"], 6.0),
             Res("XRcb", 8), Res("XRz1"), Res("XRz2", mirror=True)]),
    ]
    return build("colfold_ota", ROOT / "ip/colfold_ota.spice", rows, probes=["o1p", "o1n", "azp", "azn"],
                 shield="vssa")


# Colfold modulator

def modulator():
    # Name the unit capacitors of each group in order
    groups = {"Fp": "Xinput_fixed_p", "Fn": "Xinput_fixed_n", "Rp": "Xinput_range_p", "Rn": "Xinput_range_n",
              "Cp": "Xfeedback_p", "Cn": "Xfeedback_n"}
    count = {key: 0 for key in groups}

    def column(key):
        names = []
        for _ in range(6):
            count[key] += 1
            names.append(f"{groups[key]}{count[key]}")
        return names

    # Columns from the centre outwards, the same on both sides, so that every
    # group has its centroid on the centre line; the fixed units sit next to Cf
    half = ["Fp", "Fn", "Rp", "Rn", "Rp", "Rn", "Rp", "Rn"]
    left = [column(k) for k in half][::-1]
    right = [column(k) for k in half]
    # A column of dummies on each side keeps the packet's plates away from the
    # feedback units' summing-node plates
    packet_a = ["dummy", "dummy", "dummy", "Xpacket_a", "dummy", "dummy"]
    packet_b = ["dummy", "dummy", "dummy", "Xpacket_b", "dummy", "dummy"]
    spacer = ["dummy"] * 6
    columns = left + [column("Cp"), spacer, packet_a, packet_b, spacer, column("Cn")] + right
    grid = [[col[r] for col in columns] for r in range(6)]
    soft_a = [[f"Xsoft_a{c + 1}" for c in range(3)], [f"Xsoft_a{c + 4}" for c in range(3)]]
    soft_b = [[f"Xsoft_b{c + 1}" for c in range(3)][::-1], [f"Xsoft_b{c + 4}" for c in range(3)][::-1]]
    # Ca and Cb lead their top plates down to their switches and their bottom
    # plates up to their drivers. A wire that moves with a bottom plate must
    # couple to sump and sumn alike and to outp and outn alike, since the loop
    # has not settled when the crossbar opens: 0.3 fF from bota to outn alone
    # cost 0.02 % of up/down match.
    array = Array(grid, exits={"topa": "down", "topb": "down", "bota": "up", "botb": "up"}, mirror="right",
                  alone=["Xpacket_a", "Xpacket_b"])
    bypass_a, bypass_b = Mos(["Xbypass_a"]), Mos(["Xbypass_b"], mirror=True)

    rows = [
        # Summing-node autozero, range and park switches, the n side the mirror
        # image of the p side
        Row([Mos(["Xpark_p"]), Mos(["Xrange_p"]), Mos(["Xzero_dummy_p"]), Mos(["Xzero_p"]),
             Mos(["Xzero_n"], mirror=True), Mos(["Xzero_dummy_n"], mirror=True),
             Mos(["Xrange_n"], mirror=True), Mos(["Xpark_n"], mirror=True)]),
        # Top-plate switches right under the packet pair, turned over so that
        # their drains meet the plates' wires in the channel below the array: the
        # four crossbar switches alike at the centre, then the top-plate resets
        # and the crossbar dummies, the b side the mirror image of the a side
        Row([Mos(["Xcross_dummy_an"], flip=True), Mos(["Xcross_dummy_ap"], flip=True),
             Mos(["Xreset_a"], flip=True), Mos(["Xcross_an"], flip=True), Mos(["Xcross_ap"], flip=True),
             Mos(["Xcross_bn"], flip=True, mirror=True), Mos(["Xcross_bp"], flip=True, mirror=True),
             Mos(["Xreset_b"], flip=True, mirror=True), Mos(["Xcross_dummy_bn"], flip=True, mirror=True),
             Mos(["Xcross_dummy_bp"], flip=True, mirror=True)]),
        # The capacitor array: summing-node plates and the packet's top plates
        # leave at the bottom, inputs, outputs and the packet's bottom plates at
        # the top, so that no summing-node wire runs beside a bottom-plate wire.
        # The right half is the mirror image of the left, and Ca and Cb face
        # each other with their top plates.
        Row([array]),
        # Bottom-plate drive above the array: the edge-shaping capacitors and
        # resistors, plate drivers and reset bypasses, and the output short in
        # two halves at the ends. Every bottom-plate wire from this row then
        # crosses both output wires alike. The generator staggers the gate
        # contacts of 0.15 um fingers, so those stay single.
        Row([Mos(["Xshort"], 8.0), Array(soft_a, ring=False, exits={"mida": "down"}), Res("Xsoft_a", 2),
             Mos(["Xhigh_a"]), Mos(["Xlow_a"]), Mos(["Xbypass_mid_a"]), Res("Xslow_a", 2), bypass_a,
             bypass_b, Res("Xslow_b", 2, mirror=True), Mos(["Xbypass_mid_b"], mirror=True),
             Mos(["Xlow_b"], mirror=True), Mos(["Xhigh_b"], mirror=True), Res("Xsoft_b", 2, mirror=True),
             Array(soft_b, ring=False, exits={"midb": "down"}, mirror="all"), Mos(["Xshort"], 8.0, mirror=True)],
            centre=between(bypass_a, bypass_b)),
    ]
    # The packet's plate wires take the tracks next to their switches and
    # drivers, a and b on one track each side of the axis
    return build("colfold_modulator", ROOT / "ip/colfold_modulator.spice", rows,
                 probes=["topa", "topb", "bankp", "bankn"], shield="vssa",
                 first=[("topa", "topb")], last=[("bota", "botb")])


def check_sizes(name, instances, rows):
    """Every instance is drawn once, with the schematic's total width."""
    drawn, width = set(), {}
    for row in rows:
        for block in row.blocks:
            if isinstance(block, Mos):
                for f, w in block.widths():
                    width[f] = width.get(f, 0.0) + w
                    drawn.add(f)
            else:
                for unit in block.names():
                    if unit in drawn:
                        fail(f"{name}: {unit} drawn twice")
                    drawn.add(unit)
    for i in instances.values():
        if i.name not in drawn:
            fail(f"{name}: {i.name} is not drawn")
        if i.name in width:
            want = i.params["w"] * i.params.get("m", 1)
            if abs(width[i.name] - want) > 1e-6:
                fail(f"{name}: {i.name} drawn {width[i.name]:g} um wide, schematic {want:g} um")


def main():
    plans = [cmfb(), ota(), modulator()]
    variants = {}
    for name, ports, instances, rows, probes, shield, ends in plans:
        check_sizes(name, instances, rows)
        for row in rows:
            for block in row.blocks:
                variants[block.variant.name] = block.variant
    print(f"layout: drawing {len(variants)} device variants with Magic")
    cells = generate(list(variants.values()))
    OUT.mkdir(parents=True, exist_ok=True)
    for name, ports, instances, rows, probes, shield, ends in plans:
        top = draw(name, ports, instances, rows, probes, shield, ends, cells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = OUT / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: {name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
