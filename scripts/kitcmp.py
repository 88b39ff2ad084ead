#!/usr/bin/env python3
import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DRS_CELL = "drs_th22_1"
NAND = "sg13g2_nand2_1"
OAI = "sg13g2_o21ai_1"
KIT_AREA = 23.59
KIT_FOLDER = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
KIT_FILES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
TRANSITION = {"input_net_transition", "input_transition_time"}
LOAD = {"total_output_net_capacitance"}
PUNCTUATION = set("{}();:,")


class LibertyError(Exception):
    pass


# reader

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t]*\r?\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"\\]+|\\', re.S)
SKIPPED = re.compile(r'\s|/\*|\\[ \t]*\r?\n')


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None


def unquote(text):
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return re.sub(r'\\[ \t]*\r?\n', "", text[1:-1])
    return text


class Reader:
    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.tokens = []
        for match in TOKEN.finditer(text):
            if not SKIPPED.match(match.group()):
                self.tokens.append((match.group(), match.start()))
        self.position = 0

    def fail(self, message, offset=None):
        if offset is None:
            offset = self.tokens[self.position][1] if self.position < len(self.tokens) else len(self.text)
        line = self.text.count("\n", 0, offset) + 1
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if expected is not None and token != expected:
            self.fail(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            token = self.take()
            if token == ",":
                continue
            if token in PUNCTUATION:
                self.fail(f"unexpected '{token}' in an argument list")
            values.append(unquote(token))
        self.take(")")
        return values

    def body(self, group):
        while self.peek() != "}":
            name = self.take()
            if name in PUNCTUATION:
                self.fail(f"unexpected '{name}'")
            if self.peek() == ":":
                self.take()
                words = []
                while self.peek() != ";":
                    if self.peek() in (None, "{", "}"):
                        self.fail(f"attribute {name} has no ';'")
                    words.append(unquote(self.take()))
                self.take(";")
                group.attributes[name] = " ".join(words)
            elif self.peek() == "(":
                arguments = self.arguments()
                if self.peek() == "{":
                    self.take()
                    child = Group(name, arguments)
                    self.body(child)
                    self.take("}")
                    group.groups.append(child)
                else:
                    if self.peek() == ";":
                        self.take()
                    group.complex.setdefault(name, []).append(arguments)
            else:
                self.fail(f"statement {name} is neither an attribute nor a group")

    def library(self):
        if self.peek() != "library":
            self.fail("file does not start with a library group")
        self.take()
        library = Group("library", self.arguments())
        self.take("{")
        self.body(library)
        self.take("}")
        if self.peek() is not None:
            self.fail("text after the library group")
        return library


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return Liberty(Reader(path.read_text(), path).library(), path)


# conditions

def state_text(state):
    return " ".join(f"{pin}={int(value)}" for pin, value in state.items()) or "(none)"


def holds(expression, state, path, where):
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S", expression)
    position = 0

    def fail(message):
        raise LibertyError(f"{path}: {where}, when \"{expression}\": {message}")

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    # precedence from high to low: ! and ', ^, & * and a space, | +
    def primary():
        token = take() if peek() is not None else fail("ends early")
        if token == "!":
            value = not primary()
        elif token == "(":
            value = either()
            if peek() != ")":
                fail("no closing parenthesis")
            take()
        elif token in ("0", "1"):
            value = token == "1"
        elif re.match(r"[A-Za-z_]", token):
            if token not in state:
                fail(f"the state of {token} is not known")
            value = bool(state[token])
        else:
            fail(f"unexpected '{token}'")
        while peek() == "'":
            take()
            value = not value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value = primary() != value
        return value

    def both():
        value = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    result = either()
    if peek() is not None:
        fail(f"unexpected '{peek()}'")
    return result


# tables

def segment(axis, x):
    if len(axis) == 1:
        return 0, 0, 0.0
    index = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return index, index + 1, (x - axis[index]) / (axis[index + 1] - axis[index])


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load):
        # outside the grid the end segments are extended linearly, as STA tools do
        low_slew, high_slew, u = segment(self.slews, slew)
        low_load, high_load, v = segment(self.loads, load)
        rows = self.values
        return ((1 - u) * (1 - v) * rows[low_slew][low_load] + (1 - u) * v * rows[low_slew][high_load]
                + u * (1 - v) * rows[high_slew][low_load] + u * v * rows[high_slew][high_load])


def numbers(arguments):
    return [float(value) for argument in arguments for value in argument.replace(",", " ").split()]


