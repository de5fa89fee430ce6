"""Liberty (NLDM) text of the measurements of dovetick/characterise.py, one .lib per corner
(write_lib), and compare (two .lib texts: the same text, numbers equal or within a tolerance).

Header: the corner, each cell's netlist (extracted or schematic, and why), the kit Liberty
whose grid, templates, units and thresholds are used, the setup/hold/min_pulse_width criterion
and the flop and pulse conventions below.  Templates: the kit's (TEMPLATES), plus cut copies for
a pulse output and for a flop that does not work on the whole grid.

Combinational cells: one arc per input and sensitising state (`when`, `sdf_cond`) plus one
unconditional arc (the worst of the conditional ones, non_unate when their senses differ); a
single condition gives one plain arc.  Internal power: the mean over the conditions.  Pin
`capacitance` at transition 0.3294 ns and load 0.0648 pF (CAP_SLEW, CAP_LOAD; mean over the
arcs), the ranges over the whole grid.

Pulse output (dvt_dpg_1 P, LIB_FUNCTION None: no function): one non_unate CLK->P arc: cell_rise =
CLK -> pulse start, cell_fall = CLK -> pulse end (the worse CLK edge each); the tables hold the
kit grid points at which the pulse peaks above PULSE_FULL x VDD (pulse_region), whose edges are
max_transition on CLK and max_capacitance on P.

Double-edge flops: Liberty has a `ff` group
with `clocked_on : "CLK"` and `clocked_on_also : "!CLK"` (next_state "D"); OpenSTA ignores
clocked_on_also, so the timing comes from explicit arcs: CLK->Q `rising_edge` and `falling_edge`,
D `setup_rising`, `hold_rising`, `setup_falling`, `hold_falling`, CLK `min_pulse_width`
(rise_constraint = high pulse, fall_constraint = low pulse).
Every flop gets `dont_use : true` (Yosys dfflibmap would take it for any posedge register), and so
does every cell dovetick/usage.py keeps synthesis off (with the reason there); every cell has the
`cell_footprint` of dovetick/usage.py.

Numbers are written with 4 significant digits in plain decimal notation, cells and pins in a
fixed order, so the writer is deterministic.
"""
import math
import re

from . import spice, usage
from .characterise import (CONSTRAINT_LOAD, KIT_LIB, PULSE_FULL, PUSHOUT, TEMPLATES, cell_kind, functions,
                           is_flop, when_text)
from .constraint import RES_NS
from .netlist import load_cell


ROOT = spice.ROOT
CAP_SLEW, CAP_LOAD = 3, 3  # grid indices of `capacitance` (0.3294 ns, 0.0648 pF)


def lib_name(corner):
    _, vdd, temp = spice.CORNERS[corner]
    v = f"{vdd:.2f}".replace(".", "p")
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"dovetick_{corner.split('_')[0]}_{v}V_{t}C"     # tt_hv -> dovetick_tt_1p50V_25C


def sdf_cond(state):
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


# ---- writer --------------------------------------------------------------------------------------

def num(x):
    """4 significant digits, plain decimal, no exponent, '-0' -> '0'."""
    if x is None or not math.isfinite(x):
        raise ValueError(f"not a number to write: {x}")
    if x == 0:
        return "0"
    r = float(f"{x:.4g}")
    if r == 0:
        return "0"
    dec = max(0, 3 - int(math.floor(math.log10(abs(r)))))
    s = f"{r:.{dec}f}"
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def idx(vals):
    return '"' + ", ".join(num(v) for v in vals) + '"'


def kit_num(v):
    """An index value exactly as the kit writes it (no rounding: the grid must match)."""
    return f"{v:g}"


def kit_idx(vals):
    """Index values exactly as the kit writes them (no rounding: the grid must match)."""
    return '"' + ", ".join(kit_num(v) for v in vals) + '"'


