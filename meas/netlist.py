# ----------------------------------------------------------------------
# netlist.py    devices of one cell in a SPICE netlist
# ----------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from meas.spicedata import MeasurementError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# terminal count of the kit's subcircuits, by model name
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3, "rhigh": 3,
             "cparasitic": 2}


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise MeasurementError(f"{self.name}: no {key}=")
            return default
        return parse_value(self.params[key], f"{self.name} {key}")


def parse_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"{where}: not a value: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def cell_devices(text, cell):
    """The instances of subcircuit cell, with their model, nodes and parameters.
    Plain capacitors and resistors, which extraction adds for the wiring,
    are passed over."""
    devices, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, found = True, True
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if keyword[0] in "cr" and len(words) >= 4:
            continue
        if not keyword.startswith("x"):
            raise MeasurementError(f"{cell}: unexpected line {line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model not in TERMINALS:
            raise MeasurementError(f"{cell}: unknown device {model} in {line!r}")
        nodes = positional[:-1]
        if len(nodes) != TERMINALS[model]:
            raise MeasurementError(f"{cell}: {words[0]} has {len(nodes)} nodes, {model} takes {TERMINALS[model]}")
        devices.append(Device(words[0], model, nodes, {k.lower(): v for k, v in params.items()}))
    if not found:
        raise MeasurementError(f"no subcircuit {cell}")
    if inside:
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    return devices


def total_width(devices):
    """Summed gate width; the kit's w is the whole width whatever ng is."""
    return sum(device.number("w") for device in devices)
