import math
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that can't be read."""


# STATEMENTS

def read_text(path):
    """Text of a netlist file. A file that is missing or can't be read fails."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the netlist {path} is missing")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: can't be read ({error.strerror or error})") from None


def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


def number_at(text, where):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None


def statements(text, source):
    """(line number, words) of each statement, continuation lines joined, comments and blank lines dropped."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"{source}:{number}: a continuation line with nothing to continue")
            result[-1][1].extend(stripped[1:].split())
            continue
        result.append((number, stripped.split()))
    return result


def split_call(words, where):
    """(nets, model, [(name, value text)]) of an instance line's words after its name."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if count < 2:
        raise NetlistError(f"{where}: an instance needs nets and a model, not {' '.join(words)!r}")
    parameters = []
    for word in words[count:]:
        name, _, value = word.partition("=")
        if not name or not value or "=" in value:
            raise NetlistError(f"{where}: {word!r} is not a parameter NAME=VALUE")
        parameters.append((name, value))
    return words[:count - 1], words[count - 1], parameters


@dataclass
class Instance:
    line: int
    words: list  # as written, continuation lines joined
    nets: list
    model: str
    parameters: list  # (name, value text)

    @property
    def name(self):
        return self.words[0]


def instances(found, source, heads="x"):
    """The instances among statements (line number, words) whose name begins with one of heads."""
    return [Instance(number, words, *split_call(words[1:], f"{source}:{number}"))
            for number, words in found if words[0][0].lower() in heads]


def read_instances(text, source, heads="x"):
    """The instances of a netlist's text, inside subcircuits or not, whose name begins with one of heads."""
    return instances(statements(text, source), source, heads)


# SUBCIRCUITS

@dataclass
class Subcircuit:
    name: str
    header: list  # words of the .subckt statement
    body: list  # (line number, words) of each statement inside
    first: int  # line of the .subckt
    last: int = 0  # line of the .ends
    end: list = None  # words of the .ends statement

    @property
    def ports(self):
        return [word for word in self.header[2:] if "=" not in word]

    def check_end(self, source):
        if len(self.end) > 2 or (len(self.end) == 2 and self.end[1] != self.name):
            raise NetlistError(f"{source}:{self.last}: {' '.join(self.end)!r} does not end {self.name}")


def blocks(text, source):
    """(statements outside every subcircuit, [Subcircuit] in the order written). Subcircuits must not nest."""
    outside, found, current = [], [], None
    for number, words in statements(text, source):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt without a name")
            if current is not None:
                raise NetlistError(f"{where}: a second .subckt, {words[1]}, inside {current.name}")
            current = Subcircuit(words[1], words, [], number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside any subcircuit")
            current.last, current.end = number, words
            found.append(current)
            current = None
        elif current is None:
            outside.append((number, words))
        else:
            current.body.append((number, words))
    if current is not None:
        raise NetlistError(f"{source}: the subcircuit {current.name} has no .ends")
    return outside, found


def read_subcircuits(text, source):
    """{name: Subcircuit} of a netlist of subcircuits. Statements outside them are left to the caller."""
    found = {}
    for block in blocks(text, source)[1]:
        block.check_end(source)
        if block.name in found:
            raise NetlistError(f"{source}:{block.first}: a second .subckt {block.name}")
        found[block.name] = block
    return found


# EXTRACTED CELLS

@dataclass
class Cell:
    name: str
    ports: list
    instances: list
    elements: list  # (kind, node, node, value) of the C and R lines


def read_cell(text, cell=None, source="netlist"):
    """The one subcircuit of an extracted netlist, named cell where cell is given.

    It must hold X lines and C and R lines of two nodes and a value alone, and every value must be a SPICE number,
    as both extractions write them. ngspice reads 3q as 3 and carries on, so a garbled value is caught here.
    """
    named = f" {cell}" if cell else ""
    outside, found = blocks(text, source)
    if outside:
        number, words = outside[0]
        raise NetlistError(f"{source}:{number}: {' '.join(words)!r} stands outside the subcircuit{named}")
    if not found:
        raise NetlistError(f"{source}: no subcircuit{named}")
    if len(found) > 1:
        raise NetlistError(f"{source}:{found[1].first}: a second .subckt")
    block = found[0]
    if cell and block.name != cell:
        raise NetlistError(f"{source}:{block.first}: the subcircuit is {block.name}, not {cell}")
    block.check_end(source)
    ports = block.header[2:]
    if not ports or any("=" in port for port in ports):
        raise NetlistError(f"{source}:{block.first}: the subcircuit {block.name} needs plain ports, not {' '.join(ports)!r}")

    items, elements = [], []
    for number, words in block.body:
        where = f"{source}:{number}"
        head = words[0][0].lower()
        if head == "x":
            item = Instance(number, words, *split_call(words[1:], where))
            for _, value in item.parameters:
                number_at(value, where)
            items.append(item)
        elif head in "cr" and len(words) == 4:
            elements.append((head.upper(), words[1], words[2], number_at(words[3], where)))
        else:
            raise NetlistError(f"{where}: can't read {' '.join(words)!r}")
    return Cell(block.name, ports, items, elements)
