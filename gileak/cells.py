"""Cell descriptions: pins, function, storage element and the legal states."""

import argparse
import itertools
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import DEFAULT_KIT, KITS, RETURNS, SUPPLIES, KitError

CELL_DIR = Path(__file__).parent / "cells"


class CellError(Exception):
    """One or more faults, one a line."""

    def __init__(self, *faults):
        self.faults = list(faults)
        super().__init__("\n".join(self.faults))


# Liberty boolean expressions

_TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


class Expression:
    """A Liberty function string: ! ' & * | + ^, parentheses and 0/1."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, symbol in _TOKEN.findall(text):
            self.tokens.append(name or symbol)
        self.tokens = [token for token in self.tokens if token.strip()]
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"cannot parse '{text}'")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    # Liberty binds ^ tighter than &, and & tighter than |
    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*"):
            self._take()
            node = ("&", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"unbalanced parentheses in '{self.text}'")
            return node
        if token is None or not re.fullmatch(r"\w+", token):
            raise CellError(f"cannot parse '{self.text}'")
        if token in ("0", "1"):
            return ("const", int(token))
        return ("var", token)

    @property
    def names(self):
        found = []

        def walk(node):
            if node[0] == "var":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "var":
                if node[1] not in values:
                    raise CellError(f"'{self.text}' needs {node[1]}")
                return int(values[node[1]])
            if kind == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            if kind == "&":
                return left & right
            if kind == "|":
                return left | right
            return left ^ right
        return walk(self.tree)


# description schema

STRING = "string"
BOOLEAN = "boolean"
STRINGS = "list of strings"
STRING_TABLE = "table of strings"
TABLE = "table"

ELEMENT = "one of ff, latch"
BOTH = "with clear and preset"

# a table whose keys are pin names has this one entry in place of fixed keys
ANY_PIN = "<pin>"


@dataclass(frozen=True)
class Key:
    kind: str
    required: object    # True, False or a choice such as ELEMENT
    meaning: str


SCHEMA = {
    "": {
        "cell": Key(STRING, True, "Full cell name, the subcircuit name in the kit netlist"),
        "kit": Key(STRING, False, "Cell library of the cell, sky130_fd_sc_hd unless given; every stage takes the "
                                  "netlist, the Liberty header and the LEF from it"),
        "inputs": Key(STRINGS, True, "Input pins, in the order of the state key and the when terms"),
        "outputs": Key(STRING_TABLE, True, "Output pins and their functions"),
        "ff": Key(TABLE, ELEMENT, "Flip-flop group in Liberty terms"),
        "latch": Key(TABLE, ELEMENT, "Latch group in Liberty terms"),
        "clock_gate": Key(TABLE, False, "Integrated clock gate attributes, for clock gates only"),
        "storage": Key(TABLE, True, "Internal net that holds the stored value"),
    },
    "outputs": {
        ANY_PIN: Key(STRING, True, "Liberty function of the output over the inputs, IQ and IQ_N"),
    },
    "ff": {
        "clocked_on": Key(STRING, True, "Clock pin, the stored value is written on its rising edge"),
        "next_state": Key(STRING, True, "Value stored at the clock edge"),
        "clear": Key(STRING, False, "Asynchronous clear, forces IQ to 0 while true"),
        "preset": Key(STRING, False, "Asynchronous preset, forces IQ to 1 while true"),
        "dominant": Key(STRING, BOTH, "Which of clear and preset wins while both are true (clear or preset)"),
    },
    "latch": {
        "enable": Key(STRING, True, "Condition on one pin under which the latch is open"),
        "data_in": Key(STRING, True, "Value that the open latch stores"),
        "clear": Key(STRING, False, "Asynchronous clear, forces IQ to 0 while true, open or not"),
        "preset": Key(STRING, False, "Asynchronous preset, forces IQ to 1 while true, open or not"),
        "dominant": Key(STRING, BOTH, "Which of clear and preset wins while both are true (clear or preset)"),
    },
    "clock_gate": {
        "integrated": Key(STRING, True, "Liberty clock_gating_integrated_cell, e.g. latch_posedge"),
        "clock": Key(STRING, True, "Clock input pin"),
        "enable": Key(STRING, True, "Enable input pin"),
        "test": Key(STRING, False, "Test enable input pin"),
        "out": Key(STRING, True, "Gated clock output pin"),
    },
    "storage": {
        "net": Key(STRING, True, "Internal net of the kit subcircuit that holds the stored value"),
        "inverted": Key(BOOLEAN, True, "True where the net holds IQ_N rather than IQ"),
    },
}

STORED = ("IQ", "IQ_N")
CONTROL_KEYS = ("clocked_on", "clear", "preset", "enable")
RESERVED = STORED + SUPPLIES + RETURNS
_PIN_NAME = re.compile(r"[A-Za-z]\w*")

# stored value that each asynchronous input forces
DOMINANT = {"clear": 0, "preset": 1}

# Liberty's clear_preset_var1 and clear_preset_var2, IQ and IQ_N while clear and preset are both true
CLEAR_PRESET_VARS = {"clear": ("L", "H"), "preset": ("H", "L")}


def _toml_type(value):
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, str):
        return f"a string ({value!r})"
    if isinstance(value, int):
        return "an integer"
    if isinstance(value, float):
        return "a float"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return "a date or time"


def _type_faults(kind, value):
    if kind == STRING:
        ok = isinstance(value, str)
    elif kind == BOOLEAN:
        ok = isinstance(value, bool)
    elif kind in (TABLE, STRING_TABLE):
        ok = isinstance(value, dict)
    else:
        ok = isinstance(value, list)
    if not ok:
        return [f"must be a {kind}, not {_toml_type(value)}"]
    if kind == STRINGS:
        return [f"entry {number} must be a string, not {_toml_type(entry)}"
                for number, entry in enumerate(value, 1) if not isinstance(entry, str)]
    return []


def _label(table, key):
    return f"[{table}] {key}" if table else key


def shown(path):
    """The path relative to the working folder where it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _pin_faults(pin):
    if not _PIN_NAME.fullmatch(pin):
        return [f"'{pin}' is no pin name (a letter, then letters, digits and _)"]
    if pin in RESERVED:
        return [f"{pin} is reserved for the stored value or a supply"]
    return []


