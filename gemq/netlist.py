import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: tuple


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    body: tuple   # statements between .subckt and .ends


def statements(text):
    """SPICE lines in lower case, with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def instance(line):
    """A subcircuit call: x<name> nodes... model params..."""
    words = line.split()
    if not words[0].startswith("x"):
        raise ValueError(f"not a subcircuit call: {line!r}")
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise ValueError(f"{words[0]} has no nodes")
    params = tuple(word for word in words[1:] if "=" in word)
    return Instance(words[0], tuple(nodes[:-1]), nodes[-1], params)


def subckts(text):
    """Every subcircuit of a netlist, by name."""
    found, current, body = {}, None, []
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise ValueError(f"subcircuit {current.name} has no .ends")
            if len(words) < 2:
                raise ValueError(".subckt without a name")
            current, body = Subckt(words[1], tuple(w for w in words[2:] if "=" not in w), ()), []
        elif words[0] == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            if current.name in found:
                raise ValueError(f"subcircuit {current.name} is defined twice")
            found[current.name] = Subckt(current.name, current.ports, tuple(body))
            current = None
        elif current:
            body.append(line)
    if current:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def subckts_of_files(paths):
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ValueError(f"{path}: cannot read ({error})") from None
        for name, subckt in subckts(text).items():
            if name in found:
                raise ValueError(f"subcircuit {name} is defined twice")
            found[name] = subckt
    return found


def calls(subckt):
    return [instance(line) for line in subckt.body if line.startswith("x")]


def _definition(library, call):
    """The subcircuit that a call names, which must take as many nodes as the call gives."""
    definition = library.get(call.model)
    if definition is None:
        raise ValueError(f"no subcircuit {call.model}")
    if len(definition.ports) != len(call.nodes):
        raise ValueError(f"{call.name} gives {len(call.nodes)} nodes to {call.model}, "
                         f"which has {len(definition.ports)} ports")
    return definition


def flat_net(library, top, path, net):
    """ngspice's name of a net inside the instance path, where a port takes the name of the net outside it.

    library: subcircuits by name; top: the call of the path's first instance, as written in the deck;
    path: dotted instance names, e.g. xpa.xback.xout.
    """
    names = path.lower().split(".")
    levels = [instance(top.strip().lower())]
    if levels[0].name != names[0]:
        raise ValueError(f"the top call is {levels[0].name}, not {names[0]}")
    for name in names[1:]:
        parent = library.get(levels[-1].model)
        if parent is None:
            raise ValueError(f"no subcircuit {levels[-1].model}")
        inside = [call for call in calls(parent) if call.name == name]
        if not inside:
            raise ValueError(f"subcircuit {parent.name} has no instance {name}")
        levels.append(inside[0])

    net = net.lower()
    for depth in range(len(levels) - 1, -1, -1):
        call = levels[depth]
        definition = _definition(library, call)
        if net not in definition.ports:
            return ".".join(names[:depth + 1] + [net])
        net = call.nodes[definition.ports.index(net)]
    return net


def split(library, top, nets, side):
    """The calls inside the top's call, one level down, with each of nets cut in two.

    Calls named in side keep their end of a cut net as NET_a and every other call takes NET_b, so
    a bench can place a port on each end. Ports of the top become the nets of the call as written
    in the deck; inner nets keep their own names.
    """
    call = instance(top.strip().lower())
    definition = _definition(library, call)
    if len(definition.body) != len(calls(definition)):
        raise ValueError(f"{call.model} holds lines other than subcircuit calls")
    inside = calls(definition)
    nets = [net.lower() for net in nets]
    side = {name.lower() for name in side}
    names = {inner.name for inner in inside}
    if not side or not side < names:
        raise ValueError(f"side must name some but not all of {sorted(names)}")
    for net in nets:
        if net in definition.ports:
            raise ValueError(f"{net} is a port of {call.model}; only inner nets can be cut")
        ends = {inner.name in side for inner in inside if net in inner.nodes}
        if ends != {True, False}:
            raise ValueError(f"{net} does not join the two sides")

    outside = dict(zip(definition.ports, call.nodes))
    lines = []
    for inner in inside:
        nodes = []
        for node in inner.nodes:
            if node in nets:
                node += "_a" if inner.name in side else "_b"
            nodes.append(outside.get(node, node))
        lines.append(" ".join([inner.name, *nodes, inner.model, *inner.params]))
    return lines
