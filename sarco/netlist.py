# ==============================================================================
# netlist.py
# CDL reader for a cell's ports and MOS devices
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import SarcoError
from .rules import to_grid

MOS_MODELS = {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8_lvt"}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


@dataclass
class Device:
    name: str
    model: str          # the kit's full name, sky130_fd_pr__...
    d: str
    g: str
    s: str
    b: str
    w: int              # total width, grid units
    l: int              # grid units
    line: int

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def flavour(self):
        return "lvt" if self.model.endswith("_lvt") else ("hvt" if self.model.endswith("_hvt") else "svt")


@dataclass
class Netlist:
    name: str
    ports: list
    devices: dict
    path: Path

    @property
    def nets(self):
        nets = set(self.ports)
        for d in self.devices.values():
            nets.update((d.d, d.g, d.s, d.b))
        return nets


def _value_um(text, where):
    m = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip().strip("'{}"))
    if not m:
        raise SarcoError(f"{where}: cannot read the value {text!r}")
    value = float(m.group(1)) * SCALE[m.group(2)]
    # A bare CDL number is in um, but one with a unit prefix is in metres.
    return value / 1e-6 if m.group(2) else value


def read(path, cell):
    """The Netlist of subcircuit `cell` in `path`; a missing file or subcircuit raises."""
    path = Path(path)
    if not path.exists():
        raise SarcoError(f"{path}: netlist missing (make the CDL first)")
    lines, numbers = [], []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
            numbers.append(n)
    inside, ports, devices = False, None, {}
    for text, n in zip(lines, numbers):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        where = f"{path}:{n}"
        if head[0] in "mx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            params = {k.lower(): v for k, v in params.items()}
            if len(nodes) < 5:
                raise SarcoError(f"{where}: device {words[0]} needs four nets and a model")
            model = nodes[4].removeprefix("sky130_fd_pr__")
            if model not in MOS_MODELS:
                raise SarcoError(f"{where}: device {words[0]}: model {nodes[4]} is not one the library uses")
            for key in ("w", "l"):
                if key not in params:
                    raise SarcoError(f"{where}: device {words[0]} has no {key}")
            # m multiplies w as LVS does, and w is already the total over nf. mult only scales
            # mismatch in the kit's models, so a device with mult is refused rather than read two ways.
            if "mult" in params and float(params["mult"].strip("'")) != 1:
                raise SarcoError(f"{where}: device {words[0]} has mult = {params['mult']}; give m instead")
            mult = int(float(params.get("m", "1").strip("'")))
            w = to_grid(round(_value_um(params["w"], where) * mult, 6), where)
            l = to_grid(round(_value_um(params["l"], where), 6), where)
            name = words[0]
            name = name[1:] if name[0] in "mMxX" else name
            devices[name] = Device(name, "sky130_fd_pr__" + model, *nodes[:4], w, l, n)
        else:
            raise SarcoError(f"{where}: cannot read the line {text!r}")
    if ports is None:
        raise SarcoError(f"{path}: subcircuit {cell} missing")
    return Netlist(cell, ports, devices, path)


def read_ports(path, cell):
    """Port order of subcircuit `cell`, for views that follow the schematic (a tap has no devices)."""
    return read(path, cell).ports
