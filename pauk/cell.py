import functools
import math
import numbers
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from pauk import layers
from pauk.geometry import on_grid


class ParameterError(ValueError):
    pass


def require(condition, parameter, value, limit):
    if not condition:
        raise ParameterError(f"{parameter} = {value} is outside its limit ({limit})")


def require_number(parameter, value):
    # bool counts as an int in Python, and nan or inf would confuse the range checks
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError(f"{parameter} = {value!r} is outside its limit (a finite number)")


def require_size(parameter, value, low, high):
    """A length in um from low to high, on the 5 nm layout grid."""
    require_number(parameter, value)
    require(value >= low - 1e-9, parameter, value, f"at least {low:g} um")
    require(value <= high + 1e-9, parameter, value, f"at most {high:g} um")
    require(on_grid(value), parameter, value, "a multiple of 5 nm")


def require_count(parameter, value, low, high):
    # numpy integers are Integral as well, while bool is an int and numpy.bool_ is neither
    require(isinstance(value, numbers.Integral) and not isinstance(value, bool), parameter, repr(value),
            "a whole number")
    require(value >= low, parameter, value, f"at least {low}")
    require(value <= high, parameter, value, f"at most {high}")


def plain(value):
    # KLayout takes neither numpy integers nor numpy.float32, so numpy numbers become Python numbers, and numpy.bool_
    # stays as it is, to be refused by name. A numpy float is read as the shortest decimal that gives it back, so
    # numpy.float32(0.13) is taken as 0.13 um, not as the 0.12999999523 that float32 holds.
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(str(value))
    if type(value) in (list, tuple):
        return type(value)(plain(item) for item in value)
    return value


def plain_numbers(draw):
    @functools.wraps(draw)
    def wrapped(*arguments, **parameters):
        return draw(*map(plain, arguments), **{key: plain(value) for key, value in parameters.items()})
    return wrapped


def number_name(value):
    text = f"{value:g}"
    return text.replace(".", "p").replace("-", "m")


@dataclass
class Port:
    name: str
    layer: str
    box: db.DBox

    def moved(self, transform, name=None):
        return Port(name or self.name, self.layer, transform * self.box)


DRAWN = {}


def drawn(layout, name):
    entry = DRAWN.get(id(layout))
    if entry is None or entry[0] is not layout:
        return None
    return entry[1].get(name)


class Cell:
    def __init__(self, layout, name, pins):
        if layout.has_cell(name):
            raise ValueError(f"cell {name} drawn twice in one layout")
        entry = DRAWN.get(id(layout))
        if entry is None or entry[0] is not layout:
            entry = DRAWN[id(layout)] = (layout, {})
        entry[1][name] = self
        self.boundary = None    # abutment box
        self.shared = {}        # pin to "substrate" or "self", for pins that abutment joins
        self.self_pitch = None  # (x, y) when a copy abuts closer than the boundary
        self.body = None        # "substrate" or "nwell", what pin B ties to
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.pins = list(pins)
        self.ports = {}
        self.lines = []
        self.children = {}
        self.instances = 0

    # PORTS
    def add_port(self, name, layer, box):
        if name not in self.pins:
            raise ValueError(f"{self.name}: port {name} is not a pin")
        self.ports.setdefault(name, []).append(Port(name, layer, box))

    def port(self, name):
        return self.ports[name][0]

    # NETLIST
    def device(self, line):
        self.lines.append(line)

    def place(self, child, transform, name, nets):
        missing = [pin for pin in child.pins if pin not in nets]
        if missing:
            raise ValueError(f"{self.name}: {name} leaves {missing} unconnected")
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))
        self.children[child.name] = child
        self.lines.append(f"X{name} " + " ".join(nets[pin] for pin in child.pins) + f" {child.name}")
        return {pin: [port.moved(transform) for port in child.ports.get(pin, [])] for pin in child.pins}

    def subcircuit(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.pins)}\n{body}\n.ends {self.name}\n"

    def netlist(self):
        order = []
        seen = set()

        def visit(cell):
            for child in cell.children.values():
                visit(child)
            if cell.name not in seen:
                seen.add(cell.name)
                order.append(cell)

        visit(self)
        return "\n".join(cell.subcircuit() for cell in order)

    # LAYOUT
    def label(self):
        # ports are labelled in the top cell only, never inside a subcell
        for pin in self.pins:
            if pin not in self.ports:
                raise ValueError(f"{self.name}: pin {pin} has no port shape")
            for port in self.ports[pin]:
                number = layers.DRAWING[port.layer][0]
                shape = self.layout.layer(number, layers.PIN_DATATYPE)
                text = self.layout.layer(number, layers.LABEL_DATATYPE)
                self.cell.shapes(shape).insert(port.box)
                self.cell.shapes(text).insert(db.DText(port.name, db.DTrans(port.box.center() - db.DPoint(0, 0))))

    def write_gds(self, path):
        self.label()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)

    def bbox(self):
        return self.cell.dbbox()
