import dataclasses
import re
from pathlib import Path

from .. import library as liberty

TOKEN = re.compile(r"""(?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?(?:\*/|\Z))
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{}.,;:=\#])""", re.S | re.X)
BASES = {"b": 2, "o": 8, "d": 10, "h": 16}


class DesignError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    instance: str | None  # OpenSTA name of the instance, None for a top port
    name: str  # cell pin, or the port bit
    cell: str | None = None
    line: int = dataclasses.field(default=0, compare=False)

    @property
    def path(self):
        """The pin as OpenSTA names it (instance/pin, or the port bit)."""
        return f"{self.instance}/{self.name}" if self.instance is not None else self.name

    @property
    def is_port(self):
        return self.instance is None


@dataclasses.dataclass
class Net:
    name: str  # OpenSTA name
    line: int
    driver: Pin | None = None
    loads: list = dataclasses.field(default_factory=list)
    constant: str | None = None  # 0, 1, x or z where the net is tied


@dataclasses.dataclass
class Design:
    source: str
    top: str
    ports: dict  # port bit to input or output
    instances: dict  # instance to (cell, line)
    nets: dict  # name to Net, in the order of the file
    aliases: dict  # every other name of a merged net to the name it goes by
    tied: list  # (Pin, value) of each input tied to a constant in its connection

    def net(self, name):
        """A net by its name or an alias, also as OpenSTA's get_full_name prints it (without escapes)."""
        name = self.aliases.get(name, name)
        if name in self.nets:
            return self.nets[name]
        found = {self.aliases.get(item, item) for item in [*self.nets, *self.aliases] if unescaped(item) == name}
        if len(found) > 1:
            raise DesignError(f"{self.source}: '{name}' may be any of the nets {', '.join(sorted(found))}")
        if not found:
            raise DesignError(f"{self.source}: no net '{name}' in module {self.top}")
        return self.nets[found.pop()]


# NAMES
def sta_name(token):
    """A Verilog identifier as OpenSTA names it: an escaped one loses its backslash and keeps its brackets, dividers
    and backslashes escaped."""
    if not token.startswith("\\"):
        return token
    return "".join("\\" + character if character in "[]/\\" else character for character in token[1:])


def unescaped(name):
    return re.sub(r"\\(.)", r"\1", name)


def spef_name(name):
    """An OpenSTA name as SPEF spells it: escapes kept, bus brackets and the divider left bare, and every other
    character that is not a letter, digit or underscore escaped."""
    spelled, position = [], 0
    while position < len(name):
        character = name[position]
        if character == "\\" and position + 1 < len(name):
            spelled.append(name[position:position + 2])
            position += 2
            continue
        spelled.append(character if character.isalnum() or character in "_[]/" else "\\" + character)
        position += 1
    return "".join(spelled)


# TOKENS
def tokens(text, source):
    line, position = 1, 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            raise DesignError(f"{source}:{line}: cannot read '{text[position:position + 20].splitlines()[0]}'")
        kind, value = found.lastgroup, found.group()
        if kind == "comment" and value.startswith("/*") and not value.endswith("*/"):
            raise DesignError(f"{source}:{line}: comment never closed")
        if kind not in ("space", "comment", "attribute"):
            yield kind, value, line
        line += value.count("\n")
        position = found.end()


def statements(text, source):
    """Each module as its name, line and statements, a statement being its tokens up to the semicolon."""
    modules, current, words = {}, None, []
    for kind, value, line in tokens(text, source):
        if current is None:
            words.append((kind, value, line))
            if value == ";":
                if words[0][1] != "module" or len(words) < 3 or words[1][0] not in ("name", "escaped"):
                    raise DesignError(f"{source}:{words[0][2]}: cannot read a statement outside a module")
                current = (sta_name(words[1][1]), words[0][2], [words])
                words = []
            continue
        if value == "endmodule" and not words:
            name, line_of_module, found = current
            if name in modules:
                raise DesignError(f"{source}:{line_of_module}: module {name} is defined twice")
            modules[name] = (line_of_module, found)
            current = None
            continue
        words.append((kind, value, line))
        if value == ";":
            current[2].append(words)
            words = []
    if current is not None or words:
        where = words[0][2] if words else current[1]
        raise DesignError(f"{source}:{where}: file ends inside a {'module' if current else 'statement'}")
    return modules


