"""Deterministic NLDM Liberty writer.

The header (units, thresholds, defaults) and the table templates are mirrored from the kit
Liberty of the same corner; cells come in the order given, pins outputs first then inputs in
the order of the cell description, arcs in the order of CellSpec.arcs(). Every number is
written with format_num (6 significant digits, no '-0').
"""
from __future__ import annotations

from pathlib import Path

from . import libparse

# kit header attributes mirrored, in this order (simple attributes; units as in the kit)
HEADER_SIMPLE = [
    "delay_model", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "time_unit", "voltage_unit", "default_cell_leakage_power", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_leakage_power_density",
    "default_max_capacitance", "default_max_fanout", "default_max_transition",
    "default_output_pin_cap", "in_place_swap_mode",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]
QUOTED = {"current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
          "voltage_unit"}
TEMPLATES = ["CONSTRAINT_4x4", "POWER_7x7ds1", "TIMING_DELAY_7x7ds1", "mpw_CONSTRAINT_4x4",
             "passive_POWER_7x1ds1"]
PASSIVE_POWER = "passive_POWER_7x1ds1"   # the kit's template of an input pin's own energy
MIN_CAP = 0.001          # pF: the kit's min_capacitance / first load index
MAX_CAP = 0.3            # pF: the kit's max_capacitance / last load index


def format_num(v: float) -> str:
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0", "-0.0") else s


