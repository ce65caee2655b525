# Colfold core layout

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


# Blocks: one generated device with the nets of its terminals

class Block:
    cell = None

    def bind(self, cell):
        self.cell = cell
        self.extent = tuple(v for corner in cell.bounding_box() for v in corner)
        taps = boxes(cell, TAP)
        self.ring = outline(taps) if taps else None

    @property
    def base(self):
        return self.ring[1] if self.ring else self.extent[1]

    def ring_pin(self, d, dx, dy, net):
        """Join the guard ring's bottom bar to its net at the left side of the ring."""
        bars = [b for b in boxes(self.cell, MET1) if b[3] < self.body[1] and b[2] - b[0] > 1.0]
        if len(bars) != 1:
            fail(f"{self.cell.name}: found {len(bars)} guard ring bars")
        bar = bars[0]
        d.own(MET1, (bar[0] + dx, bar[1] + dy, bar[2] + dx, bar[3] + dy), net)
        x = self.ring[0] + 0.085 + dx
        y = (bar[1] + bar[3]) / 2 + dy
        d.via(MET1, MET2, x, y, net)
        return Pin(net, x, y, MET2, "down")


class Mos(Block):
    """Fingers of one or more transistors on shared diffusion, with dummies.

    Each entry of fingers is an instance name, or "dummy" for a finger whose
    terminals all sit on the block's dummy net. Without a width, every finger
    is as wide as its instance in the schematic."""

    def __init__(self, fingers, width=None, dummy=None):
        self.fingers, self.width, self.dummy = fingers, width, dummy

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

    def place(self, d, dx, dy):
        self.body = outline(boxes(self.cell, DIFF))
        metal = boxes(self.cell, MET1)
        span = self.body[3] - self.body[1]
        strips = sorted((b for b in metal if b[1] >= self.body[1] - 0.05 and b[3] <= self.body[3] + 0.05
                         and b[3] - b[1] > 0.5 * span), key=lambda b: b[0])
        pads = sorted((b for b in metal if b[1] > self.body[3]), key=lambda b: b[0])
        if len(strips) != len(self.strips) or len(pads) != len(self.gates):
            fail(f"{self.cell.name}: {len(strips)} strips and {len(pads)} gate pads, "
                 f"expected {len(self.strips)} and {len(self.gates)}")
        d.cell.add(gdstk.Reference(self.cell, (dx, dy)))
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

    def __init__(self, name, segments=1):
        self.name, self.segments = name, segments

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

    def place(self, d, dx, dy):
        metal = boxes(self.cell, MET1)
        self.body = outline([b for b in metal if b[2] - b[0] < 1.0])
        top = sorted((b for b in metal if b[1] > 0), key=lambda b: b[0])
        bottom = sorted((b for b in metal if b[3] < 0 and b[2] - b[0] < 1.0), key=lambda b: b[0])
        n = self.segments
        if len(top) != n or len(bottom) != n:
            fail(f"{self.cell.name}: {len(top)} and {len(bottom)} resistor pads for {n} segments")
        d.cell.add(gdstk.Reference(self.cell, (dx, dy)))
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

    def __init__(self, name):
        self.name = name

    def resolve(self, instances):
        i = instances[self.name]
        self.nodes, self.bulk = i.nodes, None
        self.variant = Variant(generator(i.model), {"w": i.params["w"], "l": i.params["l"]})

    def widths(self):
        return []

    def names(self):
        return [self.name]

    def place(self, d, dx, dy):
        plates = sorted(boxes(self.cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if len(plates) != 2:
            fail(f"{self.cell.name}: expected two met4 shapes")
        strip, plate = plates
        bottom = outline(boxes(self.cell, MET3))
        d.cell.add(gdstk.Reference(self.cell, (dx, dy)))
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
    top plates and down for bottom plates unless exits says otherwise."""

    PITCH_X = 8.5
    PITCH_Y = 7.0

    def __init__(self, grid, bulk="vssa", ring=True, exits=None):
        self.grid, self.bulk, self.exits, self.ringed = grid, bulk, exits or {}, ring
        if ring:
            width = len(grid[0]) + 2
            self.grid = [["dummy"] * width] + [["dummy"] + row + ["dummy"] for row in grid] + [["dummy"] * width]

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

    def bind(self, cell):
        self.cell = cell
        strip, plate = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.plate, self.strip, self.bottom = plate, strip, outline(boxes(cell, MET3))
        rows, cols = len(self.grid), len(self.grid[0])
        b = self.bottom
        self.extent = (b[0], b[1], b[2] + (cols - 1) * self.PITCH_X, b[3] + (rows - 1) * self.PITCH_Y)
        self.ring = None

    def place(self, d, dx, dy):
        px, py = self.PITCH_X, self.PITCH_Y
        plate, strip, bottom = self.plate, self.strip, self.bottom
        rows, cols = len(self.grid), len(self.grid[0])

        def at(box, r, c):
            return (box[0] + c * px + dx, box[1] + r * py + dy, box[2] + c * px + dx, box[3] + r * py + dy)

        # Place the units
        for r in range(rows):
            for c in range(cols):
                top, bot = self.nets[self.grid[r][c]]
                d.cell.add(gdstk.Reference(self.cell, (c * px + dx, r * py + dy)))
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

        # Join the plates of each dummy, and neighbouring dummies along each row
        for r in range(rows):
            for c in range(cols):
                if self.grid[r][c] != "dummy":
                    continue
                lo = at(plate, r, c)
                d.box(MET4, lo[2] - 0.5, -0.5 + r * py + dy, at(strip, r, c)[0] + 0.1, 0.5 + r * py + dy, self.bulk)
                if c + 1 < cols and self.grid[r][c + 1] == "dummy":
                    lo, hi = at(strip, r, c), at(plate, r, c + 1)
                    d.box(MET4, lo[0], lo[1] + 1.0, hi[0] + 0.5, lo[3] - 1.0, self.bulk)

        # Shield every gap between columns
        gap = snap((strip[2] + plate[0] + px) / 2)
        for c in range(cols - 1):
            x = gap + c * px + dx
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
                    # capacitor, and a bottom plate's on its contact strip
                    b, m = at(box, q, c), at(bottom, q, c)
                    x = snap((b[0] + b[2]) / 2)
                    if kind == 0:
                        y = snap(m[3] + (py - (m[3] - m[1])) / 2 if side == "up" else m[1] - (py - (m[3] - m[1])) / 2)
                        d.box(MET4, x - 0.2, b[3] - 0.2 if side == "up" else b[1] + 0.2, x + 0.2, y, net)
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
ROW_GAP = 1.2


@dataclass
class Row:
    blocks: list
    spaces: list = field(default_factory=list)   # space before each block after the first, ABUT to share rings


def build(name, netlist, rows, probes=(), shield=None):
    """Place the rows bottom to top, route every pin to its channel and join channels with trunks."""
    ports, instances = read_netlist(netlist)
    for row in rows:
        for block in row.blocks:
            block.resolve(instances)
    return name, ports, instances, rows, probes, shield


def draw(name, ports, instances, rows, probes, shield, cells):
    d = Drawing(name)
    channels = []        # (net -> track y) per channel
    stubs = []           # (pin, channel index)
    shields = []         # heights of shield tracks
    y = 0.0
    for row in rows:
        for block in row.blocks:
            block.bind(cells[block.variant.name])
        # Place the blocks left to right on a common ring bottom
        x, previous, placed = 0.0, None, []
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
        low = min(b.extent[1] + oy for b, _, oy in placed)
        high = max(b.extent[3] + oy for b, _, oy in placed)
        # Collect pins in row coordinates
        scratch = Drawing("scratch")
        pins = []
        for block, dx, oy in placed:
            pins += block.place(scratch, dx, oy)
        down = sorted({p.net for p in pins if p.side == "down"})
        up = sorted({p.net for p in pins if p.side == "up"})
        margin = CAP_MARGIN if any(isinstance(b, (Cap, Array)) for b in row.blocks) else MARGIN
        # With a shield net every track has a shield track on each side
        step = 2 if shield else 1
        below = y + (step * len(down) + step - 1) * PITCH + margin
        shift = snap(below - low)
        bottom_tracks = {net: y + (step * k + step - 0.5) * PITCH for k, net in enumerate(down)}
        top_start = snap(high + shift + margin)
        top_tracks = {net: top_start + (step * k + step - 0.5) * PITCH for k, net in enumerate(up)}
        if shield:
            shields += [y + (2 * k + 0.5) * PITCH for k in range(len(down) + 1)]
            shields += [top_start + (2 * k + 0.5) * PITCH for k in range(len(up) + 1)]
        # Place for real at the row's height
        for block, dx, oy in placed:
            for p in block.place(d, dx, oy + shift):
                stubs.append((p, len(channels) if p.side == "down" else len(channels) + 1))
        channels += [bottom_tracks, top_tracks]
        y = snap(top_start + (step * len(up) + step - 1) * PITCH + ROW_GAP)
    route(d, channels, stubs, ports, probes, shield, shields)
    d.check()
    return d.cell


def route(d, channels, stubs, ports, probes, shield=None, shields=()):
    # Draw the stubs and note the reach of every track
    reach = {}
    for pin, c in stubs:
        track = channels[c][pin.net]
        if pin.layer == MET2:
            d.wire(MET2, pin.x, pin.y, pin.x, track, pin.net)
            d.via(MET2, MET3, pin.x, track, pin.net)
        elif pin.layer == MET5:
            d.wire(MET5, pin.x, pin.y, pin.x, track, pin.net)
            d.via(MET3, MET5, pin.x, track, pin.net)
        else:
            d.wire(MET4, pin.x, pin.y, pin.x, track, pin.net)
            d.via(MET3, MET4, pin.x, track, pin.net)
        low, high = reach.get((c, pin.net), (pin.x, pin.x))
        reach[(c, pin.net)] = (min(low, pin.x), max(high, pin.x))
    # Give every net that spans channels a trunk at the left
    spans = {}
    for c, net in reach:
        spans.setdefault(net, []).append(c)
    left = snap(min(v[0] for v in reach.values()) - 1.5)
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
        # Diode loads, their cascodes and the cascode-gate diode, each the width of
        # the OTA device that it copies, so that the 1:4 mirror keeps its ratio
        Row([Mos(["XMcb"], 2.0), Mos(["XMd1", "XMd2"], 1.0),
             Mos(["XMdc1"], 4.0), Mos(["XMdc2"], 4.0), Cap("XCs1"), Cap("XCs2")], [2.0, 2.0, ABUT, 2.0, 2.0]),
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
    rows = [
        # Folding sinks as a common-centroid quad of unit pairs, cascodes, the
        # cascode-gate diode, the second-stage NMOS and the autozero switches.
        # Sinks keep the CMFB diode's unit width.
        Row([Mos(["dummy", "XMs1", "XMs1", "XMs2", "XMs2", "XMs2", "XMs2", "XMs1", "XMs1", "dummy"], 1.0),
             Mos(["XMcb"], 2.0), Mos(["XMc1"], 4.0), Mos(["XMc2"], 4.0),
             Mos(["dummy"] + ["XMn2p"] * 2 + ["XMn2n"] * 4 + ["XMn2p"] * 2 + ["dummy"], 5.0),
             Mos(["XSw1"]), Mos(["XSw2"])],
            [2.0, 2.0, ABUT, 2.0, 2.0, 2.0]),
        # Main and auxiliary pairs, each a cross-quad in its own well with
        # dummies, beside the hold and Miller capacitors
        Row([Mos(["dummy", "XM1", "XM1", "XM2", "XM2", "dummy"], 5.0),
             Mos(["dummy", "XMa1", "XMa1", "XMa2", "XMa2", "dummy"], 5.0),
             Cap("XCh1"), Cap("XCh2")], [3.0, 3.0, 2.0]),
        Row([Mos(["dummy", "XM2", "XM2", "XM1", "XM1", "dummy"], 5.0),
             Mos(["dummy", "XMa2", "XMa2", "XMa1", "XMa1", "dummy"], 5.0),
             Cap("XCc1"), Cap("XCc2")], [3.0, 3.0, 2.0]),
        # PMOS mirror: tails and first-stage sources placed symmetrically about
        # the bias diode, and the cascode-gate source
        Row([Mos(["dummy"] + ["XMauxtail"] * 2 + ["XMtail"] * 2 + ["XMo1"] * 2 + ["XMbias"] * 2
                 + ["XMo2"] * 2 + ["XMtail"] * 2 + ["XMauxtail"] * 2 + ["dummy"], 6.0),
             Mos(["dummy", "XMcb_src"], 6.0)], [ABUT]),
        # Second-stage PMOS sources, the two sides interleaved by pairs, with the
        # rest of the tails
        Row([Mos(["XMp2p"] + (pair[1] + pair[0]) * 3 + ["dummy"], 6.0),
             Mos(["dummy"] + ["XMtail"] * 2 + ["XMauxtail"] * 2, 6.0)], [ABUT]),
        # The other side's sources, the cascode-gate resistor and the Miller zero
        # resistors
        Row([Mos(["XMp2n"] + (pair[0] + pair[1]) * 3 + ["dummy"], 6.0),
             Res("XRcb", 8), Res("XRz1"), Res("XRz2")]),
    ]
    return build("colfold_ota", ROOT / "ip/colfold_ota.spice", rows, probes=["o1p", "o1n", "azp", "azn"])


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
    packet_a = ["dummy", "dummy", "Xpacket_a", "dummy", "dummy", "dummy"]
    packet_b = ["dummy", "dummy", "Xpacket_b", "dummy", "dummy", "dummy"]
    columns = left + [column("Cp"), packet_a, packet_b, column("Cn")] + right
    grid = [[col[r] for col in columns] for r in range(6)]
    soft = [[f"Xsoft_a{c + 1}" for c in range(6)], [f"Xsoft_b{c + 1}" for c in range(6)]]

    rows = [
        # Edge-shaping resistors and their capacitors apart from the main array,
        # bottom-plate drivers and reset bypasses, the packet crossbar with the
        # four switches alike and then their dummies alike, the top-plate reset,
        # the summing-node autozero, range and park switches. The generator
        # staggers the gate contacts of 0.15 um fingers, so those stay single.
        Row([Res("Xsoft_a"), Res("Xsoft_b"), Res("Xslow_a", 2), Res("Xslow_b", 2),
             Array(soft, ring=False, exits={"mida": "down"}),
             Mos(["Xhigh_a", "Xhigh_b"]), Mos(["Xbypass_mid_a"]), Mos(["Xbypass_a"]),
             Mos(["Xlow_a"]), Mos(["Xlow_b"]), Mos(["Xbypass_b"]), Mos(["Xbypass_mid_b"]),
             Mos(["Xcross_ap"]), Mos(["Xcross_bn"]), Mos(["Xcross_an"]), Mos(["Xcross_bp"]),
             Mos(["Xcross_dummy_ap"]), Mos(["Xcross_dummy_bn"]),
             Mos(["Xcross_dummy_an"]), Mos(["Xcross_dummy_bp"]),
             Mos(["Xreset_a"]), Mos(["Xreset_b"]), Mos(["Xzero_p"]), Mos(["Xzero_n"]),
             Mos(["Xzero_dummy_p"]), Mos(["Xzero_dummy_n"]),
             Mos(["Xrange_p"]), Mos(["Xrange_n"]), Mos(["Xpark_p"]), Mos(["Xpark_n"])]),
        # The capacitor array: summing-node plates leave at the bottom, inputs and
        # outputs at the top, the packet pair with its dummies at the centre
        Row([Array(grid, exits={"topa": "down", "topb": "down"})]),
        # Output short for autozero
        Row([Mos(["Xshort"])]),
    ]
    return build("colfold_modulator", ROOT / "ip/colfold_modulator.spice", rows,
                 probes=["topa", "topb", "bankp", "bankn"], shield="vssa")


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
    for name, ports, instances, rows, probes, shield in plans:
        check_sizes(name, instances, rows)
        for row in rows:
            for block in row.blocks:
                variants[block.variant.name] = block.variant
    print(f"layout: drawing {len(variants)} device variants with Magic")
    cells = generate(list(variants.values()))
    OUT.mkdir(parents=True, exist_ok=True)
    for name, ports, instances, rows, probes, shield in plans:
        top = draw(name, ports, instances, rows, probes, shield, cells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = OUT / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"layout: {name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
