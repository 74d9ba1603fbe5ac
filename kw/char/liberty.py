from kw import cells
from kw.char.timing import (COMMAND, DELAY_PCT, LATCH_TABLES, LOADS_PF, POINT, SLEW_HIGH_PCT,
                            SLEW_LOW_PCT, SLEWS_NS, CharError, is_latch, when)


def liberty_function(tree, top=True):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        return "!" + liberty_function(tree[1], top=False)
    sym = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{liberty_function(tree[1], False)}{sym}{liberty_function(tree[2], False)}"
    return text if top else f"({text})"


# TABLES AND GROUPS

def _q(text):
    from liberty.types import EscapedString
    return EscapedString(text)


def _row(values):
    return _q(", ".join(f"{v:.6g}" for v in values))


def _table(kind, template, rows):
    from liberty.types import Attribute, Group
    return Group(kind, [template], attributes=[
        Attribute("index_1", [_row(SLEWS_NS)]), Attribute("index_2", [_row(LOADS_PF)]),
        Attribute("values", [_row(r) for r in rows])])


DELAY_TEMPLATE = f"delay_{len(SLEWS_NS)}x{len(LOADS_PF)}"
ENERGY_TEMPLATE = f"energy_{len(SLEWS_NS)}x{len(LOADS_PF)}"
# a latch's pulse width over the constrained pin's own transition, as in the kit's Liberty
WIDTH_TEMPLATE = f"width_{len(SLEWS_NS)}"


def _scalar(kind, value):
    from liberty.types import Attribute, Group
    return Group(kind, ["scalar"], attributes=[Attribute("values", [_q(f"{value:.6g}")])])


