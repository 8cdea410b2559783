import re
from dataclasses import dataclass
from pathlib import Path

GROUND = {"0", "gnd"}
SKIPPED = set("abefghiksvw")  # sources, behavioural sources, XSPICE, couplings and ideal switches
KIT_TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}
PRIMITIVE_TERMINALS = {
    "r": ("1", "2"),
    "c": ("1", "2"),
    "l": ("1", "2"),
    "d": ("a", "k"),
    "m": ("d", "g", "s", "b"),
}
BIPOLAR_TERMINALS = ("c", "b", "e", "s", "t")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    terminals: dict  # terminal name to hierarchical node
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


# LINES

def strip_comment(line):
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "\"'":
            quote = char
        elif char == ";" or line.startswith("//", index):
            return line[:index]
        elif char == "$" and (index == 0 or line[index - 1] in " \t,"):
            return line[:index]
    return line


def tokenize(line):
    line = re.sub(r"\s*=\s*", "=", line.strip().lower())
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            quote = None if char == quote else quote
        elif char in "\"'":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise NetlistError(f"unbalanced quote or brace in {line!r}")
    if current:
        tokens.append(current)
    return tokens


def logical_lines(path, has_title, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        physical = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    if has_title:
        physical = physical[1:]

    joined = []
    for line in physical:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        # An include keeps its case and any $ in its path.
        if line.split(maxsplit=1)[0].lower() not in (".include", ".inc"):
            line = strip_comment(line).strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        elif line:
            joined.append(line)

    in_control = False
    for line in joined:
        keyword = line.split(maxsplit=1)[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".end":
            return
        elif keyword in (".include", ".inc"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: include without a file")
            name = words[1].strip("\"'")
            # Only relative includes are read. A path from the root, a home
            # folder or a variable is the kit's, and its subcircuits are leaves.
            if name[0] not in "/~$":
                yield from logical_lines(path.parent / name, False, seen)
        else:
            yield tokenize(line)


# PARSING

def parse(paths):
    paths = list(paths)
    if not paths:
        raise NetlistError("no netlist given")
    top, subcircuits, global_nodes = [], {}, set()
    current = None
    seen = set()
    for number, path in enumerate(paths):
        for tokens in logical_lines(path, number == 0, seen):
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {tokens[1]} inside {current.name}")
                if len(tokens) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                ports = []
                for token in tokens[2:]:
                    if token == "params:" or "=" in token:
                        break
                    ports.append(token)
                current = Subcircuit(tokens[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                if current.name in subcircuits:
                    raise NetlistError(f"subcircuit {current.name} defined twice")
                subcircuits[current.name] = current
                current = None
            elif keyword == ".global":
                global_nodes.update(tokens[1:])
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current.body.append(tokens)
            else:
                top.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return top, subcircuits, global_nodes


# FLATTENING

def flatten(paths):
    """Leaf devices of a deck (first path) and the files it uses, with ngspice's node names."""
    top, subcircuits, global_nodes = parse(paths)
    devices = []
    expand(top, "", {}, subcircuits, global_nodes, devices, [])
    return devices


def expand(lines, prefix, port_map, subcircuits, global_nodes, devices, stack):
    def node(name):
        if name in GROUND:
            return "0"
        if name in global_nodes:
            return name
        return port_map.get(name, prefix + name)

    for tokens in lines:
        name = tokens[0]
        letter = name[0]
        if letter in SKIPPED:
            continue
        positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        path = prefix + name

        if letter in "xn":
            if len(positional) < 2:
                raise NetlistError(f"instance {path} has no nodes")
            model, nodes = positional[-1], positional[:-1]
            if letter == "x" and model in subcircuits:
                definition = subcircuits[model]
                if model in stack:
                    raise NetlistError(f"subcircuit {model} instantiates itself")
                if len(nodes) != len(definition.ports):
                    raise NetlistError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(definition.ports)} ports")
                inner = {port: node(outer) for port, outer in zip(definition.ports, nodes)}
                expand(definition.body, path + ".", inner, subcircuits, global_nodes, devices, stack + [model])
                continue
            terminals = KIT_TERMINALS.get(model) or tuple(str(index + 1) for index in range(len(nodes)))
        elif letter in PRIMITIVE_TERMINALS:
            terminals = PRIMITIVE_TERMINALS[letter]
            nodes = positional[:len(terminals)]
            model = letter
            if letter in "dm" and len(positional) > len(terminals):
                model = positional[len(terminals)]
        elif letter == "q":
            words = positional[:]
            while words and re.match(r"^[0-9.+-]", words[-1]) and len(words) > 4:
                words.pop()
            model, nodes = words[-1], words[:-1]
            if not 3 <= len(nodes) <= 5:
                raise NetlistError(f"bipolar {path} has {len(nodes)} nodes")
            terminals = BIPOLAR_TERMINALS[:len(nodes)]
        else:
            raise NetlistError(f"element {path} is of a kind that is not read")

        if len(nodes) != len(terminals):
            raise NetlistError(f"{path} ({model}) has {len(nodes)} nodes, not {len(terminals)}")
        devices.append(Device(path, model, {terminal: node(net) for terminal, net in zip(terminals, nodes)}, params))