def _dominant_faults(table, values):
    label = _label(table, "dominant")
    both = "clear" in values and "preset" in values
    if "dominant" not in values:
        return [(label, "missing (required where clear and preset are both given)")] if both else []
    value = values["dominant"]
    faults = []
    if isinstance(value, str) and value not in DOMINANT:
        faults.append((label, f"must be clear or preset, not {value!r}"))
    if not both:
        faults.append((label, "names the winner of clear and preset, so it needs both"))
    return faults


def schema_faults(data):
    """(key label, fault) for every key that the schema does not allow as written."""
    faults = []

    def table_faults(table, values):
        allowed = SCHEMA[table]
        for key, value in values.items():
            if ANY_PIN in allowed:
                rule = allowed[ANY_PIN]
                faults.extend((_label(table, key), text) for text in _pin_faults(key))
            elif key in allowed:
                rule = allowed[key]
            else:
                faults.append((_label(table, key), f"unknown key (allowed: {', '.join(allowed)})"))
                continue
            type_faults = _type_faults(rule.kind, value)
            faults.extend((_label(table, key), text) for text in type_faults)
            if not type_faults and not table and key in SCHEMA:
                table_faults(key, value)
        if "dominant" in allowed:
            faults.extend(_dominant_faults(table, values))
        for key, rule in allowed.items():
            if rule.required is not True:
                continue
            if key == ANY_PIN:
                if not values:
                    faults.append((table, "names no pin"))
            elif key not in values:
                faults.append((_label(table, key), "missing (required)"))

    table_faults("", data)

    present = [key for key, rule in SCHEMA[""].items() if rule.required == ELEMENT and key in data]
    if len(present) > 1:
        faults.append((", ".join(present), "a cell has either an ff or a latch group, not both"))
    elif not present:
        faults.append(("ff, latch", "a cell has either an ff or a latch group, and this one has neither"))

    kit = data.get("kit", DEFAULT_KIT)
    if isinstance(kit, str) and kit not in KITS:
        faults.append(("kit", f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})"))

    inputs = data.get("inputs")
    if isinstance(inputs, list):
        if not inputs:
            faults.append(("inputs", "names no pin"))
        seen = set()
        for pin in inputs:
            if not isinstance(pin, str):
                continue
            faults.extend(("inputs", text) for text in _pin_faults(pin))
            if pin in seen:
                faults.append(("inputs", f"{pin} is named twice"))
            seen.add(pin)
        outputs = data.get("outputs")
        if isinstance(outputs, dict):
            for pin in outputs:
                if pin in seen:
                    faults.append((_label("outputs", pin), f"{pin} is an input as well"))
    return faults