def library(corner, cell, area, info=None, tabs=None, caps=None, leaks=None, latch=None):
    """The Liberty library of one cell at one corner, as a liberty-parser group. A latch also needs
    latch = {"release": {pin: pJ}, "pulse": {pin: ns}}."""
    from liberty.types import Attribute as A, Group as G
    vdd = corner["vdd"]
    # the fill ties no body, so it has no VPW pin to name
    body_pin = "VPW" in cells.module(cell).PINS
    lib = G("library", [f"kw_{corner['name']}_{cell}"], attributes=[
        A("delay_model", "table_lookup"), A("time_unit", _q("1ns")), A("voltage_unit", _q("1V")),
        A("current_unit", _q("1uA")), A("leakage_power_unit", _q("1pW")),
        A("pulling_resistance_unit", _q("1kohm")), A("capacitive_load_unit", [1, "pf"]),
        A("nom_process", 1), A("nom_voltage", vdd), A("nom_temperature", corner["temp"]),
        A("default_operating_conditions", corner["name"]),
        A("input_threshold_pct_rise", DELAY_PCT), A("input_threshold_pct_fall", DELAY_PCT),
        A("output_threshold_pct_rise", DELAY_PCT), A("output_threshold_pct_fall", DELAY_PCT),
        A("slew_lower_threshold_pct_rise", SLEW_LOW_PCT), A("slew_lower_threshold_pct_fall", SLEW_LOW_PCT),
        A("slew_upper_threshold_pct_rise", SLEW_HIGH_PCT), A("slew_upper_threshold_pct_fall", SLEW_HIGH_PCT),
        A("slew_derate_from_library", 1), A("default_max_transition", SLEWS_NS[-1]),
        A("voltage_map", ["VDD", vdd]), A("voltage_map", ["VSS", 0])])
    if body_pin:
        lib.attributes.append(A("voltage_map", ["VPW", 0]))
    lib.groups.append(G("operating_conditions", [corner["name"]], attributes=[
        A("process", 1), A("voltage", vdd), A("temperature", corner["temp"])]))
    for name, kind in ((DELAY_TEMPLATE, "lu_table_template"), (ENERGY_TEMPLATE, "power_lut_template")):
        lib.groups.append(G(kind, [name], attributes=[
            A("variable_1", "input_transition_time" if kind == "power_lut_template" else "input_net_transition"),
            A("variable_2", "total_output_net_capacitance"),
            A("index_1", [_row(SLEWS_NS)]), A("index_2", [_row(LOADS_PF)])]))
    if info is not None and is_latch(info):
        lib.groups.append(G("lu_table_template", [WIDTH_TEMPLATE], attributes=[
            A("variable_1", "constrained_pin_transition"), A("index_1", [_row(SLEWS_NS)])]))

    body = G("cell", [cell], attributes=[A("area", round(area, 4))])
    if info is None:
        body.attributes += [A("dont_touch", "true"), A("dont_use", "true")]
    ground = [A("voltage_name", "VSS"), A("pg_type", "primary_ground")]
    if body_pin:
        ground.append(A("related_bias_pin", "VPW"))
    body.groups += [
        G("pg_pin", ["VDD"], attributes=[A("voltage_name", "VDD"), A("pg_type", "primary_power")]),
        G("pg_pin", ["VSS"], attributes=ground)]
    if body_pin:
        body.groups.append(G("pg_pin", ["VPW"], attributes=[
            A("voltage_name", "VPW"), A("pg_type", "pwell"), A("physical_connection", "device_layer")]))
    if info is not None and is_latch(info):
        _latch_groups(body, info, tabs, caps, leaks, latch)
    elif info is not None:
        inputs, outputs, trees, cell_arcs = info
        mean = sum(w for _, w in leaks) / len(leaks)
        body.attributes.append(A("cell_leakage_power", float(f"{mean * 1e12:.6g}")))
        for state, watts in leaks:
            body.groups.append(G("leakage_power", [], attributes=[
                A("value", float(f"{watts * 1e12:.6g}")), A("when", _q(when(state)))]))
        for pin in inputs:
            rise, fall = caps[pin]
            body.groups.append(G("pin", [pin], attributes=[
                A("direction", "input"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
                A("capacitance", float(f"{0.5 * (rise + fall):.6g}")),
                A("rise_capacitance", float(f"{rise:.6g}")), A("fall_capacitance", float(f"{fall:.6g}")),
                A("max_transition", SLEWS_NS[-1])]))
        for y in outputs:
            pin = G("pin", [y], attributes=[
                A("direction", "output"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
                A("function", _q(liberty_function(trees[y]))), A("max_capacitance", LOADS_PF[-1])])
            for a, out, sense, _ in cell_arcs:
                if out != y:
                    continue
                t = tabs[(a, y)]
                pin.groups.append(G("timing", [], attributes=[
                    A("related_pin", _q(a)), A("timing_sense", sense), A("timing_type", "combinational")],
                    groups=[_table(k, DELAY_TEMPLATE, t[k])
                            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]))
                pin.groups.append(G("internal_power", [], attributes=[A("related_pin", _q(a))],
                                    groups=[_table(k, ENERGY_TEMPLATE, t[k]) for k in ("rise_power", "fall_power")]))
            body.groups.append(pin)
    lib.groups.append(body)
    return lib


def _leakage(body, leaks):
    from liberty.types import Attribute as A, Group as G
    mean = sum(w for _, w in leaks) / len(leaks)
    body.attributes.append(A("cell_leakage_power", float(f"{mean * 1e12:.6g}")))
    for state, watts in leaks:
        body.groups.append(G("leakage_power", [], attributes=[
            A("value", float(f"{watts * 1e12:.6g}")), A("when", _q(when(state)))]))


def _latch_groups(body, info, tabs, caps, leaks, latch):
    """A set-reset latch: the latch group with preset and clear (both clear_preset_var H), and
    enable and data_in beside them so that Yosys's read_liberty -wb takes it (design review DR-25);
    preset and clear arcs from each input to both outputs; each input's low pulse width as a
    min_pulse_width table over its own transition; the release energy of each input on the input.
    No min_pulse_width_low attribute, because OpenSTA would take it over the table."""
    from liberty.types import Attribute as A, Group as G
    if not latch or set(latch.get("release", {})) != set(info.inputs) or \
            set(latch.get("pulse", {})) != set(info.inputs) or \
            any(len(w) != len(SLEWS_NS) for w in latch["pulse"].values()):
        raise CharError(f"latch {body.args[0]}: release energy of every input and its pulse width at "
                        f"each of the {len(SLEWS_NS)} input transitions are needed")
    p, c = info.latch["preset"], info.latch["clear"]
    q, qn = info.latch["q"], info.latch["qn"]
    _leakage(body, leaks)
    body.groups.append(G("latch", ["IQ", "IQN"], attributes=[
        A("enable", _q(f"!{p} | !{c}")), A("data_in", _q(f"!{p}")),
        A("preset", _q(f"!{p}")), A("clear", _q(f"!{c}")),
        A("clear_preset_var1", "H"), A("clear_preset_var2", "H")]))
    for pin in info.inputs:
        rise, fall = caps[pin]
        body.groups.append(G("pin", [pin], attributes=[
            A("direction", "input"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
            A("capacitance", float(f"{0.5 * (rise + fall):.6g}")),
            A("rise_capacitance", float(f"{rise:.6g}")), A("fall_capacitance", float(f"{fall:.6g}")),
            A("max_transition", SLEWS_NS[-1])],
            groups=[G("timing", [], attributes=[A("related_pin", _q(pin)),
                                                A("timing_type", "min_pulse_width")],
                      groups=[G("fall_constraint", [WIDTH_TEMPLATE], attributes=[
                          A("index_1", [_row(SLEWS_NS)]), A("values", [_row(latch["pulse"][pin])])])]),
                    G("internal_power", [], groups=[_scalar("rise_power", latch["release"][pin])])]))
    for y, state in ((q, "IQ"), (qn, "IQN")):
        pin = G("pin", [y], attributes=[
            A("direction", "output"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
            A("function", _q(state)), A("max_capacitance", LOADS_PF[-1])])
        for a, out, sense, kind, rising, direct in info.arcs:
            if out != y:
                continue
            names = LATCH_TABLES[rising]
            t = tabs[(a, y)]
            pin.groups.append(G("timing", [], attributes=[
                A("related_pin", _q(a)), A("timing_sense", sense), A("timing_type", kind)],
                groups=[_table(k, DELAY_TEMPLATE, t[k]) for k in names[:2]]))
            if direct:
                pin.groups.append(G("internal_power", [], attributes=[A("related_pin", _q(a))],
                                    groups=[_table(names[2], ENERGY_TEMPLATE, t[names[2]])]))
        body.groups.append(pin)


def liberty_text(corner, cell, lib):
    return (f"/* Liberty of {cell} at corner {corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C), generated by `{COMMAND}` from signoff's extraction of its layout. */\n"
            + str(lib) + "\n")


def table_value(lib, cell, pin, related, kind, point=POINT):
    """One entry of a table that library() wrote, at a grid point."""
    body = lib.get_group("cell", cell)
    for timing in body.get_group("pin", pin).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related:
            rows = [[float(x) for x in str(r).strip('"').split(",")] for r in timing.get_group(kind)["values"]]
            return rows[SLEWS_NS.index(point[0])][LOADS_PF.index(point[1])]
    raise CharError(f"{cell}: no {kind} from {related} to {pin}")


def power_value(lib, cell, pin, related, kind, point=POINT):
    """One entry of an internal_power table that library() wrote, at a grid point."""
    body = lib.get_group("cell", cell)
    for group in body.get_group("pin", pin).get_groups("internal_power"):
        if str(group["related_pin"]).strip('"') == related:
            tables = group.get_groups(kind)
            if len(tables) != 1:
                raise CharError(f"{cell}: {len(tables)} {kind} tables from {related} to {pin}")
            rows = [[float(x) for x in str(r).strip('"').split(",")] for r in tables[0]["values"]]
            return rows[SLEWS_NS.index(point[0])][LOADS_PF.index(point[1])]
    raise CharError(f"{cell}: no internal_power from {related} to {pin}")


def input_power(lib, cell, pin):
    """The scalar rise_power of an input's own internal_power (a latch input's release)."""
    groups = lib.get_group("cell", cell).get_group("pin", pin).get_groups("internal_power")
    if len(groups) != 1 or len(groups[0].get_groups("rise_power")) != 1:
        raise CharError(f"{cell}: input {pin} has no one internal_power with a rise_power")
    values = groups[0].get_group("rise_power")["values"]
    return float(str(values[0]).strip('"'))