# EXPRESSIONS
class Reader:
    def __init__(self, words, source, widths):
        self.words, self.source, self.widths = words, source, widths
        self.position = 0

    def fail(self, reason):
        line = self.words[min(self.position, len(self.words) - 1)][2]
        raise DesignError(f"{self.source}:{line}: {reason}")

    def peek(self):
        return self.words[self.position][1] if self.position < len(self.words) else None

    def take(self, expected=None, kind=None):
        if self.position >= len(self.words):
            self.fail(f"statement ends early, expected '{expected or kind}'")
        word_kind, value, _ = self.words[self.position]
        if (expected is not None and value != expected) or (kind is not None and word_kind not in kind):
            self.fail(f"expected {expected or ' or '.join(kind)}, found '{value}'")
        self.position += 1
        return value

    def number(self):
        return int(self.take(kind=("number",)))

    def range(self):
        """[msb:lsb] as a pair, or None where the next word opens none."""
        if self.peek() != "[":
            return None
        self.take("[")
        first = self.number()
        self.take(":")
        last = self.number()
        self.take("]")
        return first, last

    def bits(self):
        """An expression as its bits, most significant first: ('net', name) or ('constant', value)."""
        if self.peek() == "{":
            self.take("{")
            found = self.bits()
            while self.peek() == ",":
                self.take(",")
                found += self.bits()
            self.take("}")
            return found
        kind = self.words[self.position][0] if self.position < len(self.words) else None
        if kind == "constant":
            return constant_bits(self.take(), self.fail)
        name = sta_name(self.take(kind=("name", "escaped")))
        if name not in self.widths:
            self.fail(f"net '{name}' is not declared")
        width = self.widths[name]
        if self.peek() != "[":
            return [("net", name)] if width is None else [("net", f"{name}[{index}]") for index in span(*width)]
        if width is None:
            self.fail(f"net '{name}' is a single bit and has no bit select")
        self.take("[")
        first = self.number()
        last = first
        if self.peek() == ":":
            self.take(":")
            last = self.number()
        self.take("]")
        inside = set(span(*width))
        for index in (first, last):
            if index not in inside:
                self.fail(f"bit {index} lies outside {name}[{width[0]}:{width[1]}]")
        return [("net", f"{name}[{index}]") for index in span(first, last)]

    def separator(self):
        """The comma between two items of a list, or nothing before its closing parenthesis."""
        if self.peek() == ",":
            self.take(",")
        elif self.peek() != ")":
            self.fail(f"expected ',' or ')', found '{self.peek()}'")

    def end(self):
        if self.peek() != ";" or self.position != len(self.words) - 1:
            self.fail(f"cannot read '{self.peek()}' here")


def span(first, last):
    step = -1 if first >= last else 1
    return list(range(first, last + step, step))


def constant_bits(text, fail):
    size, _, value = text.replace(" ", "").partition("'")
    value = value.lstrip("sS")
    base, digits = BASES[value[0].lower()], value[1:].replace("_", "").lower()
    width = int(size) if size else 32
    if base == 10:
        if not digits.isdigit():
            fail(f"cannot read constant '{text}'")
        found = bin(int(digits))[2:]
    else:
        step = {2: 1, 8: 3, 16: 4}[base]
        try:
            found = "".join(digit * step if digit in "xz?" else bin(int(digit, base))[2:].zfill(step) for digit in digits)
        except ValueError:
            fail(f"cannot read constant '{text}'")
    found = found.replace("?", "z")
    found = found[-width:].rjust(width, found[0] if found[0] in "xz" else "0")
    return [("constant", bit) for bit in found]