def _function_faults(data):
    """(key label, fault) for functions that do not parse, name no known pin or break a rule."""
    faults = []
    inputs = data.get("inputs")
    known = None
    if isinstance(inputs, list) and all(isinstance(pin, str) for pin in inputs):
        known = list(inputs) + list(STORED)

    def parse(table, key, text):
        try:
            expression = Expression(text)
        except CellError as error:
            faults.append((_label(table, key), str(error)))
            return None
        if known is not None:
            # the element is forced and clocked from the inputs alone
            allowed = inputs if table != "outputs" and key in CONTROL_KEYS else known
            for name in expression.names:
                if name not in allowed:
                    faults.append((_label(table, key), f"unknown pin {name} in '{text}' "
                                   f"(allowed: {', '.join(allowed)})"))
        return expression

    for table in ("outputs", "ff", "latch"):
        group = data.get(table)
        if not isinstance(group, dict):
            continue
        for key, text in group.items():
            if key == "dominant" and table != "outputs":
                continue
            if isinstance(text, str) and (table == "outputs" or key in SCHEMA[table]):
                expression = parse(table, key, text)
                if expression is None:
                    continue
                if table == "ff" and key == "clocked_on" and expression.tree[0] != "var":
                    faults.append(("[ff] clocked_on", f"only a rising clock on one pin is handled, not '{text}'"))
                if table == "latch" and key == "enable" and len(expression.names) != 1:
                    faults.append(("[latch] enable", f"only an enable on one pin is handled, not '{text}'"))

    gate = data.get("clock_gate")
    outputs = data.get("outputs")
    if isinstance(gate, dict) and known is not None:
        for key in ("clock", "enable", "test"):
            pin = gate.get(key)
            if isinstance(pin, str) and pin not in inputs:
                faults.append((_label("clock_gate", key), f"{pin} is no input (inputs: {', '.join(inputs)})"))
        pin = gate.get("out")
        if isinstance(pin, str) and isinstance(outputs, dict) and pin not in outputs:
            faults.append(("[clock_gate] out", f"{pin} is no output (outputs: {', '.join(outputs)})"))
    return faults


def description_faults(data, where):
    """Every fault of a read description, each as 'file: key: fault'."""
    faults = schema_faults(data) + _function_faults(data)
    return [f"{where}: {label}: {text}" for label, text in faults]


# cell descriptions

@dataclass
class State:
    inputs: dict
    stored: int

    @property
    def key(self):
        levels = "".join(str(self.inputs[pin]) for pin in self.inputs)
        return f"{levels}_{self.stored}"


