import re
from dataclasses import dataclass, field

KIT_DEVICE = "sky130_fd_pr__"
KIT_MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet", re.IGNORECASE)
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|=|[^\s=]+")
INLINE_COMMENT = re.compile(r"(?:^|\s)[;$](?:\s.*)?$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


class NetlistError(Exception):
    pass


# STRUCTURE

@dataclass
class Subcircuit:
    name: str
    ports: list
    options: list
    body: list = field(default_factory=list)  # (where, tokens) of each line inside
    where: str = ""
    spans: list = field(default_factory=list)  # (first, last) text line of each body line
    first: int = 0  # text lines of .subckt and .ends
    last: int = 0


@dataclass
class Netlist:
    subcircuits: dict
    outside: list  # (where, tokens, (first, last)) of the lines outside every subcircuit


@dataclass
class Element:
    name: str
    letter: str
    tokens: list
    nodes: list  # (token index, net), or None where the element type is not known
    model: str
    where: str


# READING

def read_text(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"cannot read {path}: not a text file") from None


def logical_lines(text, source):
    """[first line number, joined text, last line number] of every line that is not a comment."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source} line {number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
            lines[-1][2] = number
        elif line:
            lines.append([number, line, number])
    return lines


def tokenize(line, where):
    pieces = TOKEN.findall(line)
    tokens = []
    k = 0
    while k < len(pieces):
        if pieces[k] == "=":
            if not tokens or k + 1 == len(pieces) or pieces[k + 1] == "=":
                raise NetlistError(f"{where}: '=' without a name and a value")
            tokens[-1] += "=" + pieces[k + 1]
            k += 2
        else:
            tokens.append(pieces[k])
            k += 1
    return tokens


def parse_netlist(text, source):
    definitions = {}
    outside = []
    current = None
    for number, line, last in logical_lines(text, source):
        where = f"{source} line {number}"
        tokens = tokenize(line, where)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}, which has no .ends yet")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise NetlistError(f"{where}: .subckt without a name")
            ports, options = [], []
            for token in tokens[2:]:
                if options or "=" in token or token.lower() == "params:":
                    options.append(token)
                else:
                    ports.append(token.lower())
            current = Subcircuit(tokens[1].lower(), ports, options, where=where, first=number)
            if current.name in definitions:
                raise NetlistError(f"{where}: {current.name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            current.last = last
            definitions[current.name] = current
            current = None
        elif current is not None:
            current.body.append((where, tokens))
            current.spans.append((number, last))
        else:
            outside.append((where, tokens, (number, last)))
    if current is not None:
        raise NetlistError(f"{current.where}: {current.name} has no .ends")
    return Netlist(definitions, outside)


def parse_definitions(text, source):
    return parse_netlist(text, source).subcircuits


def read_definitions(path):
    return parse_definitions(read_text(path), str(path))


# ELEMENTS

def read_subcircuit(path, name):
    """One subcircuit of a netlist file; a missing one is an error."""
    found = parse_netlist(read_text(path), str(path)).subcircuits.get(name)
    if found is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    return found


def parse_element(tokens, where):
    name = tokens[0]
    letter = name[0].lower()
    if letter in "xm":
        positional = 1
        while positional < len(tokens) and "=" not in tokens[positional]:
            positional += 1
        if any("=" not in token for token in tokens[positional:]):
            raise NetlistError(f"{where}: {name} has a node after its parameters")
        if positional < 3:
            raise NetlistError(f"{where}: {name} has no nodes")
        nodes = [(k, tokens[k].lower()) for k in range(1, positional - 1)]
        return Element(name, letter, tokens, nodes, tokens[positional - 1].lower(), where)
    if letter in "crld":
        if len(tokens) < 4 or "=" in tokens[1] or "=" in tokens[2]:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        nodes = [(1, tokens[1].lower()), (2, tokens[2].lower())]
        return Element(name, letter, tokens, nodes, tokens[3].lower(), where)
    return Element(name, letter, tokens, None, "", where)


def elements_of(subcircuit):
    return [parse_element(tokens, where) for where, tokens in subcircuit.body
            if not tokens[0].startswith(".")]


def nets_of(subcircuit):
    nets = set(subcircuit.ports)
    for element in elements_of(subcircuit):
        nets.update(net for _, net in element.nodes or ())
    return nets


def is_mosfet(element):
    return element.letter == "m" or (element.letter == "x" and bool(KIT_MOSFET.match(element.model)))


def parameters(element):
    """{name in lower case: value as written} of an X or M line; a name given twice is an error."""
    found = {}
    for token in element.tokens[1:]:
        if "=" not in token:
            continue
        name, value = token.split("=", 1)
        if name.lower() in found:
            raise NetlistError(f"{element.where}: {element.name} gives {name} twice")
        found[name.lower()] = value
    return found


def number(text):
    """A plain SPICE number with an optional scale suffix, or None for anything else."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