class Liberty:
    def __init__(self, library, path):
        self.library = library
        self.path = path
        self.check_units()

    def fail(self, message):
        raise LibertyError(f"{self.path}: {message}")

    def check_units(self):
        units = self.library.attributes
        capacitance = self.library.complex.get("capacitive_load_unit", [[]])[0]
        if units.get("time_unit") != "1ns" or units.get("voltage_unit") != "1V" \
                or [value.lower() for value in capacitance] != ["1", "pf"]:
            self.fail("units are not 1ns, 1V and 1pf")

    def cell(self, name):
        cell = self.library.child("cell", name)
        if cell is None:
            self.fail(f"no cell {name}")
        return cell

    def area(self, name):
        return self.number(self.cell(name), "area", name)

    def number(self, group, attribute, where):
        if attribute not in group.attributes:
            self.fail(f"{where} has no {attribute}")
        try:
            return float(group.attributes[attribute])
        except ValueError:
            self.fail(f"{where}: {attribute} is not a number")

    def pin(self, cell_name, pin_name):
        pin = self.cell(cell_name).child("pin", pin_name)
        if pin is None:
            self.fail(f"cell {cell_name} has no pin {pin_name}")
        return pin

    def capacitance(self, cell_name, pin_name, edge):
        pin = self.pin(cell_name, pin_name)
        attribute = f"{edge}_capacitance"
        if attribute not in pin.attributes:
            attribute = "capacitance"
        return self.number(pin, attribute, f"{cell_name} pin {pin_name}")

    def arc(self, cell_name, pin_name, kind, related, state):
        # a conditional arc whose condition holds in the given state comes first, then the default one
        where = f"{cell_name} {kind} {related}->{pin_name}"
        arcs = [group for group in self.pin(cell_name, pin_name).children(kind)
                if related in group.attributes.get("related_pin", "").split()]
        chosen = [group for group in arcs
                  if "when" in group.attributes and holds(group.attributes["when"], state, self.path, where)]
        if not chosen:
            chosen = [group for group in arcs if "when" not in group.attributes]
        if not chosen:
            self.fail(f"no arc {where} in state {state_text(state)}")
        if len(chosen) > 1:
            self.fail(f"{len(chosen)} arcs {where} in state {state_text(state)}")
        return chosen[0], where

    def table(self, cell_name, pin_name, kind, related, name, state):
        arc, where = self.arc(cell_name, pin_name, kind, related, state)
        groups = arc.children(name)
        if len(groups) != 1:
            self.fail(f"no single {name} table in {where}")
        return self.lookup(groups[0], f"{where} {name}")

    def lookup(self, group, where):
        template = None
        for kind in ("lu_table_template", "power_lut_template"):
            template = template or self.library.child(kind, group.name)
        if template is None:
            self.fail(f"{where}: no template {group.name}")

        axes = []
        for number in ("1", "2"):
            variable = template.attributes.get(f"variable_{number}")
            if variable is None:
                continue
            index = group.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
            if not index:
                self.fail(f"{where}: no index_{number}")
            axes.append((variable, numbers(index[0])))
        if not group.complex.get("values"):
            self.fail(f"{where}: no values")
        flat = numbers(group.complex["values"][0])

        slews, loads = [0.0], [0.0]
        order = []
        for variable, axis in axes:
            if variable in TRANSITION:
                slews = axis
                order.append("slew")
            elif variable in LOAD:
                loads = axis
                order.append("load")
            else:
                self.fail(f"{where}: unexpected table variable {variable}")
        if len(flat) != len(slews) * len(loads):
            self.fail(f"{where}: {len(flat)} values for a {len(slews)} by {len(loads)} table")
        if order == ["load", "slew"]:
            values = [[flat[load * len(slews) + slew] for load in range(len(loads))] for slew in range(len(slews))]
        else:
            values = [flat[slew * len(loads):(slew + 1) * len(loads)] for slew in range(len(slews))]
        return Table(slews, loads, values)


# figures

@dataclass
class Figures:
    area: float
    rise: float
    fall: float
    energy: float


def drs_figures(liberty, slew, load):
    # A is the last input to arrive, so B is 1 when Y rises and 0 when it falls
    rising = {"B": 1, "IQ": 0, "Y": 0}
    falling = {"B": 0, "IQ": 1, "Y": 1}

    def at(kind, name, state):
        return liberty.table(DRS_CELL, "Y", kind, "A", name, state).at(slew, load)

    return Figures(
        area=liberty.area(DRS_CELL),
        rise=at("timing", "cell_rise", rising),
        fall=at("timing", "cell_fall", falling),
        energy=at("internal_power", "rise_power", rising) + at("internal_power", "fall_power", falling),
    )


