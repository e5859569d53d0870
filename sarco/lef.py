"""Writes a cell's LEF abstract (SIZE, SITE, pins, OBS) and a template's SITE."""
import os
from pathlib import Path

UNIT_UM = 0.005
HEADER = 'VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'
SUPPLY = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


def f(v):
    return f"{v * UNIT_UM:.3f}"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def direction(net, nl):
    """INPUT where the net only reaches gates, OUTPUT where it reaches a source or drain."""
    if nl is None:
        return "INOUT"
    sd = any(net in (d.d, d.s) for d in nl.devices.values())
    return "OUTPUT" if sd else "INPUT"


def write(layout, name, template, nl, path):
    """The cell's abstract: signal pins are all of their net's li1; rails, wells and the rest as the kit's LEF."""
    L = layout
    li1, met1 = {}, []
    for r in L.rects:
        if r.layer == "li1":
            li1.setdefault(r.net, []).append(r)
        elif r.layer == "met1" and not (r.net in SUPPLY and r.x0 == 0 and r.x1 == L.width):
            met1.append(r)
    ports = nl.ports if nl is not None else ["VGND", "VNB", "VPB", "VPWR"]
    tap = template.tapcell is not None and nl is None
    out = [HEADER, f"MACRO {name}\n", f"  CLASS CORE{' WELLTAP' if tap else ''} ;\n", f"  FOREIGN {name} ;\n",
           "  ORIGIN 0.000 0.000 ;\n", f"  SIZE {f(L.width)} BY {f(L.height)} ;\n", "  SYMMETRY X Y ;\n",
           f"  SITE {template.site} ;\n"]
    signal = set()
    # pins in the schematic's port order, which LVS holds the LEF to
    for port in ports:
        if port in SUPPLY:
            rects = L.pins.get(port, [])
            layer = rects[0].layer if rects else "met1"
            out += [f"  PIN {port}\n", "    DIRECTION INOUT ;\n", f"    USE {SUPPLY[port]} ;\n"]
            if port in ("VPWR", "VGND"):
                out.append("    SHAPE ABUTMENT ;\n")
        else:
            rects, layer = li1.get(port, []), "li1"
            signal.add(port)
            out += [f"  PIN {port}\n", f"    DIRECTION {direction(port, nl)} ;\n", "    USE SIGNAL ;\n"]
        out += ["    PORT\n", f"      LAYER {layer} ;\n"]
        for r in rects:
            out.append(f"        RECT {f(r.x0)} {f(r.y0)} {f(r.x1)} {f(r.y1)} ;\n")
        out += ["    END\n", f"  END {port}\n"]
    obs = [r for net, rs in li1.items() if net not in signal for r in rs]
    if obs or met1:
        out.append("  OBS\n")
        for layer, rects in (("li1", obs), ("met1", met1)):
            if rects:
                out.append(f"      LAYER {layer} ;\n")
                out += [f"        RECT {f(r.x0)} {f(r.y0)} {f(r.x1)} {f(r.y1)} ;\n" for r in rects]
        out.append("  END\n")
    out += [f"END {name}\n", "END LIBRARY\n"]
    _write(path, "".join(out))


def write_site(template, path):
    """The template's own SITE; template A uses the kit's unithd and writes none."""
    t = template
    text = (HEADER + f"SITE {t.site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {f(t.site_width)} BY {f(t.height)} ;\nEND {t.site}\nEND LIBRARY\n")
    _write(path, text)
