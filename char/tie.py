# ==============================================================================
# tie.py
# Tie cell characterisation at one corner
# ==============================================================================
from sim import spice
from sim.spice import fill, parse

from . import cells, plan
from .logic import node
from .plan import DECKS, CharError

SETTLED_SHARE = 0.1     # each output within this share of vdd of its rail, as signoff's logic check


def deck(cell, corner, models):
    """The filled deck of one tie cell at one corner."""
    name, process, vdd, temp = corner
    supply = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    prints = []
    for pin in cell.outputs:
        prints += [f"let x_{pin.lower()} = v({node(pin)})", f'echo "raw: op {pin.lower()}_v = $&x_{pin.lower()}"']
    values = {"cell": cell.name, "corner": name, "models": models, "netlist": str(cell.netlist), "temp_c": temp,
              "vdd_v": vdd, "ports": " ".join(supply.get(p, node(p)) for p in cell.ports),
              "options": plan.SIM_OPTIONS, "leak_gmin": plan.LEAK_GMIN, "prints": "\n".join(prints)}
    return fill((DECKS / "tie.sp").read_text(), values, "tie.sp")


def results(cell, corner, raw):
    """Leakage at the operating point, once each output stands at its function's rail."""
    vdd = corner[2]
    levels = {}
    for pin in cell.outputs:
        value = cells.evaluate(cell.pins[pin]["function"], {})
        level = raw[("op", f"{pin.lower()}_v")]
        if abs(level - value * vdd) > SETTLED_SHARE * vdd:
            raise CharError(f"{cell.name} at {corner[0]}: {pin} stands at {level:.4g} V at the operating point, "
                            f"and its function gives {value}")
        levels[pin] = level
    return {"outputs_v": levels, "leakage_w": raw[("op", "leak_w")]}


def run(cell, corner, worker):
    """Characterise one tie cell at one corner in one session: (results, number of simulations)."""
    text = deck(cell, corner, spice.models(corner[1]))
    log = worker.run(f"{cell.name}.{corner[0]}", text)
    wanted = [("op", "leak_w")] + [("op", f"{pin.lower()}_v") for pin in cell.outputs]
    raw = parse(log, wanted, f"{cell.name} at {corner[0]}", {"op": "operating point"})
    return results(cell, corner, raw), 1
