# ==============================================================================
# liberty.py
# Liberty writer of one library and corner
# ==============================================================================
import math

from . import plan
from .plan import CharError

NS, PF, NW, PJ = 1e-9, 1e-12, 1e-9, 1e-12
# A tie's operating point carries only the simulator's residue (under 1e-16 W at both corners), and
# a figure under this floor, a thousandth of inv_1's leakage at tt, is written as 0
TIE_LEAK_FLOOR_W = 1e-15
PG_PINS = (
    ("VGND", {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"}),
    ("VNB", {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"}),
    ("VPB", {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"}),
    ("VPWR", {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"}),
)


def number(value, what):
    """A positive, finite figure as Liberty text; anything else is refused, naming it."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharError(f"{what}: no value ({value!r})")
    if math.isnan(value) or math.isinf(value):
        raise CharError(f"{what}: {value} is not a number")
    if value <= 0:
        raise CharError(f"{what}: {value:g} is {'zero' if value == 0 else 'negative'}")
    return f"{value:.7g}"


def signed(value, what):
    """A finite figure of either sign as Liberty text (constraints, input energies)."""
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharError(f"{what}: no value ({value!r})")
    if math.isnan(value) or math.isinf(value):
        raise CharError(f"{what}: {value} is not a number")
    return f"{value:.7g}"


def index(values, scale):
    return ", ".join(f"{v / scale:.7g}" if scale != 1 else f"{v:.7g}" for v in values)


def table(kind, template, rows, slews_ns, loads_pf, scale, what, indent, fmt=None):
    """One table group: index_1 (transition, ns), index_2 (load, pF, or a constraint's other
    transition), values, each written by fmt (default: a positive figure)."""
    fmt = fmt or number
    if len(rows) != len(slews_ns) or any(len(r) != len(loads_pf) for r in rows):
        raise CharError(f"{what}: {len(rows)} rows for {len(slews_ns)} transitions and {len(loads_pf)} loads")
    pad = " " * indent
    body = [f'{pad}{kind} ("{template}") {{',
            f'{pad}    index_1 ("{index(slews_ns, 1)}");',
            f'{pad}    index_2 ("{index(loads_pf, 1)}");']
    lines = []
    for i, row in enumerate(rows):
        cells = ", ".join(fmt(v / scale if isinstance(v, (int, float)) else v,
                              f"{what} at index_1 {slews_ns[i]:g}, index_2 {loads_pf[j]:g}")
                          for j, v in enumerate(row))
        lines.append(f'"{cells}"')
    joint = ", \\\n" + pad + "            "
    body.append(f"{pad}    values ({joint.join(lines)});")
    body.append(f"{pad}}}")
    return body


def header(lib, corner, templates):
    name, process, vdd, temp = corner
    th = plan.THRESHOLDS_PCT
    out = [f'library ("{lib}__{name}") {{',
           '    technology ("cmos");',
           '    delay_model : "table_lookup";',
           '    bus_naming_style : "%s[%d]";',
           '    time_unit : "1ns";',
           '    voltage_unit : "1V";',
           '    leakage_power_unit : "1nW";',
           '    current_unit : "1mA";',
           '    pulling_resistance_unit : "1kohm";',
           '    capacitive_load_unit (1.0, "pf");',
           '    revision : 1.0;',
           f'    default_operating_conditions : "{name}";',
           f'    operating_conditions ("{name}") {{',
           '        process : 1.0;',
           f'        temperature : {temp:g};',
           f'        voltage : {vdd:g};',
           '        tree_type : "balanced_tree";',
           '    }',
           f'    nom_process : 1.0;',
           f'    nom_temperature : {temp:g};',
           f'    nom_voltage : {vdd:g};',
           f'    voltage_map ("VPWR", {vdd:g});',
           '    voltage_map ("VGND", 0.0);',
           f'    voltage_map ("VPB", {vdd:g});',
           '    voltage_map ("VNB", 0.0);']
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            out.append(f"    {key}_{edge} : {th[key]:g};")
    out.append(f"    slew_derate_from_library : {plan.SLEW_DERATE:g};")
    for tname, (kind, var1, var2, n1, n2) in templates.items():
        out += [f'    {kind} ("{tname}") {{', f'        variable_1 : "{var1}";']
        if var2:
            out.append(f'        variable_2 : "{var2}";')
        out.append(f'        index_1 ("{", ".join(str(k) for k in range(1, n1 + 1))}");')
        if var2:
            out.append(f'        index_2 ("{", ".join(str(k) for k in range(1, n2 + 1))}");')
        out.append('    }')
    return out


def pg_pins(pad="        "):
    out = []
    for pin, attrs in PG_PINS:
        out.append(f'{pad}pg_pin ("{pin}") {{')
        out += [f'{pad}    {k} : "{v}";' for k, v in attrs.items()]
        out.append(f"{pad}}}")
    return out


def leakage(res, what):
    out = []
    for state, watts in sorted(res["leakage_w"].items()):
        out += ["        leakage_power () {",
                f"            value : {number(watts / NW, f'{what} leakage_power when {state}')};",
                f'            when : "{state}";',
                "        }"]
    return out


def mean_leakage(res):
    values = list(res["leakage_w"].values())
    return sum(values) / len(values) if values else None


def input_pin(pin, caps, max_slew_ns, what, extra=()):
    rise, fall = caps.get("rise_capacitance_f"), caps.get("fall_capacitance_f")
    both = None if rise is None or fall is None else (rise + fall) / 2
    return [f'        pin ("{pin}") {{',
            f"            capacitance : {number(both and both / PF, f'{what} pin {pin} capacitance')};",
            *extra,
            '            direction : "input";',
            f"            fall_capacitance : {number(fall and fall / PF, f'{what} pin {pin} fall_capacitance')};",
            f"            max_transition : {number(max_slew_ns, f'{what} pin {pin} max_transition')};",
            '            related_ground_pin : "VGND";',
            '            related_power_pin : "VPWR";',
            f"            rise_capacitance : {number(rise and rise / PF, f'{what} pin {pin} rise_capacitance')};",
            "        }"]


def timing_group(arc, template, what, attrs, edges=("rise", "fall")):
    out = ["            timing () {"]
    for edge in edges:
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            out += table(kind, template, arc.get(kind) or [], arc["slews_ns"], arc["loads_pf"], NS,
                         f"{what} {arc['related']} to {arc['pin']} {kind}", 16)
    out.insert(1, f'                related_pin : "{arc["related"]}";')
    out += [f'                {k} : "{v}";' for k, v in attrs]
    out.append("            }")
    return out


def internal_power(arc, template, what):
    out = ["            internal_power () {",
           f'                related_pin : "{arc["related"]}";']
    for edge in ("rise", "fall"):
        out += table(f"{edge}_power", template, arc.get(f"{edge}_power") or [], arc["slews_ns"],
                     arc["loads_pf"], PJ, f"{what} {arc['related']} to {arc['pin']} {edge}_power", 16)
    out.append("            }")
    return out


def logic_cell(res, cell, what):
    arcs = res["arcs"]
    out = [f'    cell ("{cell.name}") {{'] + leakage(res, what)
    out += [f"        area : {number(cell.area_um2, f'{what} area')};",
            f'        cell_footprint : "{cell.name.split("__")[0]}__{cell.base.rsplit("_", 1)[0]}";',
            f"        cell_leakage_power : {number(mean_leakage(res) and mean_leakage(res) / NW, f'{what} cell_leakage_power')};"]
    out += pg_pins()
    max_slew = max(plan.LOGIC_SLEWS_NS)
    for pin in cell.inputs:
        out += input_pin(pin, res["pins"].get(pin, {}), max_slew, what, ['            clock : "false";'])
    for pin in cell.outputs:
        mine = [a for a in arcs if a["pin"] == pin]
        out += [f'        pin ("{pin}") {{',
                '            direction : "output";',
                f'            function : "{cell.pins[pin]["function"]}";']
        for arc in mine:
            out += internal_power(arc, "energy_7x7", what)
        loads = mine[0]["loads_pf"]
        timing = [line for arc in mine for line in timing_group(
            arc, "delay_7x7", what, (("timing_sense", arc["sense"]), ("timing_type", "combinational")))]
        worst = max(max(max(r) for r in a[f"{e}_transition"]) for a in mine for e in ("rise", "fall"))
        out += [f"            max_capacitance : {number(max(loads), f'{what} pin {pin} max_capacitance')};",
                f"            max_transition : {number(worst / NS, f'{what} pin {pin} max_transition')};",
                '            power_down_function : "(!VPWR + VGND)";',
                '            related_ground_pin : "VGND";',
                '            related_power_pin : "VPWR";']
        out += timing
        out.append("        }")
    out.append("    }")
    return out


def latch_cell(res, cell, corner, what):
    arc = res["arcs"][0]
    trips = [t for row in res["trip_uv"] for t in row]
    control = cell.pins["Q"]["random_after_fall_of"]
    if res.get("q_eq") not in (0, 1):
        raise CharError(f"{what}: the characterisation result states no q_eq (Q's level with {control} high)")
    if res["q_eq"]:
        level, answer, held, other, edge, side = "VPWR", "low", "1", "0", "fall", "brings Q down"
    else:
        level, answer, held, other, edge, side = "VGND", "high", "0", "1", "rise", "brings Q up"
    back = "rise" if edge == "fall" else "fall"
    out = [f'    cell ("{cell.name}") {{',
           f"        /* While {control} is high the core sits at its switching voltage, the skewed first stage of",
           f"           Q's buffer answers it {answer}, and Q stands at {level}. When {control} falls the latch decides: a {held}",
           f"           leaves Q at {level} and a {other} moves it (the falling_edge arc, Q's {edge}). When {control} rises after",
           f"           a {other}, the equaliser pulls V1 back towards the switching voltage and Q returns to {level} (the",
           f"           rising_edge arc, Q's {back}). Each point of the falling_edge arc is read {res['dv_uv']:g} uV past the",
           f"           latch's own trip offset there ({min(trips):.0f} to {max(trips):.0f} uV over the table, found by",
           f"           bisection without noise), on the side that {side}; the rising_edge arc starts from a {other}",
           "           that the latch holds alone.",
           f"           Internal energy: what VPWR delivers over the edge, less the standing power of the state",
           f"           before {control}'s 50 % point and of the state after it (leakage_power when \"{control}\" and",
           f"           that of a held {other}), and less C_L vdd^2 on Q's rise.",
           f"           min_pulse_width_high on {control}: the high time after which |V1 - V2| stays under 5 uV from",
           "           either resolved state. */"]
    out += leakage(res, what)
    out += [f"        area : {number(cell.area_um2, f'{what} area')};",
            f"        cell_leakage_power : {number(mean_leakage(res) and mean_leakage(res) / NW, f'{what} cell_leakage_power')};"]
    out += pg_pins()
    out += input_pin(control, res["pins"].get(control, {}), max(plan.LATCH_SLEWS_NS), what,
                     ['            clock : "true";',
                      f"            min_pulse_width_high : {number(res.get('eq_min_ns'), f'{what} pin {control} min_pulse_width_high')};"])
    worst = max(max(max(r) for r in arc[f"{e}_transition"]) for e in ("rise", "fall"))
    out += ['        pin ("Q") {',
            '            direction : "output";']
    out += internal_power(arc, "energy_5x5", what)
    out += [f"            max_capacitance : {number(max(arc['loads_pf']), f'{what} pin Q max_capacitance')};",
            f"            max_transition : {number(worst / NS, f'{what} pin Q max_transition')};",
            '            power_down_function : "(!VPWR + VGND)";',
            '            related_ground_pin : "VGND";',
            '            related_power_pin : "VPWR";']
    out += timing_group(arc, "delay_5x5", what, (("timing_type", "falling_edge"),), edges=(edge,))
    out += timing_group(arc, "delay_5x5", what, (("timing_type", "rising_edge"),), edges=(back,))
    out += ["        }", "    }"]
    return out


def vector(kind, template, values, slews_ns, what, indent, scale=PJ):
    """A one-axis table (index_1 only) of signed values."""
    if len(values) != len(slews_ns):
        raise CharError(f"{what}: {len(values)} values for {len(slews_ns)} transitions")
    pad = " " * indent
    cells = ", ".join(signed(v / scale, f"{what} at index_1 {s:g}") for v, s in zip(values, slews_ns))
    return [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1 ("{index(slews_ns, 1)}");',
            f'{pad}    values ("{cells}");', f"{pad}}}"]


def constraint(kind, template, rows, slews_ns, what, indent):
    """A constraint table (ns): related pin transition x constrained pin transition, signed."""
    return table(kind, template, rows, slews_ns, slews_ns, 1.0, what, indent, fmt=signed)


def shared(rise, fall):
    """Half of an input's rise plus fall energy each way: its gate coupling hands charge back to
    VPWR while it rises, so one edge alone can read below zero."""
    return (rise + fall) / 2


def flop_cell(res, cell, what):
    slews, loads = res["slews_ns"], res["loads_pf"]
    cs = res["constraint_slews_ns"]
    n, m = len(cs), len(slews)
    own = res["own_energy_j"]
    push, glitch = plan.PUSHOUT_PCT, plan.GLITCH_PCT
    out = [f'    cell ("{cell.name}") {{',
           f"        /* Setup, hold and recovery: the least separation (50 % to 50 %) at which CLK-to-Q stays",
           f"           within {push:g} % of its value with the constrained edge {plan.FAR_NS:g} ns on its safe side (hold: D",
           f"           still), Q settling within 10 % of its rail. Removal: the least separation from CLK's rise",
           f"           to RESET_B's at which Q stays under {glitch:g} % of the swing. Minimum pulse widths: the least",
           f"           width (50 % to 50 %) at which Q's edge after the pulse's first edge stays within {push:g} % of its",
           f"           delay after a {plan.FAR_NS:g} ns pulse and Q keeps its level after the pulse; RESET_B's is the",
           f"           larger of CLK high and CLK low. All at Q's lightest load. Internal energy of Q: what the",
           f"           supplies deliver over the edge beyond leakage, less C_L vdd^2 on Q's rise, less the",
           f"           related input's own energy for that edge with Q still (which its pin's tables hold).",
           f"           Leakage: each state's DC operating point with the master's and slave's storage nets held",
           f"           at their levels through 1 ohm, all sources' power counted. */"]
    out += leakage(res, what)
    out += [f"        area : {number(cell.area_um2, f'{what} area')};",
            f'        cell_footprint : "{cell.name.split("__")[0]}__dfrtp";',
            f"        cell_leakage_power : {number(mean_leakage(res) and mean_leakage(res) / NW, f'{what} cell_leakage_power')};"]
    ff = cell.ff
    out += [f'        ff ("{ff["state"]}","{ff["state_n"]}") {{',
            f'            clear : "{ff["clear"]}";',
            f'            clocked_on : "{ff["clocked_on"]}";',
            f'            next_state : "{ff["next_state"]}";',
            "        }"]
    out += pg_pins()
    max_slew = max(max(slews), max(cs))
    clock, data, clear_pin = ff["clocked_on"], ff["next_state"], "RESET_B"
    pins = res["pins"]

    def own_power(pin, pad):
        body = [f"{pad}internal_power () {{"]
        rise = [shared(r, f) for r, f in zip(own[pin]["rise"], own[pin]["fall"])]
        body += vector("rise_power", f"energy_in_{m}", rise, slews, f"{what} pin {pin} rise_power", len(pad) + 4)
        body += vector("fall_power", f"energy_in_{m}", rise, slews, f"{what} pin {pin} fall_power", len(pad) + 4)
        return body + [f"{pad}}}"]

    def width(pin, edges, pad):
        body = [f"{pad}timing () {{", f'{pad}    related_pin : "{pin}";']
        for edge, key in edges:
            body += vector(f"{edge}_constraint", f"width_{n}", res["pulses_ns"][key], cs,
                           f"{what} pin {pin} min_pulse_width {edge}_constraint", len(pad) + 4, scale=1.0)
        return body + [f'{pad}    timing_type : "min_pulse_width";', f"{pad}}}"]

    def check(pin, kind, edges, pad):
        body = [f"{pad}timing () {{", f'{pad}    related_pin : "{clock}";']
        for edge, key in edges:
            body += constraint(f"{edge}_constraint", f"constraint_{n}x{n}", res["constraints_ns"][key], cs,
                               f"{what} pin {pin} {kind} {edge}_constraint", len(pad) + 4)
        return body + [f'{pad}    timing_type : "{kind}";', f"{pad}}}"]

    pad = " " * 12
    # CLK
    out += input_pin(clock, pins.get(clock, {}), max_slew, what, ['            clock : "true";'])[:-1]
    out += own_power(clock, pad)
    out += width(clock, (("rise", "clk_high"), ("fall", "clk_low")), pad)
    out.append("        }")
    # D
    out += input_pin(data, pins.get(data, {}), max_slew, what, ['            clock : "false";'])[:-1]
    for state, e in sorted(own[data].items()):
        half = shared(e["rise_j"], e["fall_j"])
        out += [f"{pad}internal_power () {{",
                f'{pad}    rise_power ("scalar") {{ values ("{signed(half / PJ, f"{what} pin {data} rise_power")}"); }}',
                f'{pad}    fall_power ("scalar") {{ values ("{signed(half / PJ, f"{what} pin {data} fall_power")}"); }}',
                f'{pad}    when : "{state}";', f"{pad}}}"]
    out += check(data, "setup_rising", (("rise", "setup_rise"), ("fall", "setup_fall")), pad)
    out += check(data, "hold_rising", (("rise", "hold_rise"), ("fall", "hold_fall")), pad)
    out.append("        }")
    # Q
    arc = dict(res["clock_arc"], pin="Q", related=clock, slews_ns=slews, loads_pf=loads)
    clear = dict(res["clear_arc"], pin="Q", related=clear_pin, slews_ns=slews, loads_pf=loads)
    worst = max(max(max(r) for r in tab) for tab in (arc["rise_transition"], arc["fall_transition"], clear["fall_transition"]))
    out += ['        pin ("Q") {',
            '            direction : "output";',
            f'            function : "{cell.pins["Q"]["function"]}";']
    out += internal_power(arc, "energy_7x7", what)
    out += ["            internal_power () {", f'                related_pin : "{clear_pin}";']
    out += table("fall_power", "energy_7x7", clear["fall_power"], slews, loads, PJ,
                 f"{what} {clear_pin} to Q fall_power", 16)
    out += ["            }",
            f"            max_capacitance : {number(max(loads), f'{what} pin Q max_capacitance')};",
            f"            max_transition : {number(worst / NS, f'{what} pin Q max_transition')};",
            '            power_down_function : "(!VPWR + VGND)";',
            '            related_ground_pin : "VGND";',
            '            related_power_pin : "VPWR";']
    out += timing_group(arc, "delay_7x7", what, (("timing_sense", "non_unate"), ("timing_type", "rising_edge")))
    out += timing_group(clear, "delay_7x7", what, (("timing_sense", "positive_unate"), ("timing_type", "clear")),
                        edges=("fall",))
    out.append("        }")
    # RESET_B
    out += input_pin(clear_pin, pins.get(clear_pin, {}), max_slew, what, ['            clock : "false";'])[:-1]
    out += own_power(clear_pin, pad)
    out += check(clear_pin, "recovery_rising", (("rise", "recovery"),), pad)
    out += check(clear_pin, "removal_rising", (("rise", "removal"),), pad)
    body = [f"{pad}timing () {{", f'{pad}    related_pin : "{clear_pin}";']
    body += vector("fall_constraint", f"width_{n}", res["pulses_ns"]["reset_low"], cs,
                   f"{what} pin {clear_pin} min_pulse_width fall_constraint", len(pad) + 4, scale=1.0)
    out += body + [f'{pad}    timing_type : "min_pulse_width";', f"{pad}}}"]
    out += ["        }", "    }"]
    return out


def tie_cell(res, cell, what):
    """Constant outputs and no inputs: no arc, no pin capacitance, and one leakage state."""
    watts = res["leakage_w"]
    out = [f'    cell ("{cell.name}") {{',
           "        /* HI and LO are held by a pfet and an nfet, each on with no voltage across it, so the",
           "           models give no static current but the simulator's residue. Leakage under",
           f"           {TIE_LEAK_FLOOR_W:g} W at the operating point is written as 0. */",
           f"        area : {number(cell.area_um2, f'{what} area')};",
           f'        cell_footprint : "{cell.name.split("__")[0]}__{cell.base.rsplit("_", 1)[0]}";',
           f"        cell_leakage_power : {tie_leakage(watts, what)};"]
    out += pg_pins()
    for pin in cell.outputs:
        out += [f'        pin ("{pin}") {{',
                '            direction : "output";',
                f'            function : "{cell.pins[pin]["function"]}";',
                '            power_down_function : "(!VPWR + VGND)";',
                '            related_ground_pin : "VGND";',
                '            related_power_pin : "VPWR";',
                "        }"]
    out.append("    }")
    return out


def tie_leakage(watts, what):
    """A tie's leakage (nW) as Liberty text: 0 under the floor, a figure over it, and power that
    flows back into the supplies refused."""
    if watts is None or isinstance(watts, bool) or not isinstance(watts, (int, float)) or not math.isfinite(watts):
        raise CharError(f"{what} cell_leakage_power: no value ({watts!r})")
    if watts <= -TIE_LEAK_FLOOR_W:
        raise CharError(f"{what} cell_leakage_power: {watts:g} W flows back into the supplies")
    if watts < TIE_LEAK_FLOOR_W:
        return "0"
    return number(watts / NW, f"{what} cell_leakage_power")


def physical_cell(cell, what):
    """A cell with no signal pin (the tap): area and supplies, never chosen by synthesis."""
    return [f'    cell ("{cell.name}") {{',
            f"        area : {number(cell.area_um2, f'{what} area')};",
            "        dont_touch : true;",
            "        dont_use : true;",
            *pg_pins(),
            "    }"]


def text(tname, corner, entries, sources):
    """The whole Liberty: entries is [(Cell, results or None)], in the library's order."""
    lib = plan.LIBS[tname]
    name, process, vdd, temp = corner
    templates = {"delay_7x7": ("lu_table_template", "input_net_transition", "total_output_net_capacitance", 7, 7),
                 "delay_5x5": ("lu_table_template", "input_net_transition", "total_output_net_capacitance", 5, 5),
                 "energy_7x7": ("power_lut_template", "input_transition_time", "total_output_net_capacitance", 7, 7),
                 "energy_5x5": ("power_lut_template", "input_transition_time", "total_output_net_capacitance", 5, 5)}
    if any(cell.kind == "flop" for cell, _ in entries):
        n, m = len(plan.FLOP_CONSTRAINT_SLEWS_NS), len(plan.LOGIC_SLEWS_NS)
        templates.update({
            f"constraint_{n}x{n}": ("lu_table_template", "related_pin_transition", "constrained_pin_transition", n, n),
            f"width_{n}": ("lu_table_template", "related_pin_transition", None, n, None),
            f"energy_in_{m}": ("power_lut_template", "input_transition_time", None, m, None)})
    th = plan.THRESHOLDS_PCT
    out = [f"/* Generated by char/liberty.py from the results in build/{tname}/char; do not edit. Library {lib}, corner {name}:",
           f"   the kit's combined models, section {process}, {vdd:g} V, {temp:g} C, on the extracted netlists",
           f"   {sources}.",
           f"   Thresholds: delays from {th['input_threshold_pct']:g} % of an input edge to {th['output_threshold_pct']:g} % of",
           f"   the output's; transitions {th['slew_lower_threshold_pct']:g}-{th['slew_upper_threshold_pct']:g} %, derate {plan.SLEW_DERATE:g}.",
           "   Driver waveform: a straight ramp, rail to rail in transition / 0.6 (no normalized_driver_waveform",
           "   is stated, so readers take a ramp). A delay of an arc is its slowest side state's.",
           "   Internal energy: a cycle's is what VPWR and VPB deliver over an output rise and the next fall,",
           "   less leakage and less vdd times the charge that went into the load (C_L vdd^2, the net's own);",
           "   rise_power and fall_power each hold half of it, since the input's gate coupling hands charge",
           "   back to VPWR while the input rises and takes it again while it falls.",
           f"   Leakage: the power VPWR and VPB deliver at each input state's DC operating point (gmin",
           f"   {plan.LEAK_GMIN:g} S); cell_leakage_power is the states' mean. Pin capacitance: the charge an input",
           f"   edge of {plan.CAP_SLEW_NS:g} ns takes, over the swing, at the lightest load. */"]
    out += header(lib, corner, templates)
    for cell, res in entries:
        what = f"{cell.name} at {name}:"
        if cell.kind == "physical":
            out += physical_cell(cell, what)
        elif res is None:
            raise CharError(f"{what} no characterisation result")
        elif cell.kind == "latch":
            out += latch_cell(res, cell, corner, what)
        elif cell.kind == "flop":
            out += flop_cell(res, cell, what)
        elif cell.kind == "tie":
            out += tie_cell(res, cell, what)
        else:
            out += logic_cell(res, cell, what)
    out.append("}")
    return "\n".join(out) + "\n"