def read_description(path):
    """The TOML table of a description file; a missing file or a syntax error raises."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{shown(path)}: cell description missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{shown(path)}: TOML syntax: {error}") from None
    except UnicodeDecodeError as error:
        raise CellError(f"{shown(path)}: not UTF-8 text: {error}") from None


class Cell:
    def __init__(self, path):
        path = Path(path)
        data = read_description(path)
        faults = description_faults(data, shown(path))
        if faults:
            raise CellError(*faults)
        self.path = path
        self.name = data["cell"]
        self.kit = data.get("kit", DEFAULT_KIT)
        self.inputs = list(data["inputs"])
        self.outputs = {pin: Expression(text) for pin, text in data["outputs"].items()}
        self.storage_net = data["storage"]["net"]
        self.storage_inverted = data["storage"]["inverted"]
        self.clock_gate = data.get("clock_gate")
        self.ff = data.get("ff")
        self.latch = data.get("latch")
        self.state_var = "IQ"

    @property
    def kind(self):
        return "ff" if self.ff is not None else "latch"

    @property
    def group(self):
        return self.ff if self.ff is not None else self.latch

    # logic

    def _values(self, inputs, stored):
        values = dict(inputs)
        values["IQ"] = stored
        values["IQ_N"] = 1 - stored
        return values

    @property
    def dominant(self):
        """clear or preset, the one that wins while both are asserted; None without both."""
        return self.group.get("dominant")

    @property
    def clear_preset_vars(self):
        """Liberty's clear_preset_var1 and clear_preset_var2, or None without both."""
        return CLEAR_PRESET_VARS[self.dominant] if self.dominant else None

    def asserted(self, inputs):
        """The stored value that an asserted clear or preset forces, or None."""
        forcing = [key for key in DOMINANT
                   if self.group.get(key) and Expression(self.group[key])(inputs)]
        if len(forcing) == 2:
            return DOMINANT[self.dominant]
        return DOMINANT[forcing[0]] if forcing else None

    def forced(self, inputs):
        """The stored value that the inputs force, or None where the element holds.

        An asserted clear or preset comes ahead of the enable, so an open latch with its clear
        asserted stores 0 whatever its data."""
        value = self.asserted(inputs)
        if value is None and self.latch is not None and Expression(self.latch["enable"])(inputs):
            value = Expression(self.latch["data_in"])(self._values(inputs, 0))
        return value

    def output_levels(self, state):
        values = self._values(state.inputs, state.stored)
        return {pin: expression(values) for pin, expression in self.outputs.items()}

    def storage_level(self, state):
        return 1 - state.stored if self.storage_inverted else state.stored

    def states(self):
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            inputs = dict(zip(self.inputs, levels))
            forced = self.forced(inputs)
            for stored in (0, 1):
                if forced is None or forced == stored:
                    found.append(State(inputs, stored))
        return found

    def when(self, state):
        """The state's condition over the inputs and the stored value.

        A stored value that the inputs force is left out. A held one is named through an output
        that shows it under these inputs (Q, Q_N, or GCLK while CLK is high), and through IQ only
        where no output does, because OpenSTA weights an output by its own duty but gives the
        internal IQ the same share in either polarity."""
        terms = [pin if state.inputs[pin] else f"!{pin}" for pin in self.inputs]
        if self.forced(state.inputs) is None:
            pin = self.showing(state.inputs)
            level = self.output_levels(state)[pin] if pin else state.stored
            name = pin or "IQ"
            terms.append(name if level else f"!{name}")
        return "&".join(terms)

    def showing(self, inputs):
        """The first output whose level follows the stored value under these inputs, or None."""
        for pin, expression in self.outputs.items():
            levels = {expression(self._values(inputs, stored)) for stored in (0, 1)}
            if len(levels) == 2:
                return pin
        return None

    def next_state(self, inputs, stored):
        """The value a clocked write or an open latch gives with these inputs."""
        values = self._values(inputs, stored)
        if self.ff is not None:
            return Expression(self.ff["next_state"])(values)
        return Expression(self.latch["data_in"])(values)

    @property
    def control_pin(self):
        """The clock of an ff or the enable pin of a latch."""
        if self.ff is not None:
            return Expression(self.ff["clocked_on"]).names[0]
        names = Expression(self.latch["enable"]).names
        if len(names) != 1:
            raise CellError(f"{self.path}: a latch enable on one pin is handled")
        return names[0]

    @property
    def async_pins(self):
        pins = []
        for key in ("clear", "preset"):
            if self.group.get(key):
                pins += [p for p in Expression(self.group[key]).names if p not in pins]
        return pins

    @property
    def data_pins(self):
        skip = {self.control_pin, *self.async_pins}
        return [pin for pin in self.inputs if pin not in skip]

    def edge_changes_output(self, state, pin):
        """True where toggling one input changes an output or the stored value."""
        before = self.output_levels(state)
        inputs = dict(state.inputs)
        inputs[pin] = 1 - inputs[pin]
        stored = state.stored
        if self.ff is not None and pin == self.control_pin and inputs[pin] == 1 and self.forced(inputs) is None:
            stored = self.next_state(inputs, stored)
        forced = self.forced(inputs)
        if forced is not None:
            stored = forced
        after = self.output_levels(State(inputs, stored))
        return before != after or stored != state.stored