def _idx(values) -> str:
    return '"' + ", ".join(format_num(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def put(self, text: str):
        self.lines.append("  " * self.depth + text)

    def open(self, text: str):
        self.put(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.put("}")

    def attr(self, name: str, value, quote=False):
        if isinstance(value, float):
            value = format_num(value)
        self.put(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def table(self, name: str, template: str, rows, index_1=None, index_2=None):
        self.open(f"{name} ({template})")
        if index_1 is not None:
            self.put(f"index_1 ({_idx(index_1)});")
        if index_2 is not None:
            self.put(f"index_2 ({_idx(index_2)});")
        vals = [", ".join(format_num(v) for v in row) for row in rows]
        self.put("values ( \\")
        for k, row in enumerate(vals):
            self.put(f'  "{row}"' + (", \\" if k < len(vals) - 1 else " \\"))
        self.put(");")
        self.close()


def kit_header(kit_lib) -> tuple:
    """(simple attributes, capacitive_load_unit args, template groups) of the kit Liberty."""
    lib = libparse.read(kit_lib)
    simple = [(n, lib.attrs[n]) for n in HEADER_SIMPLE if n in lib.attrs]
    cap_unit = lib.cplx("capacitive_load_unit")
    templates = []
    for name in TEMPLATES:
        g = [t for t in lib.groups if t.kind in ("lu_table_template", "power_lut_template")
             and t.args == [name]]
        if len(g) != 1:
            raise ValueError(f"{kit_lib}: template {name} not found")
        templates.append(g[0])
    return simple, cap_unit, templates


def write_library(results: list, path, kit_lib, lib_name: str) -> str:
    """Write the Liberty of `results` (CellResult list, one corner) to `path`; returns the text."""
    if not results:
        raise ValueError("no cells to write")
    corner = results[0].corner
    if any(r.corner != corner for r in results):
        raise ValueError("all cells of one Liberty must share the corner")
    simple, cap_unit, templates = kit_header(kit_lib)
    w = Writer()
    w.put("/* cellstickrouter characterization (char/): NLDM from ngspice with the SG13G2 models,")
    w.put(f"   corner {corner.name}: {corner.mos} {format_num(corner.vdd)} V {format_num(corner.temp)} C;")
    w.put("   header, units, thresholds and table templates mirror the kit Liberty */")
    w.open(f"library ({lib_name})")
    w.attr("delay_model", dict(simple)["delay_model"])
    w.put(f"capacitive_load_unit ({cap_unit[0]},{cap_unit[1]});")
    for name, value in simple:
        if name == "delay_model":
            continue
        w.attr(name, value, quote=name in QUOTED)
    w.attr("nom_process", 1.0)
    w.attr("nom_temperature", corner.temp)
    w.attr("nom_voltage", corner.vdd)
    w.open(f"operating_conditions ({lib_name})")
    w.attr("process", 1.0)
    w.attr("temperature", corner.temp)
    w.attr("voltage", corner.vdd)
    w.close()
    w.put(f"default_operating_conditions : {lib_name};")
    for t in templates:
        w.open(f"{t.kind} ({t.args[0]})")
        for n in ("variable_1", "variable_2", "variable_3"):
            if n in t.attrs:
                w.attr(n, t.attrs[n])
        for n in ("index_1", "index_2", "index_3"):
            for cn, args in t.complex:
                if cn == n:
                    w.put(f"{n} ({_idx(libparse.floats(args[0]))});")
        w.close()
    for r in results:
        _cell(w, r)
    w.close()
    text = "\n".join(w.lines) + "\n"
    Path(path).write_text(text)
    return text


def max_transition(grid) -> float:
    """ns, an input pin's max_transition: the largest slew of the tables (their index_1 need not
    be in order)."""
    return max(grid.slews)


def _cell(w: Writer, r):
    spec, grid = r.spec, r.grid
    w.open(f"cell ({spec.cell})")
    w.attr("area", float(spec.area))
    w.attr("cell_footprint", spec.footprint, quote=True)
    leak = [v for _, v in r.leakage]
    w.attr("cell_leakage_power", sum(leak) / len(leak))
    for when, value in r.leakage:
        w.open("leakage_power ()")
        w.attr("value", value)
        w.attr("when", when, quote=True)
        w.close()
    for out, func in spec.outputs.items():
        w.open(f"pin ({out})")
        w.attr("direction", "output", quote=True)
        w.attr("function", func, quote=True)
        w.attr("min_capacitance", MIN_CAP)
        w.attr("max_capacitance", MAX_CAP)
        for at in r.arcs:
            if at.output != out:
                continue
            w.open("timing ()")
            w.attr("related_pin", at.related, quote=True)
            if at.when:
                w.attr("sdf_cond", at.sdf_cond, quote=True)
            w.attr("timing_sense", at.sense)
            w.attr("timing_type", at.kind)
            if at.when:
                w.attr("when", at.when, quote=True)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in at.tables:
                    w.table(name, grid.delay_template, at.tables[name], grid.slews, grid.loads)
            w.close()
        # one internal_power group per related pin and state (a domino CLK has two timing
        # groups, rising_edge and falling_edge, and one internal_power group)
        done = []
        for at in r.arcs:
            if at.output != out or (at.related, at.when) in done:
                continue
            done.append((at.related, at.when))
            power = {}
            for other in r.arcs:
                if other.output == out and (other.related, other.when) == (at.related, at.when):
                    power.update(other.power)
            w.open("internal_power ()")
            w.attr("related_pin", at.related, quote=True)
            if at.when:
                w.attr("when", at.when, quote=True)
            for name in ("rise_power", "fall_power"):
                if name in power:
                    w.table(name, grid.power_template, power[name], grid.slews, grid.loads)
            w.close()
        w.close()
    for pin in spec.inputs:
        cap = r.pin_cap[pin]
        w.open(f"pin ({pin})")
        if spec.kind == "domino" and pin == spec.clock:
            w.attr("clock", "true")
        w.attr("direction", "input", quote=True)
        w.attr("max_transition", max_transition(grid))
        w.attr("capacitance", 0.5 * (cap["rise"] + cap["fall"]))
        w.attr("rise_capacitance", cap["rise"])
        w.attr("fall_capacitance", cap["fall"])
        if spec.kind == "domino" and pin == spec.clock:
            for when, tables in r.clock_power:
                # energy of a CLK edge that moves no output (the data low), per CLK slew
                w.open("internal_power ()")
                w.attr("when", when, quote=True)
                for name in ("rise_power", "fall_power"):
                    w.table(name, PASSIVE_POWER, [tables[name]], grid.slews)
                w.close()
        for cpin, related, ctype, tables in r.constraints:
            if cpin != pin:
                continue
            w.open("timing ()")
            w.attr("related_pin", related, quote=True)
            w.attr("timing_type", ctype)
            for name in ("rise_constraint", "fall_constraint"):
                if name in tables:
                    w.table(name, grid.cons_template, tables[name], grid.cons_index, grid.cons_index)
            w.close()
        w.close()
    w.close()
