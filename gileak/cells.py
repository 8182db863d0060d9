"""Cell descriptions: pins, function, storage element and the legal states."""

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL_DIR = Path(__file__).parent / "cells"


class CellError(Exception):
    pass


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


# cell descriptions

@dataclass
class State:
    inputs: dict
    stored: int

    @property
    def key(self):
        levels = "".join(str(self.inputs[pin]) for pin in self.inputs)
        return f"{levels}_{self.stored}"


class Cell:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CellError(f"cell description missing: {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{path}: {error}") from None
        self.path = path
        try:
            self.name = data["cell"]
            self.inputs = list(data["inputs"])
            self.outputs = {pin: Expression(text) for pin, text in data["outputs"].items()}
            storage = data["storage"]
            self.storage_net = storage["net"]
            self.storage_inverted = bool(storage["inverted"])
            self.clock_gate = data.get("clock_gate")
            self.ff = data.get("ff")
            self.latch = data.get("latch")
        except KeyError as error:
            raise CellError(f"{path}: missing {error}") from None
        if (self.ff is None) == (self.latch is None):
            raise CellError(f"{path}: a cell has either an ff or a latch group")
        self.state_var = "IQ"
        self._check()

    @property
    def kind(self):
        return "ff" if self.ff is not None else "latch"

    @property
    def group(self):
        return self.ff if self.ff is not None else self.latch

    def _check(self):
        required = ("clocked_on", "next_state") if self.ff is not None else ("enable", "data_in")
        for key in required:
            if key not in self.group:
                raise CellError(f"{self.path}: {self.kind} group has no {key}")
        known = set(self.inputs) | {"IQ", "IQ_N"}
        for text in list(self.group.values()) + [e.text for e in self.outputs.values()]:
            for name in Expression(text).names:
                if name not in known:
                    raise CellError(f"{self.path}: '{text}' names unknown pin {name}")
        if self.ff is not None:
            clock = Expression(self.ff["clocked_on"])
            if clock.tree != ("var", clock.names[0]):
                raise CellError(f"{self.path}: only a rising clocked_on on one pin is handled")

    # logic

    def _values(self, inputs, stored):
        values = dict(inputs)
        values["IQ"] = stored
        values["IQ_N"] = 1 - stored
        return values

    def forced(self, inputs):
        """The stored value that the inputs force, or None where the element holds."""
        if self.ff is not None:
            clear = self.ff.get("clear")
            preset = self.ff.get("preset")
            if clear and Expression(clear)(inputs):
                return 0
            if preset and Expression(preset)(inputs):
                return 1
            return None
        if Expression(self.latch["enable"])(inputs):
            return Expression(self.latch["data_in"])(self._values(inputs, 0))
        return None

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
        terms = [pin if state.inputs[pin] else f"!{pin}" for pin in self.inputs]
        terms.append("IQ" if state.stored else "!IQ")
        return "&".join(terms)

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
        if self.ff is None:
            return []
        pins = []
        for key in ("clear", "preset"):
            if self.ff.get(key):
                pins += [p for p in Expression(self.ff[key]).names if p not in pins]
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


def load(name, directory=CELL_DIR):
    short = name.split("__")[-1]
    return Cell(Path(directory) / f"{short}.toml")


def available(directory=CELL_DIR):
    return sorted(Cell(path).name for path in Path(directory).glob("*.toml"))