# checks against the kit subcircuit

def kit_problems(cell, subckt):
    """Faults of a description against its kit subcircuit, each as 'file: key: fault'."""
    where = shown(cell.path)
    signals = [port for port in subckt.ports if port not in SUPPLIES + RETURNS]
    listed = f"(ports: {', '.join(signals)})"
    faults = []

    for pin in cell.inputs:
        if pin not in subckt.ports:
            faults.append(f"{where}: inputs: {pin} is no port of {subckt.name} {listed}")
    for pin in cell.outputs:
        if pin not in subckt.ports:
            faults.append(f"{where}: [outputs] {pin}: {pin} is no port of {subckt.name} {listed}")

    for port in signals:
        if port not in cell.inputs and port not in cell.outputs:
            faults.append(f"{where}: inputs, outputs: port {port} of {subckt.name} is neither an input "
                          f"nor an output, so it would float in the deck")

    net = cell.storage_net
    if net in subckt.ports:
        faults.append(f"{where}: [storage] net: {net} is a port of {subckt.name}, not an internal net")
    elif net not in subckt.internal_nets:
        faults.append(f"{where}: [storage] net: {net} is no net of {subckt.name}")
    return faults


# loading by name

def _short(name):
    return name.split("__")[-1]


def described(directory=CELL_DIR):
    """Short names of the description files in a folder."""
    return sorted(path.stem for path in Path(directory).glob("*.toml"))


def _name_faults(cell, name=None):
    where = shown(cell.path)
    faults = []
    if _short(cell.name) != cell.path.stem:
        faults.append(f"{where}: cell: {cell.name} must be described in {_short(cell.name)}.toml, "
                      f"the file that its short name finds")
    if name is not None and "__" in name and cell.name != name:
        faults.append(f"{where}: cell: describes {cell.name}, not {name}")
    return faults


def _read(name, directory):
    """(cell or None, faults) for a full or short cell name."""
    directory = Path(directory)
    path = directory / f"{_short(name)}.toml"
    if not path.is_file():
        names = ", ".join(described(directory)) or "none"
        return None, [f"{shown(path)}: no description of {name} (described: {names})"]
    try:
        cell = Cell(path)
    except CellError as error:
        return None, error.faults
    faults = _name_faults(cell, name)
    return (None if faults else cell), faults


def load(name, directory=CELL_DIR):
    cell, faults = _read(name, directory)
    if faults:
        raise CellError(*faults)
    return cell


def load_checked(names, kit, directory=CELL_DIR):
    """The named cells, each checked against the schema and its kit subcircuit.

    Every fault of every description is raised together in one CellError."""
    if not names:
        raise CellError(f"{shown(directory)}: no cell named")
    faults, chosen = [], []
    for name in dict.fromkeys(names):
        cell, found = _read(name, directory)
        faults += found
        if cell is None or cell.name in (other.name for other in chosen):
            continue
        try:
            subckt = kit.subckt(cell.name)
        except KitError as error:
            faults.append(f"{shown(cell.path)}: cell: {error}")
            continue
        faults += kit_problems(cell, subckt)
        chosen.append(cell)
    if faults:
        raise CellError(*dict.fromkeys(faults))
    return chosen


def kit_folder(kit):
    """The package's own folder of the cells of a kit."""
    if kit not in KITS:
        raise CellError(f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})")
    return CELL_DIR / KITS[kit].get("folder", "")


def folder_kit(directory=CELL_DIR):
    """The one kit of every cell described in the folder."""
    kits = {load(name, directory).kit for name in available(directory)}
    if len(kits) != 1:
        raise CellError(f"{shown(directory)}: the described cells belong to the kits {', '.join(sorted(kits))}, "
                        f"and a folder holds the cells of one kit")
    return kits.pop()


