"""Netlist reader for the device stress checks"""

import re
from dataclasses import dataclass, field
from pathlib import Path

# Kit devices by model name, with the pins that the checks read
# A kit model missing from both tables fails the bench, because its limits are not known.
NPN_MODELS = {"npn13g2": ("c", "b", "e", "bn")}
MOS_MODELS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
# Thick-oxide devices are read too, but judged apart, because the 1.3 V limit is that of the lv devices
HV_MOS_MODELS = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b")}
PASSIVE_MODELS = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}

# Element letters without device limits
PLAIN_ELEMENTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "k": 0}
GLOBAL_NODES = {"0", "gnd"}


class NetlistError(RuntimeError):
    """A netlist that cannot be read or a device that the checks do not know."""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    where: str = ""


@dataclass
class Device:
    """A checked kit device with the full ngspice names of its pins."""
    path: str
    model: str
    block: str
    pins: dict


def logical_lines(text, source):
    """Lines with comments removed and continuations joined, with their first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), lines[-1][1])
            continue
        lines.append((stripped, f"{source}:{number}"))
    return lines


def tokens(line, where):
    """Words of a line, with every name=value and every braced expression kept whole."""
    if line.count("{") != line.count("}") or line.count("'") % 2:
        raise NetlistError(f"{where}: unbalanced braces or quotes in '{line[:80]}'")
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    depth = 0
    quoted = False
    current = ""
    for character in line:
        if character == "'":
            quoted = not quoted
        elif character == "{" and not quoted:
            depth += 1
        elif character == "}" and not quoted:
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current:
        words.append(current)
    return words


def split_instance(words, where):
    """Nodes and model of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if len(plain) < 2:
        raise NetlistError(f"{where}: instance {words[0]} has no nodes or no model")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def parse(sources):
    """Subcircuits, top-level instances and global nodes of netlist texts.

    sources is a list of (name, text) pairs, read in order as one netlist.
    """
    subckts = {}
    top = []
    globals_ = set(GLOBAL_NODES)
    current = None
    for source, text in sources:
        for line, where in logical_lines(text, source):
            words = tokens(line, where)
            head = words[0].lower()

            # Read the dot lines
            if head.startswith("."):
                if head == ".subckt":
                    if current is not None:
                        raise NetlistError(f"{where}: .subckt inside {current.name}")
                    if len(words) < 2:
                        raise NetlistError(f"{where}: .subckt without a name")
                    ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                    current = Subckt(words[1].lower(), ports, where=where)
                elif head == ".ends":
                    if current is None:
                        raise NetlistError(f"{where}: .ends with no open .subckt")
                    if len(words) > 1 and words[1].lower() != current.name:
                        raise NetlistError(f"{where}: .ends {words[1]} closes {current.name}")
                    if current.name in subckts:
                        raise NetlistError(f"{where}: {current.name} is defined twice")
                    subckts[current.name] = current
                    current = None
                elif head == ".global":
                    globals_.update(word.lower() for word in words[1:])
                elif head == ".end":
                    break
                elif head in (".model", ".include", ".lib") and current is not None:
                    raise NetlistError(f"{where}: {head} inside {current.name} is not read by the checks")
                continue

            # Sort the elements
            letter = head[0]
            if letter == "x":
                nodes, model = split_instance(words, where)
                instance = Instance(head, nodes, model, where)
            elif letter in PLAIN_ELEMENTS:
                if len(words) < PLAIN_ELEMENTS[letter] + 1:
                    raise NetlistError(f"{where}: {head} has too few nodes")
                continue
            else:
                raise NetlistError(f"{where}: element {head} is of a kind that the checks do not know")
            (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f"{current.where}: .subckt {current.name} is never closed")
    return subckts, top, globals_


def read_files(paths):
    sources = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        sources.append((path.name, path.read_text(errors="replace")))
    return parse(sources)


def flatten(subckts, instances, globals_=frozenset(GLOBAL_NODES), block=None, prefix="", mapping=None):
    """Every checked kit device below instances, with full ngspice node names.

    Each top instance names the block of the devices below it. An instance of a model that is
    neither a subcircuit nor a known kit device fails.
    """
    mapping = mapping or {}
    devices = []
    for instance in instances:
        path = f"{prefix}{instance.name}"
        here = block or instance.name

        def full(node):
            if node in globals_:
                return "0" if node == "gnd" else node
            return mapping.get(node, f"{prefix}{node}")

        nodes = [full(node) for node in instance.nodes]
        if instance.model in subckts:
            inner = subckts[instance.model]
            if len(inner.ports) != len(nodes):
                raise NetlistError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes to "
                                   f"{inner.name}, which has {len(inner.ports)} ports")
            ports = dict(zip(inner.ports, nodes))
            devices += flatten(subckts, inner.instances, globals_, here, f"{path}.", ports)
            continue
        pins = NPN_MODELS.get(instance.model) or MOS_MODELS.get(instance.model) or HV_MOS_MODELS.get(instance.model)
        if pins is not None:
            if len(nodes) != len(pins):
                raise NetlistError(f"{instance.where}: {instance.name} gives {len(nodes)} nodes to "
                                   f"{instance.model}, which has {len(pins)} pins")
            devices.append(Device(path, instance.model, here, dict(zip(pins, nodes))))
        elif instance.model not in PASSIVE_MODELS:
            raise NetlistError(f"{instance.where}: {instance.name} is an instance of {instance.model}, "
                               f"a model that the checks do not know")
    return devices


def npn_devices(devices):
    return [device for device in devices if device.model in NPN_MODELS]


def mos_devices(devices):
    return [device for device in devices if device.model in MOS_MODELS]


def hv_mos_devices(devices):
    return [device for device in devices if device.model in HV_MOS_MODELS]