# MODULE
def parse(text, top, library, source="<verilog>"):
    """The nets of module top of a mapped netlist, each with its driver and loads, pin directions from the Liberty."""
    modules = statements(text, source)
    if top not in modules:
        raise DesignError(f"{source}: no module {top} (found {', '.join(modules) or 'none'})")
    line_of_module, found = modules[top]

    # HEADER
    header = Reader(found[0], source, {})
    header.take("module")
    header.take(kind=("name", "escaped"))
    listed = []
    if header.peek() == "(":
        header.take("(")
        while header.peek() != ")":
            listed.append(sta_name(header.take(kind=("name", "escaped"))))
            header.separator()
        header.take(")")
    header.end()

    # DECLARATIONS
    widths, directions, declared = {}, {}, {}
    for words in found[1:]:
        keyword = words[0][1]
        if keyword not in ("input", "output", "inout", "wire"):
            continue
        reader = Reader(words, source, widths)
        reader.take()
        if keyword == "inout":
            reader.fail("inout ports are not read")
        if reader.peek() == "wire" and keyword != "wire":
            reader.take()
        if reader.peek() in ("reg", "logic", "tri", "wand", "wor", "supply0", "supply1"):
            reader.fail(f"cannot read a {keyword} of type '{reader.peek()}'")
        if reader.peek() == "signed":
            reader.take()
        width = reader.range()
        while True:
            name = sta_name(reader.take(kind=("name", "escaped")))
            if name in widths and widths[name] != width:
                reader.fail(f"'{name}' is declared again with another width")
            widths[name] = width
            declared.setdefault(name, words[0][2])
            if keyword != "wire":
                if name in directions:
                    reader.fail(f"port '{name}' is declared twice")
                directions[name] = keyword
            if reader.peek() != ",":
                break
            reader.take(",")
        reader.end()
    for name in listed:
        if name not in directions:
            raise DesignError(f"{source}:{line_of_module}: port '{name}' has no direction")
    for name in directions:
        if name not in listed:
            raise DesignError(f"{source}:{declared[name]}: '{name}' is declared as a port but not listed in the module header")

    # BITS
    lines, order = {}, []
    for name, width in widths.items():
        for bit in ([name] if width is None else [f"{name}[{index}]" for index in span(*width)]):
            lines[bit] = declared[name]
            order.append(bit)
    parent = {bit: bit for bit in order}

    def root(bit):
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    # CONNECTIONS
    ports = {}
    for name, direction in directions.items():
        width = widths[name]
        for bit in ([name] if width is None else [f"{name}[{index}]" for index in span(*width)]):
            ports[bit] = direction
    attached = [(bit, Pin(None, bit, None, lines[bit])) for bit in ports]
    ties, tied, instances = [], [], {}
    for words in found[1:]:
        keyword, line = words[0][1], words[0][2]
        if keyword in ("input", "output", "inout", "wire"):
            continue
        reader = Reader(words, source, widths)
        if keyword == "assign":
            reader.take()
            left = reader.bits()
            reader.take("=")
            right = reader.bits()
            reader.end()
            if len(left) != len(right):
                reader.fail(f"assign of {len(right)} bits to {len(left)}")
            for (left_kind, left_bit), (right_kind, right_bit) in zip(left, right):
                if left_kind != "net":
                    reader.fail("a constant cannot be assigned to")
                if right_kind == "constant":
                    ties.append((left_bit, right_bit, line))
                else:
                    # OpenSTA merges the left net into the right one, which keeps its name
                    parent[root(left_bit)] = root(right_bit)
            continue
        if words[0][0] not in ("name", "escaped") or len(words) < 3 or words[2][1] != "(":
            raise DesignError(f"{source}:{line}: cannot read statement '{' '.join(word[1] for word in words[:6])}'")
        cell = sta_name(reader.take())
        instance = sta_name(reader.take(kind=("name", "escaped")))
        try:
            pins = library.cell(cell).pins
        except liberty.LibraryError:
            reader.fail(f"unknown cell '{cell}' (not in {library.source})")
        if instance in instances:
            reader.fail(f"instance '{instance}' is defined twice")
        instances[instance] = (cell, line)
        reader.take("(")
        connected = set()
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.take(kind=("name", "escaped"))
            if pin not in pins:
                reader.fail(f"cell '{cell}' has no pin '{pin}'")
            if pin in connected:
                reader.fail(f"pin {instance}/{pin} is connected twice")
            connected.add(pin)
            reader.take("(")
            bits = reader.bits() if reader.peek() != ")" else []
            reader.take(")")
            if len(bits) > 1:
                reader.fail(f"pin {instance}/{pin} is one bit and is given {len(bits)}")
            direction = pins[pin].direction
            if direction not in ("input", "output"):
                reader.fail(f"pin {cell}/{pin} has direction '{direction}', which is not read")
            if bits:
                kind, value = bits[0]
                if kind == "constant":
                    if direction == "output":
                        reader.fail(f"output {instance}/{pin} is tied to a constant")
                    tied.append((Pin(instance, pin, cell, line), value))
                else:
                    attached.append((value, Pin(instance, pin, cell, line)))
            reader.separator()
        reader.take(")")
        reader.end()

    # NETS
    nets = {}
    for bit in order:
        if root(bit) == bit:
            nets[bit] = Net(bit, lines[bit])
    aliases = {bit: root(bit) for bit in order if root(bit) != bit}
    for bit, item in attached:
        net = nets[root(bit)]
        drives = ports.get(item.name) == "input" if item.is_port else library.pin(item.cell, item.name).direction == "output"
        if not drives:
            net.loads.append(item)
        elif net.driver is not None:
            raise DesignError(f"{source}:{item.line}: net {net.name} has two drivers, {net.driver.path} "
                              f"(line {net.driver.line}) and {item.path}")
        else:
            net.driver = item
    for bit, value, line in ties:
        net = nets[root(bit)]
        if net.driver is not None:
            raise DesignError(f"{source}:{line}: net {net.name} has two drivers, {net.driver.path} "
                              f"(line {net.driver.line}) and the constant {value}")
        if net.constant is not None and net.constant != value:
            raise DesignError(f"{source}:{line}: net {net.name} is tied to both {net.constant} and {value}")
        net.constant = value
    return Design(source, top, ports, instances, nets, aliases, tied)


def read(path, top, library):
    """The nets of module top of the netlist at path; with top None, of its one module."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read: {error.strerror}") from None
    if top is None:
        modules = list(statements(text, str(path)))
        if len(modules) != 1:
            raise DesignError(f"{path}: holds {len(modules)} modules ({', '.join(modules) or 'none'}), so the top must be named")
        top = modules[0]
    return parse(text, top, library, str(path))
