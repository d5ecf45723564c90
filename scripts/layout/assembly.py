# Cell assembly on compiled arrays

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# Widths of the routing, in nm
WIRE = {"met1": 320, "met2": 340, "met3": 400, "met4": 400}
TRUNK_PITCH = 1000
POWER_NETS = {"vdd": "POWER", "vss": "GROUND"}


class AssemblyError(Exception):
    pass


def fail(script, message):
    print(f"{script}: error: {message}", file=sys.stderr)
    sys.exit(1)


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--arrays", default="build/arrays", help="folder of the compiled arrays")
    parser.add_argument("--cells", default="build/cells", help="folder of the signed-off cells and of the output")
    parser.add_argument("--tech", default="tech/sky130.toml")
    parser.add_argument("--out", default=None, help="output folder (default: --cells)")
    return parser.parse_args()


# Layer and rule table

class Tech:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise AssemblyError(f"{path}: the layer and rule table is missing")
        try:
            table = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise AssemblyError(f"{path}: cannot read the layer and rule table: {error}")
        try:
            self.grid = int(table["grid_nm"])
            self.layers = {name: (int(pair[0]), int(pair[1])) for name, pair in table["layers"].items()}
            self.rules = {name: float(value) for name, value in table["rules"].items()}
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise AssemblyError(f"{path}: the layer and rule table lacks or garbles {error}")
        self.path = path

    def layer(self, name):
        if name not in self.layers:
            raise AssemblyError(f"{self.path}: no layer {name}")
        return self.layers[name]

    def rule(self, name):
        if name not in self.rules:
            raise AssemblyError(f"{self.path}: no rule {name}")
        return int(round(self.rules[name] * 1000))

    def snap(self, value):
        return -(-value // self.grid) * self.grid

    def nearest(self, value):
        return int(round(value / self.grid)) * self.grid


# Arrays and cells read from GDS

class Part:
    """A cell read from its GDS, with its pins in its own coordinates."""

    def __init__(self, name, cell, pins, box):
        self.name = name
        self.cell = cell
        self.pins = pins
        self.box = box


class Placed:
    """A part placed in the assembly; pins and box in the assembly's coordinates."""

    def __init__(self, part, trans):
        self.part = part
        self.trans = trans
        self.box = part.box.transformed(trans)

    def pin(self, net, layer=None):
        shapes = [(name, box) for name, box in self.part.pins.get(net, []) if layer is None or name == layer]
        if not shapes:
            raise AssemblyError(f"{self.part.name} has no pin {net}" + (f" on {layer}" if layer else ""))
        return [(name, box.transformed(self.trans)) for name, box in shapes]

    def pin_box(self, net, layer=None):
        return self.pin(net, layer)[0][1]


class Assembly:
    def __init__(self, name, tech):
        self.name = name
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.wires = []
        self.ports = []

    def index(self, layer):
        number, datatype = self.tech.layer(layer)
        return self.layout.layer(number, datatype)

    # Read a signed-off cell or array
    def load(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise AssemblyError(f"{path}: missing GDS of {name}")
        source = db.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise AssemblyError(f"{path}: cannot read the GDS of {name}, garbled: {str(error).splitlines()[0]}")
        if not source.has_cell(name):
            held = ", ".join(sorted(cell.name for cell in source.each_cell())) or "no cell"
            raise AssemblyError(f"{path}: holds no cell named {name} (it holds {held})")
        if abs(source.dbu - self.layout.dbu) > 1e-9:
            raise AssemblyError(f"{path}: database unit {source.dbu} um, the assembly needs {self.layout.dbu} um")
        for cell in source.each_cell():
            if cell.name != name and self.layout.has_cell(cell.name):
                raise AssemblyError(f"{path}: cell {cell.name} inside {name} is already in {self.name}")
        if self.layout.has_cell(name):
            raise AssemblyError(f"{path}: {name} is loaded twice")
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = self._boundary(cell, path)
        pins = self._pins(source, source.cell(name), path)
        return Part(name, cell, pins, box)

    def _boundary(self, cell, path):
        boundary = db.Region(cell.begin_shapes_rec(self.index("boundary")))
        if boundary.is_empty():
            raise AssemblyError(f"{path}: {cell.name} has no boundary shape on {self.tech.layer('boundary')}")
        return boundary.bbox()

    def _pins(self, source, cell, path):
        pins = {}
        for metal in ("met1", "met2", "met3", "met4"):
            label_layer = f"{metal}_label"
            if label_layer not in self.tech.layers:
                continue
            number, datatype = self.tech.layer(metal)
            label_index = source.find_layer(*self.tech.layer(label_layer))
            metal_index = source.find_layer(number, datatype)
            pin_index = source.find_layer(number, 16)
            if label_index is None:
                continue
            shapes = db.Region()
            for index in (metal_index, pin_index):
                if index is not None:
                    shapes += db.Region(cell.shapes(index))
            merged = shapes.merged()
            pin_shapes = db.Region(cell.shapes(pin_index)) if pin_index is not None else db.Region()

            # Take every pin shape on the labelled piece of metal, such as the four sides of a
            # ring, the one under the label first
            for text in cell.shapes(label_index).each():
                if not text.is_text():
                    continue
                point = db.Point(text.text.x, text.text.y)
                under = [polygon for polygon in merged.each() if polygon.inside(point)]
                if not under:
                    raise AssemblyError(f"{path}: label {text.text.string} of {cell.name} lies on no {metal}")
                piece = db.Region(under[0])
                boxes = [polygon.bbox() for polygon in pin_shapes.each() if not (db.Region(polygon) & piece).is_empty()]
                boxes.sort(key=lambda box: not box.contains(point))
                pins.setdefault(text.text.string, []).extend((metal, box) for box in boxes or [under[0].bbox()])
        if not pins:
            raise AssemblyError(f"{path}: {cell.name} has no labelled pin")
        return pins

    # Placement
    def place(self, part, x, y, mirror_x=False, mirror_y=False):
        """Place a part so that its box's lower left corner lands on (x, y), in nm."""
        if mirror_x and mirror_y:
            rotation = db.Trans(db.Trans.R180)
        elif mirror_x:
            rotation = db.Trans(db.Trans.M90)
        elif mirror_y:
            rotation = db.Trans(db.Trans.M0)
        else:
            rotation = db.Trans()
        moved = part.box.transformed(rotation)
        trans = db.Trans(x - moved.left, y - moved.bottom) * rotation
        self.top.insert(db.CellInstArray(part.cell.cell_index(), trans))
        return Placed(part, trans)

    # Drawing
    def rect(self, layer, x0, y0, x1, y1, net=None):
        if any(value % self.tech.grid for value in (x0, y0, x1, y1)):
            raise AssemblyError(f"{self.name}: {layer} at ({x0}, {y0}; {x1}, {y1}) nm is off the {self.tech.grid} nm grid")
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index(layer)).insert(box)
        if net is not None and layer in WIRE:
            self.wires.append((layer, box, net))
        return box

    def via(self, lower, x, y, net):
        """A via from `lower` to the metal above, with square pads, centred on (x, y)."""
        plans = {
            "met1": ("via1", self.tech.rule("via.1a"), self.tech.rule("via.5a"), "met2", self.tech.rule("m2.5")),
            "met2": ("via2", self.tech.rule("via2.1a"), self.tech.rule("via2.5"), "met3", self.tech.rule("m3.4")),
            "met3": ("via3", self.tech.rule("via3.1"), self.tech.rule("via3.5"), "met4", self.tech.rule("m4.3")),
        }
        if lower not in plans:
            raise AssemblyError(f"no via above {lower}")
        cut_layer, cut, lower_edge, upper, upper_edge = plans[lower]
        x, y = self.tech.nearest(x), self.tech.nearest(y)
        half = cut // 2
        self.rect(cut_layer, x - half, y - half, x + half, y + half)
        self.rect(lower, x - half - lower_edge, y - half - lower_edge, x + half + lower_edge, y + half + lower_edge, net)
        self.rect(upper, x - half - upper_edge, y - half - upper_edge, x + half + upper_edge, y + half + upper_edge, net)

    def stack(self, lower, upper, x, y, net):
        order = ["met1", "met2", "met3", "met4"]
        for layer in order[order.index(lower):order.index(upper)]:
            self.via(layer, x, y, net)

    def horizontal(self, layer, x0, x1, y, net, width=None):
        x0, x1, y = self.tech.nearest(x0), self.tech.nearest(x1), self.tech.nearest(y)
        half = self.tech.nearest((width or WIRE[layer]) // 2)
        return self.rect(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net)

    def vertical(self, layer, x, y0, y1, net, width=None):
        x, y0, y1 = self.tech.nearest(x), self.tech.nearest(y0), self.tech.nearest(y1)
        half = self.tech.nearest((width or WIRE[layer]) // 2)
        return self.rect(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net)

    def port(self, net, layer, box):
        """A port: pin shape and label on the metal, in the top cell."""
        number, _ = self.tech.layer(layer)
        self.top.shapes(self.layout.layer(number, 16)).insert(box)
        self.rect(layer, box.left, box.bottom, box.right, box.top, net)
        self.top.shapes(self.index(f"{layer}_label")).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
        self.ports.append((net, layer, box))

    def label(self, net, layer):
        """A probe label on the net's longest wire on `layer` drawn here; no pin shape and no LEF pin."""
        wires = [box for wire_layer, box, wire_net in self.wires if wire_layer == layer and wire_net == net]
        if not wires:
            raise AssemblyError(f"{self.name}: net {net} has no {layer} drawn here to carry its label")
        box = max(wires, key=lambda box: max(box.width(), box.height()))
        centre = box.center()
        self.top.shapes(self.index(f"{layer}_label")).insert(db.Text(net, db.Trans(centre.x, centre.y)))
        print(f"{self.name}: labelled {net} on {layer} at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um")
        return box

    # Self-consistency of the routing drawn here
    def check_wires(self):
        spacing = {"met1": self.tech.rule("m1.2"), "met2": self.tech.rule("m2.2"), "met3": self.tech.rule("m3.2"), "met4": self.tech.rule("m4.2")}
        problems = []
        for index, (layer, box, net) in enumerate(self.wires):
            for other_layer, other, other_net in self.wires[index + 1:]:
                if other_layer != layer or other_net == net:
                    continue
                grown = box.enlarged(spacing[layer] - 1, spacing[layer] - 1)
                if grown.overlaps(other):
                    problems.append(f"{layer} of {net} at {box.to_dtype(0.001)} is within {spacing[layer]} nm of {other_net} at {other.to_dtype(0.001)}")
        if problems:
            raise AssemblyError(f"{self.name}: the routing drawn here shorts or crowds nets: " + "; ".join(problems[:6]))

    # Output
    def write(self, out, box):
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        self.check_wires()
        self.rect("boundary", box.left, box.bottom, box.right, box.top)
        gds = out / f"{self.name}.gds"
        lef = out / f"{self.name}.lef"
        partial = out / f".{self.name}.gds.partial"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(partial), options)
        partial.replace(gds)
        lef.write_text(self.lef_text(box))
        print(f"{self.name}: wrote {gds} and {lef}, {box.width() / 1000:.3f} by {box.height() / 1000:.3f} um")

    def lef_text(self, box):
        def rect(b):
            return f"RECT {b.left / 1000:.3f} {b.bottom / 1000:.3f} {b.right / 1000:.3f} {b.top / 1000:.3f} ;"

        lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {self.name}", "    CLASS BLOCK ;",
                 "    ORIGIN 0.000 0.000 ;", f"    SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;"]
        by_net = {}
        for net, layer, pin in self.ports:
            by_net.setdefault(net, []).append((layer, pin))
        for net, shapes in by_net.items():
            lines += [f"    PIN {net}", "        DIRECTION INOUT ;", f"        USE {POWER_NETS.get(net, 'SIGNAL')} ;", "        PORT"]
            for layer, pin in shapes:
                lines += [f"            LAYER {layer} ;", f"                {rect(pin)}"]
            lines += ["        END", f"    END {net}"]

        # Obstruct every routing layer but the pins and a space around them
        lines.append("    OBS")
        for layer in ("li1", "met1", "met2", "met3", "met4"):
            region = db.Region(self.top.begin_shapes_rec(self.index(layer)))
            if region.is_empty():
                continue
            space = self.tech.rule({"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}[layer])
            cover = db.Region(box)
            for _, pin_layer, pin in self.ports:
                if pin_layer == layer:
                    cover -= db.Region(db.Box(pin.left - space, pin.bottom, pin.right + space, pin.top))
            lines.append(f"        LAYER {layer} ;")
            for piece in cover.decompose_trapezoids_to_region().each():
                lines.append(f"            {rect(piece.bbox())}")
        lines += ["    END", f"END {self.name}", "END LIBRARY", ""]
        return "\n".join(lines)


# Channels of trunks

class Channel:
    """Vertical met3 trunks, one a net, that pins reach on met2; ports leave at the bottom edge."""

    def __init__(self, asm, positions, ports):
        self.asm = asm
        self.x = positions
        self.ports = ports
        self.reach = {net: [] for net in positions}

    def pin(self, placed, net):
        """Run a met2 pin straight across to its trunk."""
        box = placed.pin_box(net, "met2")
        y = box.center().y
        self.asm.horizontal("met2", box.center().x, self.x[net], y, net, width=box.height())
        self.tap(net, y)

    def tap(self, net, y):
        """A via up to the trunk; one close to an earlier via of the net joins it on met2 instead."""
        y = self.asm.tech.nearest(y)
        pitch = self.asm.tech.rule("via2.1a") + self.asm.tech.rule("via2.2")
        near = [other for other in self.reach[net] if abs(other - y) < pitch]
        if near:
            pad = self.asm.tech.rule("via2.1a") // 2 + self.asm.tech.rule("via2.5")
            self.asm.rect("met2", self.x[net] - pad, min(y, near[0]) - pad, self.x[net] + pad, max(y, near[0]) + pad, net)
        else:
            self.asm.via("met2", self.x[net], y, net)
        self.reach[net].append(y)

    def ring(self, placed, net):
        """Tie an array's met1 ring from its side nearest the trunk, at the corner away from its pins."""
        sides = [box for layer, box in placed.pin(net, "met1") if box.height() > box.width()]
        if not sides:
            raise AssemblyError(f"{placed.part.name} has no side of its {net} ring on met1")
        side = min(sides, key=lambda box: abs(box.center().x - self.x[net]))
        pins_y = [box.center().y for other in placed.part.pins if other != net
                  for layer, box in placed.pin(other) if layer == "met2"]
        if pins_y and sum(pins_y) / len(pins_y) > placed.box.center().y:
            y = side.bottom + side.width() // 2
        else:
            y = side.top - side.width() // 2
        x = side.center().x
        self.asm.via("met1", x, y, net)
        self.asm.horizontal("met2", x, self.x[net], y, net)
        self.tap(net, y)

    def draw(self):
        half = WIRE["met3"] // 2
        for net, x in self.x.items():
            heights = list(self.reach[net])
            if net in self.ports:
                heights.append(0)
            elif len(heights) < 2:
                raise AssemblyError(f"{self.asm.name}: net {net} reaches its trunk from {len(heights)} pin and is no port")
            low, high = min(heights), max(heights)
            self.asm.rect("met3", x - half, low, x + half, max(high + half, low + 1000), net)
            if net in self.ports:
                self.asm.port(net, "met3", db.Box(x - half, 0, x + half, 1000))
        missing = [net for net in self.ports if net not in self.x]
        if missing:
            raise AssemblyError(f"{self.asm.name}: ports {', '.join(missing)} have no trunk")


def column(asm, parts, trunks, ports, internal=(), gap=3000, strip=3000, edge=1500):
    """Stack parts from the bottom up, pins on their left edge facing a channel of trunks.

    Every met2 pin and every ring must reach a trunk, except nets named in `internal`, which the
    part joins inside itself. Returns the cell's box.
    """
    positions = {net: edge + index * TRUNK_PITCH for index, net in enumerate(trunks)}
    channel = Channel(asm, positions, ports)
    left = edge + (len(trunks) - 1) * TRUNK_PITCH + edge
    y = strip
    right = left
    for part in parts:
        placed = asm.place(part, left, y)
        for net, shapes in part.pins.items():
            for layer, box in shapes:
                if net in internal:
                    continue
                if net not in positions:
                    raise AssemblyError(f"{part.name}: pin {net} on {layer} has no trunk in {asm.name}")
                if layer == "met2":
                    channel.pin(placed, net)
            if net in positions and any(layer == "met1" for layer, box in shapes):
                channel.ring(placed, net)
        y = placed.box.top + gap
        right = max(right, placed.box.right)
    channel.draw()
    return db.Box(0, 0, right, y - gap)


def run(script, build):
    """Run an assembly and turn its errors into one clear message and exit status 1."""
    try:
        build()
    except AssemblyError as error:
        fail(script, str(error))