def table(ind, name, tmpl, rows, index1, index2=None):
    p = " " * ind
    out = [f"{p}{name} ({tmpl}) {{", f"{p}  index_1 ({kit_idx(index1)});"]
    if index2 is not None:
        out.append(f"{p}  index_2 ({kit_idx(index2)});")
        out.append(f"{p}  values ( \\")
        out += [f"{p}    {idx(r)}{', ' if n + 1 < len(rows) else ' '}\\" for n, r in enumerate(rows)]
        out.append(f"{p}  );")
    else:
        out.append(f"{p}  values ({idx(rows)});")
    out.append(f"{p}}}")
    return out


def cell_area(name):
    """um^2 of the prBoundary (189/4) of build/gds/<cell>.gds."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(ROOT / f"build/gds/{name}.gds"))
    li = ly.find_layer(189, 4)
    box = db.Region(ly.cell(name).begin_shapes_rec(li)).bbox()
    return box.width() * box.height() * ly.dbu * ly.dbu


def _comb_lines(name, cell, data, g):
    slews, loads = g["slews"], g["loads"]
    L = []
    fn = functions(cell)
    groups = {}
    for key, res in data["comb"].items():
        o, i, when, sense, si = key.split("|")
        groups.setdefault((o, i, when, sense), {})[int(si)] = res
    for o in cell.outputs:
        L += [f"    pin ({o}) {{", '      direction : "output";', f'      function : "({fn[o]})";',
              f"      min_capacitance : {num(loads[0])};", f"      max_capacitance : {num(loads[-1])};"]
        pw = {}
        for i in cell.inputs:
            conds = sorted(((w, s, groups[(o2, i2, w, s)]) for (o2, i2, w, s) in groups if o2 == o and i2 == i),
                           key=lambda c: c[0])
            if not conds:
                continue
            tabs = []
            for w, s, res in conds:
                t = {q: [[res[si][q][slot] for slot in (0, 1)] for si in range(len(slews))] for q in ("d", "t", "e")}
                tabs.append((w, s, t))
            entries = []
            if len(tabs) > 1:
                senses = {s for _, s, _ in tabs}
                worst = {q: [[[max(t[q][si][slot][k] for _, _, t in tabs) for k in range(len(loads))]
                              for slot in (0, 1)] for si in range(len(slews))] for q in ("d", "t")}
                for w, s, t in tabs:
                    entries.append((w, s, t))
                entries.append(("", senses.pop() if len(senses) == 1 else "non_unate", worst))
            else:
                entries.append(("", tabs[0][1], tabs[0][2]))
            for w, s, t in entries:
                L += ["      timing () {", f'        related_pin : "{i}";']
                if w:
                    st = dict((p.lstrip("!"), 0 if p.startswith("!") else 1) for p in w.split("&"))
                    L.append(f'        sdf_cond : "{sdf_cond(st)}";')
                L += [f"        timing_sense : {s};", "        timing_type : combinational;"]
                if w:
                    L.append(f'        when : "{w}";')
                for q, slot, tname in (("d", 0, "cell_rise"), ("t", 0, "rise_transition"),
                                       ("d", 1, "cell_fall"), ("t", 1, "fall_transition")):
                    rows = [[t[q][si][slot][k] for k in range(len(loads))] for si in range(len(slews))]
                    L += table(8, tname, "TIMING_DELAY_7x7ds1", rows, slews, loads)
                L.append("      }")
            # internal power: mean over the conditions
            pw[i] = [[[sum(t["e"][si][slot][k] for _, _, t in tabs) / len(tabs) for k in range(len(loads))]
                      for si in range(len(slews))] for slot in (0, 1)]
        for i in cell.inputs:
            if i not in pw:
                continue
            L += ["      internal_power () {", f'        related_pin : "{i}";']
            L += table(8, "rise_power", "POWER_7x7ds1", pw[i][0], slews, loads)
            L += table(8, "fall_power", "POWER_7x7ds1", pw[i][1], slews, loads)
            L.append("      }")
        L.append("    }")
    for i in cell.inputs:
        caps = {0: [], 1: []}
        mid = {0: [], 1: []}
        for key, res in data["comb"].items():
            o, i2, when, sense, si = key.split("|")
            if i2 != i:
                continue
            for e in (0, 1):
                caps[e] += res["c"][e]
                if int(si) == CAP_SLEW:
                    mid[e].append(res["c"][e][CAP_LOAD])
        L += _input_pin(i, caps, mid)
    return L


def pulse_region(data, g):
    """(m, n): the first m grid transitions x first n grid loads at which every pulse run gave a
    full pulse; the largest such rectangle with m, n >= 2 (ties: more transitions)."""
    full = [[all(res["dr"][e][k] is not None for e in (0, 1) for key, res in data["pulse"].items()
                 if int(key.split("|")[1]) == si) for k in range(len(g["loads"]))] for si in range(len(g["slews"]))]
    best = None
    for n in range(2, len(g["loads"]) + 1):
        m = 0
        while m < len(g["slews"]) and all(full[m][:n]):
            m += 1
        if m >= 2 and (best is None or (m * n, m) > (best[0] * best[1], best[0])):
            best = (m, n)
    if best is None:
        raise RuntimeError("pulse output: no 2 x 2 corner of the grid with a full pulse")
    return best


def pulse_templates(m, n):
    return f"pulse_DELAY_{m}x{n}", f"pulse_POWER_{m}x{n}"


def _pulse_lines(name, cell, data, g):
    """An output pulse after each CLK edge (LIB_FUNCTION None): no function; one non_unate
    CLK arc, cell_rise = pulse start, cell_fall = pulse end, each the worse of the two CLK edges;
    rise_power = the whole energy of an edge (mean of both edges), fall_power 0 (the pulse
    rises and falls once per edge: the sum per edge is right).  The tables hold the kit's grid
    points where the pulse is full (pulse_region); its edges are max_transition on CLK and
    max_capacitance on the output, so STA flags any use outside it."""
    m, n = pulse_region(data, g)
    slews, loads = g["slews"][:m], g["loads"][:n]
    tdelay, tpower = pulse_templates(m, n)
    L = []
    caps = {0: [], 1: []}
    mid = {0: [], 1: []}
    for o in cell.outputs:
        res = {int(k.split("|")[1]): v for k, v in data["pulse"].items() if k.split("|")[0] == o}
        L += [f"    pin ({o}) {{", '      direction : "output";',
              f"      min_capacitance : {num(loads[0])};", f"      max_capacitance : {num(loads[-1])};",
              "      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
              "        timing_type : combinational;"]
        for q, tname in (("dr", "cell_rise"), ("tr", "rise_transition"), ("df", "cell_fall"), ("tf", "fall_transition")):
            rows = [[max(res[si][q][0][k], res[si][q][1][k]) for k in range(n)] for si in range(m)]
            L += table(8, tname, tdelay, rows, slews, loads)
        L += ["      }", "      internal_power () {", '        related_pin : "CLK";']
        L += table(8, "rise_power", tpower,
                   [[(res[si]["e"][0][k] + res[si]["e"][1][k]) / 2 for k in range(n)] for si in range(m)],
                   slews, loads)
        L += table(8, "fall_power", tpower, [[0.0] * n for _ in range(m)], slews, loads)
        L += ["      }", "    }"]
        for si in range(m):
            for e in (0, 1):
                caps[e] += res[si]["c"][e][:n]
                if si == min(CAP_SLEW, m - 1):
                    mid[e].append(res[si]["c"][e][min(CAP_LOAD, n - 1)])
    L += _input_pin("CLK", caps, mid, extra=("      clock : true;", f"      max_transition : {kit_num(slews[-1])};"))
    return L


def _input_pin(i, caps, mid, extra=()):
    rc, fc = sum(mid[0]) / len(mid[0]), sum(mid[1]) / len(mid[1])
    return [f"    pin ({i}) {{", '      direction : "input";', *extra,
            f"      capacitance : {num((rc + fc) / 2)};",
            f"      rise_capacitance : {num(rc)};",
            f"      rise_capacitance_range ({num(min(caps[0]))}, {num(max(caps[0]))});",
            f"      fall_capacitance : {num(fc)};",
            f"      fall_capacitance_range ({num(min(caps[1]))}, {num(max(caps[1]))});", "    }"]


def flop_region(data, g):
    """(m, k): the first m grid transitions whose CLK->Q run worked and the first k constraint
    CLK transitions at which the flop captured both values (every point of every constraint
    table solved).  (7, 4) for a flop that works on the whole grid."""
    m = 0
    while m < len(g["slews"]) and "fail" not in data["clkq"][str(m)]:
        m += 1
    k = 0
    while k < len(g["cslews"]) and all(r["value"] is not None for kind in ("setup", "hold", "mpw")
                                       for key, r in data[kind].items() if int(key.split("|")[-1]) == k):
        k += 1
    if m < 1 or k < 1:
        raise RuntimeError(f"the flop works at no grid CLK transition (CLK->Q {m}, constraints {k})")
    return m, k


def flop_templates(m, k):
    """Template names of a flop's tables: the kit's, or cut to m transitions / k CLK transitions."""
    if (m, k) == (7, 4):
        return {"delay": "TIMING_DELAY_7x7ds1", "power": "POWER_7x7ds1", "passive": "passive_POWER_7x1ds1",
                "constraint": "CONSTRAINT_4x4", "mpw": "mpw_CONSTRAINT_4x4"}
    return {"delay": f"dvt_TIMING_DELAY_{m}x7", "power": f"dvt_POWER_{m}x7", "passive": f"dvt_passive_POWER_{m}x1",
            "constraint": f"dvt_CONSTRAINT_4x{k}", "mpw": f"dvt_mpw_CONSTRAINT_{k}"}


def cut_templates(tm, m, k):
    """{name: template} of flop_templates(m, k) not in the kit, cut from the kit's."""
    out = {}
    names = flop_templates(m, k)
    for role, kit_name, axis, n in (("delay", "TIMING_DELAY_7x7ds1", "1", m), ("power", "POWER_7x7ds1", "1", m),
                                    ("passive", "passive_POWER_7x1ds1", "1", m), ("constraint", "CONSTRAINT_4x4", "2", k),
                                    ("mpw", "mpw_CONSTRAINT_4x4", "1", k)):
        if names[role] != kit_name:
            t = tm[kit_name]
            out[names[role]] = {"kind": t["kind"], "vars": t["vars"],
                                "index": {a: (v[:n] if a == axis else v) for a, v in t["index"].items()}}
    return out


