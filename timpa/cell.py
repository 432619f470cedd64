import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from timpa import tech

ROLES = ("signal", "supply", "bulk")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class ParameterError(ValueError):
    """A generator parameter outside its limit. The message names both."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


@dataclass
class Pin:
    name: str
    role: str
    layer: str
    box: db.Box

    def line(self):
        corners = (self.box.left, self.box.bottom, self.box.right, self.box.top)
        return " ".join([self.name, self.role, self.layer] + [f"{value / 1000:.3f}" for value in corners])


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    children: list = field(default_factory=list)

    def device(self, name, nets, model, **sizes):
        words = [f"X{name}", *nets, model]
        words += [f"{key}={value}" for key, value in sizes.items()]
        self.lines.append(" ".join(words))

    def instance(self, name, nets, child):
        if len(nets) != len(child.ports):
            raise ValueError(f"{child.name} takes {len(child.ports)} nets, got {len(nets)}")
        self.lines.append(" ".join([f"X{name}", *nets, child.name]))
        if child not in self.children:
            self.children.append(child)

    def text(self, written=None):
        written = set() if written is None else written
        parts = []
        for child in self.children:
            if child.name not in written:
                parts.append(child.text(written))
        written.add(self.name)
        parts.append("\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""]))
        return "\n".join(parts)


def um(value_nm):
    """A size for a SPICE line, exact to the nanometre."""
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


class Cell:
    """A drawn cell with the subcircuit that it must match and its pins."""

    def __init__(self, name, ports):
        if not NAME.match(name):
            raise ParameterError("name", f"'{name}' is not a plain identifier")
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.subckt = Subckt(name, list(ports))
        self.pins = []

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def box(self, layer, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {layer} edge at {value} nm is off the {tech.GRID} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{self.name}: empty {layer} box {left} {bottom} {right} {top}")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def add_pin(self, name, role, layer, box):
        if name not in self.subckt.ports:
            raise ValueError(f"{self.name}: pin {name} is not a port")
        if role not in ROLES:
            raise ValueError(f"{self.name}: pin role {role} is not one of {', '.join(ROLES)}")
        self.pins.append(Pin(name, role, layer, db.Box(box)))

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    def place(self, child, x, y, nets, name=None, rotation=0, mirror=False):
        """Place a child with its origin at (x, y) and its subcircuit on nets. Returns the transformation.

        The child is mirrored about the x axis first, then turned by rotation
        (degrees, a multiple of 90). Map a child's pin box with trans * box.
        """
        if rotation % 90:
            raise ParameterError("rotation", f"{rotation} is not a multiple of 90 degrees")
        trans = db.Trans(rotation // 90 % 4, mirror, x, y)
        self.subckt.instance(name or f"{child.name}_{len(self.subckt.lines)}", nets, child.subckt)
        index = self.layout.cell_by_name(child.name) if self.layout.has_cell(child.name) else None
        if index is None:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.cell)
            index = target.cell_index()
        self.cell.insert(db.CellInstArray(index, trans))
        return trans

    def problems(self):
        """What stops the cell from being written as a top cell."""
        found = []
        names = [pin.name for pin in self.pins]
        extent = self.cell.bbox()
        for port in self.subckt.ports:
            if port not in names:
                found.append(f"port {port} has no pin")
        for pin in self.pins:
            if pin.layer not in tech.METALS:
                found.append(f"pin {pin.name} is on {pin.layer}, not on metal")
                continue
            if not extent.contains(pin.box.p1) or not extent.contains(pin.box.p2):
                found.append(f"pin {pin.name} lies outside the cell")
            if not (db.Region(pin.box) - self.region(pin.layer)).is_empty():
                found.append(f"pin {pin.name} is not covered by {pin.layer}")
        if len(set(names)) != len(names):
            found.append("a port has two pins")
        return found

    def write(self, folder):
        """Write NAME.gds, NAME.spice and NAME.pins, with every pin labelled in the top cell."""
        found = self.problems()
        if found:
            raise ValueError(f"{self.name}: " + "; ".join(found))
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)

        out = db.Layout()
        out.dbu = tech.DBU
        top = out.create_cell(self.name)
        top.copy_tree(self.cell)
        for pin in self.pins:
            top.shapes(out.layer(*tech.LAYERS[pin.layer + ".pin"])).insert(pin.box)
            label = db.Text(pin.name, db.Trans(pin.box.center()))
            top.shapes(out.layer(*tech.LAYERS[pin.layer + ".text"])).insert(label)

        order = {port: index for index, port in enumerate(self.subckt.ports)}
        pins = sorted(self.pins, key=lambda pin: order[pin.name])
        texts = {
            ".spice": self.subckt.text(),
            ".pins": "\n".join(pin.line() for pin in pins) + "\n",
        }
        staged = []
        try:
            gds = folder / f".{self.name}.tmp.gds"
            out.write(str(gds))
            staged.append((gds, folder / f"{self.name}.gds"))
            for suffix, text in texts.items():
                path = folder / f".{self.name}.tmp{suffix}"
                path.write_text(text)
                staged.append((path, folder / f"{self.name}{suffix}"))
        except BaseException:
            for path, _ in staged:
                path.unlink(missing_ok=True)
            raise
        for path, final in staged:
            os.replace(path, final)
        return [final for _, final in staged]
