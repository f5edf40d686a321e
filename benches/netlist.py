# ============================================================================
# netlist.py   Flattened kit devices of a SPICE subcircuit tree
# ============================================================================

import re
from dataclasses import dataclass, field

GROUND = {"0", "gnd", "vss"}

# Terminal names of the kit's devices, in netlist order
KIT = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "n", "bulk"),
    "cap_cmim": ("p", "n"),
    "cparasitic": ("p", "n"),
}

# The device inside each kit subcircuit, as ngspice names it
INNER = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rppd": "nr1"}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    path: str          # flattened instance, as xfix.xcore.xm1
    model: str         # kit subcircuit or element letter
    nodes: dict        # terminal name to flattened node
    local: dict        # terminal name to the node name in its own subcircuit
    parent: str        # subcircuit that holds the instance
    value: float = 0.0
    params: dict = field(default_factory=dict)   # instance parameters, numbers where they are

    @property
    def vector(self):
        """ngspice's name of the device behind the instance, for @name[parameter]."""
        return f"n.{self.path}.{INNER[self.model]}"


def lines_of(text):
    """Logical lines without comments, with continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line with nothing before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Each subcircuit's ports, body lines and parameter defaults as written."""
    found, current = {}, None
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1].lower(), ports, [], defaults)
            found[current[0]] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current[2].append(line)
    return {name: (ports, body, defaults) for name, ports, body, defaults in found.values()}


def value_of(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", word.lower())
    if not match:
        raise NetlistError(f"{word!r} is not a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def evaluate(word, scope):
    """A parameter's value: a number, or a {expression} of numbers and names in scope."""
    word = word.strip()
    if not (word.startswith("{") and word.endswith("}")):
        return value_of(word)
    expression = re.sub(r"\b([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])\b",
                        lambda match: repr(value_of(match[0])), word[1:-1].lower())
    names = set(re.findall(r"(?<![\w.])[a-z_]\w*", expression))
    if names - set(scope):
        raise NetlistError(f"{word}: no value for {sorted(names - set(scope))}")
    return float(eval(expression, {"__builtins__": {}}, dict(scope)))


def parameters(words, scope):
    """Values of the name=value words; a value that is no number is kept as written."""
    values = {}
    for word in words:
        if "=" in word:
            key, text = word.lower().split("=", 1)
            try:
                values[key] = evaluate(text, scope)
            except NetlistError:
                values[key] = text
    return values


def flatten(text, top, ports, prefix):
    """Kit devices and plain R, C and L elements below subcircuit top.

    ports are the flattened nodes on top's ports and prefix its instance path.
    """
    cells = subcircuits(text)
    devices = []

    def walk(name, nets, path, given):
        if name not in cells:
            raise NetlistError(f"no subcircuit {name}")
        formal, body, defaults = cells[name]
        scope = parameters([f"{key}={value}" for key, value in defaults.items()], {})
        scope.update(given)
        if len(formal) != len(nets):
            raise NetlistError(f"{name} has {len(formal)} ports, given {len(nets)}")
        mapping = dict(zip(formal, nets))

        def net(local):
            local = local.lower()
            if local in mapping:
                return mapping[local]
            if local in GROUND and local not in formal:
                return "0"
            return f"{path}.{local}"

        for line in body:
            words = [word for word in line.split() if "=" not in word]
            instance = words[0].lower()
            letter = instance[0]
            if letter == "x":
                model = words[-1].lower()
                terminals = words[1:-1]
                child = f"{path}.{instance}"
                if model in KIT:
                    names = KIT[model]
                    if len(terminals) != len(names):
                        raise NetlistError(f"{child}: {model} takes {len(names)} nodes")
                    devices.append(Device(child, model, {t: net(n) for t, n in zip(names, terminals)},
                                          {t: n.lower() for t, n in zip(names, terminals)}, name,
                                          params=parameters(line.split(), scope)))
                elif model in cells:
                    walk(model, [net(n) for n in terminals], child, parameters(line.split(), scope))
                # standard cells and other kit parts are left to the caller
            elif letter in "rcl":
                devices.append(Device(f"{path}.{instance}", letter,
                                      {"p": net(words[1]), "n": net(words[2])},
                                      {"p": words[1].lower(), "n": words[2].lower()}, name,
                                      value_of(words[3])))
    walk(top.lower(), [port.lower() for port in ports], prefix, {})
    return devices