def _flop_lines(name, cell, data, g):
    """The ff group and the pins of a double-edge flop.  A flop that does not work with slow CLK
    transitions (flop_region < (7, 4): dvt_spgff_1, whose evaluation window closes) gets its
    CLK-related tables cut to the transitions where it works, and that limit as CLK
    max_transition."""
    m, k = flop_region(data, g)
    T = flop_templates(m, k)
    slews, loads, cs, ms = g["slews"][:m], g["loads"], g["cslews"], g["mslews"][:k]
    L = ["    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      clocked_on_also : "!CLK";',
         '      next_state : "D";', "    }"]
    ck = {int(k_): v for k_, v in data["clkq"].items()}
    L += ["    pin (Q) {", '      direction : "output";', '      function : "IQ";',
          f"      min_capacitance : {num(loads[0])};", f"      max_capacitance : {num(loads[-1])};"]
    for ttype in ("rising_edge", "falling_edge"):
        L += ["      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
              f"        timing_type : {ttype};"]
        for q, qd, tname in (("d", "rise", "cell_rise"), ("t", "rise", "rise_transition"),
                             ("d", "fall", "cell_fall"), ("t", "fall", "fall_transition")):
            rows = [[ck[si][q][f"{ttype}/{qd}/{j}"] for j in range(len(loads))] for si in range(m)]
            L += table(8, tname, T["delay"], rows, slews, loads)
        L.append("      }")
    L += ["      internal_power () {", '        related_pin : "CLK";']
    for qd in ("rise", "fall"):
        rows = [ck[si]["e_q"][qd] for si in range(m)]
        L += table(8, f"{qd}_power", T["power"], rows, slews, loads)
    L += ["      }", "    }"]
    # CLK
    cc = {0: [], 1: []}
    cm = {0: [], 1: []}
    for si in range(m):
        for e, cd in ((0, "rise"), (1, "fall")):
            vals = [ck[si]["c_clk"][f"{cd}/{j}"] for j in range(len(loads))]
            cc[e] += vals
            if si == min(CAP_SLEW, m - 1):
                cm[e].append(vals[0])
    extra = ["      clock : true;"]
    if (m, k) != (7, 4):
        extra.append(f"      max_transition : {kit_num(min(slews[-1], cs[k - 1]))};")
    pin = _input_pin("CLK", cc, cm, extra=tuple(extra))
    mp = data["mpw"]
    body = ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    for ce, tname in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        body += table(8, tname, T["mpw"], [mp[f"{ce}|{ci}"]["value"] for ci in range(k)], ms)
    body.append("      }")
    body += ["      internal_power () {"]
    for cd in ("rise", "fall"):
        body += table(8, f"{cd}_power", T["passive"], [ck[si]["e_clk"][f"{cd}/0"] for si in range(m)], slews)
    body.append("      }")
    L += pin[:-1] + body + ["    }"]
    # D
    dc = {0: [], 1: []}
    dm = {0: [], 1: []}
    for si in range(m):
        for e, dd in ((0, "rise"), (1, "fall")):
            vals = list(ck[si]["c_d"][dd].values())
            dc[e] += vals
            if si == min(CAP_SLEW, m - 1):
                dm[e].append(ck[si]["c_d"][dd]["0"])
    pin = _input_pin("D", dc, dm, extra=('      nextstate_type : "data";',))
    body = []
    for kind in ("setup", "hold"):
        for ce in ("rise", "fall"):
            body += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_{'rising' if ce == 'rise' else 'falling'};"]
            for dd, tname in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                rows = [[data[kind][f"{ce}|{dd}|{di}|{ci}"]["value"] for ci in range(k)] for di in range(len(cs))]
                body += table(8, tname, T["constraint"], rows, cs, cs[:k])
            body.append("      }")
    body += ["      internal_power () {"]
    for dd in ("rise", "fall"):
        body += table(8, f"{dd}_power", T["passive"], [ck[si]["e_d"][dd]["0"] for si in range(m)], slews)
    body.append("      }")
    L += pin[:-1] + body + ["    }"]
    return L