def available(directory=CELL_DIR):
    """Names of every cell described in the folder; a fault in any file raises."""
    directory = Path(directory)
    if not directory.is_dir():
        raise CellError(f"{shown(directory)}: no folder of cell descriptions")
    paths = sorted(directory.glob("*.toml"))
    if not paths:
        raise CellError(f"{shown(directory)}: no cell description (*.toml)")
    faults, names = [], []
    for path in paths:
        try:
            cell = Cell(path)
        except CellError as error:
            faults += error.faults
            continue
        faults += _name_faults(cell)
        names.append(cell.name)
    if faults:
        raise CellError(*faults)
    return sorted(names)


# key reference

def _required_text(rule):
    if rule.required is True:
        return "yes"
    if rule.required is False:
        return "no"
    return rule.required


def _rst_table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def reference():
    """doc/cells.rst, written from SCHEMA."""
    rows = []
    for table, keys in SCHEMA.items():
        for key, rule in keys.items():
            key_text = "any output pin" if key == ANY_PIN else f"``{key}``"
            rows.append([f"[{table}]" if table else "top level", key_text, rule.kind,
                         _required_text(rule), rule.meaning])
    lines = [
        ".. Generated by python -m gileak.cells reference > doc/cells.rst, do not edit.",
        "",
        "Cell description keys",
        "=====================",
        "",
        "A cell description is a TOML file named after the short cell name (``dfrtp_1.toml``).",
        "Every key below is checked with its TOML type, and a key that is not listed is a fault.",
        "",
    ]
    lines += _rst_table(["Table", "Key", "Type", "Required", "Meaning"], rows)
    lines += [
        "",
        "Functions use the Liberty operators ``!``, ``'``, ``&``, ``*``, ``|``, ``+`` and ``^`` with",
        "parentheses and the constants 0 and 1. They may name the inputs, ``IQ`` and ``IQ_N``, except",
        "``clocked_on``, ``clear``, ``preset`` and the latch ``enable``, which name inputs only.",
        "``clocked_on`` is a single pin and the latch ``enable`` names one pin. A cell has exactly one",
        "of ``ff`` and ``latch``.",
        "",
        "An asserted ``clear`` or ``preset`` forces the stored value ahead of the clock and the enable,",
        "so an open latch with its clear asserted stores 0 whatever its data. A group with both must say",
        "which of them wins while both are asserted, ``dominant = \"clear\"`` or ``dominant = \"preset\"``,",
        "and a group with only one of them must not have ``dominant``. The Liberty group then carries",
        "``clear_preset_var1`` and ``clear_preset_var2``:",
        "",
    ]
    lines += _rst_table(["dominant", "clear_preset_var1", "clear_preset_var2"],
                        [[f"``{key}``", first, second] for key, (first, second) in CLEAR_PRESET_VARS.items()])
    lines += [
        "",
        "Every input combination then gives one state where the inputs force the stored value and two",
        "where the cell holds it. sky130_fd_sc_hd__dfbbp_1 (``clear = \"!RESET_B\"``,",
        "``preset = \"!SET_B\"``) has ``dominant = \"preset\"``, so with RESET_B and SET_B both low it",
        "stores 1.",
        "",
        "Pin names start with a letter and hold letters, digits and ``_``. They are unique over inputs",
        "and outputs, and ``IQ``, ``IQ_N``, VPWR, VPB, VGND and VNB are reserved. The ``clock``,",
        "``enable`` and ``test`` pins of a clock gate are inputs, and its ``out`` pin is an output.",
        "",
        "Against the kit netlist, every input and output must be a port of the subcircuit, every port",
        "other than VPWR, VPB, VGND and VNB must be an input or an output, and the storage net must be",
        "an internal net of the subcircuit.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gileak.cells")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reference", help="print the key reference, doc/cells.rst")
    parser.parse_args(argv)
    sys.stdout.write(reference())
    return 0


if __name__ == "__main__":
    sys.exit(main())