def kit_figures(liberty, slew, load):
    # Y = NAND(m, n) with n = NAND(A, B) on its B pin and m = O21AI(A1=A, A2=B, B1=Y) on its A pin,
    # the pin whose NMOS sits next to the output, because m is the late input of every fall of Y
    area = 2 * liberty.area(NAND) + liberty.area(OAI)
    if abs(area - KIT_AREA) > 0.005:
        liberty.fail(f"area of two {NAND} and one {OAI} is {area:.4f} um2, not {KIT_AREA}")

    def at(cell, kind, related, name, state, input_slew, output_load):
        return liberty.table(cell, "Y", kind, related, name, state).at(input_slew, output_load)

    # inner net loads
    n_fall = liberty.capacitance(NAND, "B", "fall")
    n_rise = liberty.capacitance(NAND, "B", "rise")
    m_fall = liberty.capacitance(NAND, "A", "fall")
    m_rise = liberty.capacitance(NAND, "A", "rise")
    y_fall = load + liberty.capacitance(OAI, "B1", "fall")
    y_rise = load + liberty.capacitance(OAI, "B1", "rise")

    # A rises with B at 1: n falls, then Y rises
    n_slew = at(NAND, "timing", "A", "fall_transition", {"B": 1}, slew, n_fall)
    rise = at(NAND, "timing", "A", "cell_fall", {"B": 1}, slew, n_fall) \
        + at(NAND, "timing", "B", "cell_rise", {"A": 1}, n_slew, y_rise)
    y_slew = at(NAND, "timing", "B", "rise_transition", {"A": 1}, n_slew, y_rise)

    # A falls with B at 0 and Y at 1: m rises, then Y falls
    m_slew = at(OAI, "timing", "A1", "rise_transition", {"A2": 0, "B1": 1}, slew, m_rise)
    fall = at(OAI, "timing", "A1", "cell_rise", {"A2": 0, "B1": 1}, slew, m_rise) \
        + at(NAND, "timing", "A", "cell_fall", {"B": 1}, m_slew, y_fall)

    # one cycle of Y switches each of the three outputs up and down once
    energy = (
        at(NAND, "internal_power", "A", "fall_power", {"B": 1}, slew, n_fall)
        + at(NAND, "internal_power", "B", "rise_power", {"A": 1}, slew, n_rise)
        + at(NAND, "internal_power", "B", "rise_power", {"A": 1}, n_slew, y_rise)
        + at(NAND, "internal_power", "A", "fall_power", {"B": 1}, m_slew, y_fall)
        + at(OAI, "internal_power", "B1", "fall_power", {"A1": 1, "A2": 1}, y_slew, m_fall)
        + at(OAI, "internal_power", "A1", "rise_power", {"A2": 0, "B1": 1}, slew, m_rise)
    )

    # the inner nets and the B1 pin on Y are charged once a cycle inside the C-element, where
    # the drs cell's internal_power already holds its own inner nodes
    vdd = liberty.number(liberty.library, "nom_voltage", "library")
    energy += (0.5 * (n_rise + n_fall) + 0.5 * (m_rise + m_fall) + 0.5 * (y_rise + y_fall) - load) * vdd * vdd
    return Figures(area, rise, fall, energy)


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set, so the kit Liberty files cannot be found")
    return Path(root) / KIT_FOLDER / KIT_FILES[corner]


def table(rows, slew, load):
    lines = [
        f"Input slew {slew * 1000:g} ps (20% to 80%), output load {load * 1000:g} fF, "
        "delays from 50% to 50%.",
        "",
        "| circuit | corner | area (um2) | rise A→Y (ps) | fall A→Y (ps) | energy per cycle of Y (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    for circuit, corner, figures in rows:
        lines.append(f"| {circuit} | {corner} | {figures.area:.2f} | {figures.rise * 1000:.1f} "
                     f"| {figures.fall * 1000:.1f} | {figures.energy * 1000:.2f} |")
    lines += [
        "",
        "The energy is the sum of the rise_power and fall_power tables of every output that switches "
        f"in one cycle of Y, each at its own input slew and load: Y of {DRS_CELL} from A, and for the "
        f"kit circuit the inner {NAND} (from A and B), the {OAI} (from A1 and B1) and the output {NAND}. "
        "The kit circuit also charges its two inner nets and the B1 pin on Y once a cycle, so their "
        "pin capacitance times the supply squared is added.",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=f"{DRS_CELL} against a C-element of kit cells")
    parser.add_argument("drs_tt", type=Path)
    parser.add_argument("drs_ss", type=Path)
    parser.add_argument("--kit-tt", type=Path)
    parser.add_argument("--kit-ss", type=Path)
    parser.add_argument("--slew", type=float, default=0.08, help="input slew, ns")
    parser.add_argument("--load", type=float, default=0.005, help="output load, pF")
    arguments = parser.parse_args()

    try:
        rows = []
        for corner, drs_path, kit_path in (("tt", arguments.drs_tt, arguments.kit_tt),
                                           ("ss", arguments.drs_ss, arguments.kit_ss)):
            drs = read_liberty(drs_path)
            rows.append((DRS_CELL, corner, drs_figures(drs, arguments.slew, arguments.load)))
            kit = read_liberty(kit_path or kit_liberty(corner))
            rows.append((f"2 {NAND} + {OAI}", corner, kit_figures(kit, arguments.slew, arguments.load)))
            for attribute in ("nom_voltage", "nom_temperature"):
                if drs.number(drs.library, attribute, "library") != kit.number(kit.library, attribute, "library"):
                    drs.fail(f"{attribute} differs from the {corner} kit Liberty {kit.path}")
    except LibertyError as error:
        print(f"kitcmp.py: {error}", file=sys.stderr)
        return 1

    rows.sort(key=lambda row: row[0] != DRS_CELL)
    print(table(rows, arguments.slew, arguments.load))
    return 0


if __name__ == "__main__":
    sys.exit(main())