def write_lib(corner, raw, cells, path):
    g = raw["grid"]
    section, vdd, temp = spice.CORNERS[corner]
    lib = lib_name(corner)
    tm = g["templates"]
    A = g["attrs"]
    U = g["units"]
    views = raw["views"]
    L = ["/*", f" Dovetick standard cells (IHP SG13G2), corner {corner}: {section}, {vdd} V, {temp:g} C.",
         " Characterised by dovetick/liberty.py with ngspice and the kit's PSP models (see its docstring).",
         " Netlists: " + "; ".join(f"{n}: {views[n]}" for n in cells) + ".",
         " Grid, templates, units and thresholds: the kit's " + KIT_LIB[corner] + ".",
         " Input transitions are linear ramps, 20-80 % time = index value.",
         f" Setup/hold/min_pulse_width criterion: CLK->Q push-out of {round((PUSHOUT - 1) * 100)} % over its value",
         "   with D changing half a clock phase away (last Q 50 % crossing; Q must end at the captured value);",
         f"   Q load {num(CONSTRAINT_LOAD)} pF; value = passing end of a pass/fail bracket at most {RES_NS * 1000:g} ps wide.",
         "   min_pulse_width: 0.005 where every tested width passed down to 0.005 ns (an upper bound).",
         " Double-edge flops: ff clocked_on CLK, clocked_on_also !CLK (OpenSTA ignores the latter:",
         "   the timing arcs rising_edge/falling_edge and setup/hold _rising/_falling carry it); dont_use.",
         " Pulse output (dvt_dpg_1 P, no function): non_unate CLK arc, cell_rise = pulse start, cell_fall =",
         f"   pulse end (worse CLK edge); tables on the grid points where the pulse peaks above {PULSE_FULL:.0%} VDD,",
         "   bounded by CLK max_transition and P max_capacitance; rise_power = energy per CLK edge, fall_power 0.",
         " Internal energy excludes C_load*VDD^2 of output rises and the leakage over the window.",
         " dont_use: the flops and " + (", ".join(n for n in cells if usage.dont_use(n) and not is_flop(
             load_cell(str(ROOT / "cells" / n)))) or "no other cell") + " (synthesis must not pick them; why:",
         "   dovetick/usage.py and the datasheets).  cell_footprint: cells of one footprint are true swaps.",
         " Numbers: 4 significant digits.",
         "*/", "", f"library ({lib}) {{", "  delay_model : table_lookup;",
         f"  capacitive_load_unit ({U['capacitive_load_unit']});"]
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        L.append(f'  {key} : "{U[key]}";')
    L += ["  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0.006;",
          "  default_input_pin_cap : 0.006;", "  default_leakage_power_density : 0;",
          f"  default_max_capacitance : {num(g['loads'][-1])};", f"  default_max_transition : {g['slews'][-1]:g};",
          "  default_output_pin_cap : 0;", "  in_place_swap_mode : match_footprint;"]
    for key in sorted(A):
        L.append(f"  {key} : {num(A[key])};")
    L += ["  nom_process : 1;", f"  nom_temperature : {num(temp)};", f"  nom_voltage : {num(vdd)};",
          f"  operating_conditions ({lib}) {{", "    process : 1;", f"    temperature : {num(temp)};",
          f"    voltage : {num(vdd)};", "  }", f"  default_operating_conditions : {lib};"]
    tm = dict(tm)
    kit_names = set(tm)
    for name in cells:       # pulse outputs and flops that need slow-CLK limits: cut kit templates
        kind = cell_kind(name, load_cell(str(ROOT / "cells" / name)))
        if kind == "flop":
            tm.update(cut_templates(g["templates"], *flop_region(raw["cells"][name], g)))
        if kind == "pulse":
            m, n = pulse_region(raw["cells"][name], g)
            for kit_t, t in zip(("TIMING_DELAY_7x7ds1", "POWER_7x7ds1"), pulse_templates(m, n)):
                k = tm[kit_t]
                tm[t] = {"kind": k["kind"], "vars": k["vars"],
                         "index": {"1": k["index"]["1"][:m], "2": k["index"]["2"][:n]}}
    for name in list(TEMPLATES) + sorted(set(tm) - set(TEMPLATES)):
        t = tm[name]
        if name not in TEMPLATES and name in kit_names:
            continue                                      # the kit's other templates
        L.append(f"  {t['kind']} ({name}) {{")
        for k in sorted(t["vars"]):
            L.append(f"    variable_{k} : {t['vars'][k]};")
        for k in sorted(t["index"]):
            L.append(f"    index_{k} ({kit_idx(t['index'][k])});")
        L.append("  }")
    for name in cells:
        cell = load_cell(str(ROOT / "cells" / name))
        data = raw["cells"][name]
        leak = data["leak"]
        L += [f"  cell ({name}) {{", f"    area : {num(cell_area(name))};"]
        L.append(f'    cell_footprint : "{usage.footprint(name)}";')
        if is_flop(cell) or usage.dont_use(name):
            L.append("    dont_use : true;")
        L.append(f"    cell_leakage_power : {num(sum(p for _, p in leak) / len(leak))};")
        for st, p in leak:
            L += ["    leakage_power () {", f"      value : {num(p)};", f'      when : "{when_text(st)}";', "    }"]
        writer = {"flop": _flop_lines, "pulse": _pulse_lines, "comb": _comb_lines}[cell_kind(name, cell)]
        L += writer(name, cell, data, g)
        L.append("  }")
    L += ["}", ""]
    path.write_text("\n".join(L))


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def compare(a, b, rel=0.0, abs_=0.0):
    """Compare two .lib texts: identical outside numbers, numbers within rel/abs.  For a
    regeneration check (same numbers after the 4-digit rounding: rel=0, abs=0).
    Returns a list of differences (empty: equal)."""
    ta, tb = _NUM.split(a), _NUM.split(b)
    na, nb = _NUM.findall(a), _NUM.findall(b)
    if ta != tb or len(na) != len(nb):
        return ["structure differs (text outside the numbers)"]
    out = []
    for k, (x, y) in enumerate(zip(na, nb)):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > max(abs_, rel * max(abs(fx), abs(fy))):
            out.append(f"number {k}: {x} vs {y}")
    return out
