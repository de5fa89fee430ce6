"""Liberty (NLDM) characterisation of the cells with our own ngspice runs: the measurements that
dovetick/liberty.py keeps (views/lib/raw) and dovetick/libwrite.py writes as .lib text.

Netlist: a fresh Magic extraction (dovetick.extract into build/lib/extract/<cell>/, devices +
parasitic C, schematic port order, C cards sorted) when build/check/<cell>.json says the layout
matches its schematic (LVS), else the schematic build/spice/<cell>.spice; the .lib header
says which.

Grid, templates, units and thresholds are the kit's (read from the kit Liberty of the corner,
libs.ref/sg13g2_stdcell/lib): TIMING_DELAY_7x7ds1 / POWER_7x7ds1 (input transition x output
load), CONSTRAINT_4x4 (constrained pin transition x related pin transition), mpw_CONSTRAINT_4x4,
passive_POWER_7x1ds1; delay at 50 % VDD, transition 20-80 % VDD.  An input "transition" s is
an ideal linear ramp with a 20-80 % time of s (0-100 % in s / 0.6).

Simulation: ngspice's own time-step control with tight tolerances (TRAN_OPTIONS, maximum step
TMAX_NS; setup/hold/mpw runs CONSTRAINT_OPTIONS): measured against a 1-2 ps maximum step with
reltol 1e-6, see the comments at the constants.

Combinational cells: per (arc, input transition) one session of seven transients, one per load
(run_loads), each with the instance's own supply source; the arc's input rises then falls
(output rise and fall).  Arcs: every input and every state of the other inputs that makes the output depend
on it (`when` conditions, as the kit writes them).
Internal energy per transition = supply energy of the instance over the edge window minus its
leakage current times the window, minus C_load * VDD^2 for an output rise (the energy the load
takes from the supply; STA adds the load's switching power itself).  Pin capacitance = input
charge during the input ramp (0-100 %) / VDD at every grid point.  Leakage: VDD * supply current,
every input state.  dvt_clkph_1 is combinational (CLKB = !CLK, CLKBD = CLK; LIB_FUNCTION).

Pulse cells (dvt_dpg_1, LIB_FUNCTION): CLK rises then falls, seven loads; P pulses after each
edge.  Per CLK edge: CLK -> pulse start and CLK -> pulse end, at the loads where the pulse peaks
above PULSE_FULL x VDD (the others get no numbers).

Double-edge flops (inputs D and CLK): Q = D sampled on both CLK edges (the Liberty form:
dovetick/libwrite.py).
  CLK->Q: per CLK transition one session of seven transients (the loads); D (same transition) changes
          once per phase, its ramp ending 1.5 ns before the next clock ramp (Q has settled by
          then).  Two edges set Q to 0 (the first starts from the DC operating point and is
          not checked); then edges rise/fall with Q rising, falling and not changing, so one
          run gives both arcs, Q internal power (average of the two clock edges), the CLK passive power
          (edges without a Q change) and the D passive power (D edges between clock edges).
  setup / hold / min_pulse_width: dovetick/constraint.py (a pass/fail search per table point
          on one instance in one ngspice session: 10 % CLK->Q push-out against a reference
          whose D, or pulse width, is half a clock phase from the edge; the passing end of a
          bracket at most 3 ps wide).  Q load: CONSTRAINT_LOAD pF.

Every transient simulates one instance (combinational, pulse and CLK->Q runs: one ngspice
session per task, the seven loads one after the other, run_loads).

ngspice is deterministic, so characterising again gives the same numbers.  All runs go through
one process pool of `jobs` workers (the command line's default: tech.cores(), CPU affinity);
progress is printed.  Each task's result is cached in
build/lib/cache/<corner>/<cell>/ under a hash of everything it depends on (_cache_key: the
task's code and every function and constant it reaches, the arguments and grid, the netlist
text, ngspice's version,
the kit's model files, .spiceinit and OSDI modules, dovetick/spice.py): a rerun after a failure
or a change of one cell simulates only what changed.
"""
import json
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import spice
from .netlist import load_cell


ROOT = spice.ROOT
KIT_LIB_DIR = spice.KIT / "libs.ref/sg13g2_stdcell/lib"
KIT_LIB = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib", "tt_hv": "sg13g2_stdcell_typ_1p50V_25C.lib",
           "ss_hv": "sg13g2_stdcell_slow_1p35V_125C.lib", "ff_hv": "sg13g2_stdcell_fast_1p65V_m40C.lib"}
RAW_DIR = ROOT / "build/lib"
TEMPLATES = ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4",
             "passive_POWER_7x1ds1")
PUSHOUT = 1.10             # setup/hold/mpw criterion: CLK->Q at most 10 % over its reference
CONSTRAINT_LOAD = 0.0234   # pF on Q for setup/hold/mpw (grid load index 1)
INIT_FULL = 0.0186 / 0.6   # the init CLK edge of a constraint run: the grid's fastest transition
INIT_SETTLE = 1.0          # ns from the init edge to the first D event (Q is checked there)
Q_SETTLE = {"tt": 1.0, "ff": 1.0, "ss": 2.0}   # ns after the last tested event to the end of a
                           # constraint run, by process (tt_hv: tt); each run checks it exceeds
                           # 1.1 x CLK->Q + 0.5 ns
MPW_D_FULL = 0.1 / 0.6     # D ramp of the min_pulse_width runs
# Time step: ngspice's own local-error control with tight tolerances instead of a tiny fixed
# maximum step, and Gear integration.  Measured on one-instance runs (run_loads) against reltol 1e-7
# with a 5 ps maximum step (dvt_inv_1 ss and dvt_fa_1 tt, one input transition, seven loads):
# delays and transitions within 0.1 %, energies within 1.6 % of the table's scale.  Trapezoidal
# integration (ngspice's default) rings in the supply current at 0.3 ns steps: the leakage current
# read over LEAK_WIN came out -81 nA for -0.44 nA, and the energies 34 % off.
# What make test keeps of it: dovetick.libcheck re-simulates one arc per cell and corner with its
# own deck (1 ps print step, 5 ps maximum step, default tolerances) against the table.
TRAN_OPTIONS = ".options reltol=1e-6 trtol=1 method=gear"
TMAX_NS = 0.3
# Setup/hold/mpw runs: reltol 1e-5, trtol 1, maximum step 0.1 ns.  Measured on a hold run of
# dvt_cbsip_1 (14 instances) against a 2 ps maximum step with reltol 1e-6: the same verdict for
# every instance and CLK->Q within 0.5 ps; the former 20 ps step with ngspice's default
# tolerances (reltol 1e-3) failed 4 of 13 instances that pass (Q disturbed: a numerical flip
# near the hold boundary), and costs more (7.3 s against 6.3 s CPU; 4.7 against 3.5 s on a
# setup run).
CONSTRAINT_OPTIONS = ".options reltol=1e-5 trtol=1"
CONSTRAINT_TMAX_NS = 0.1


# ---- kit Liberty: grid, templates, thresholds ----------------------------------------------------

def kit_grid(corner):
    text = (KIT_LIB_DIR / KIT_LIB[corner]).read_text()
    tmpl = {}
    for m in re.finditer(r"(lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}", text, re.S):
        body = m.group(3)
        vars_ = re.findall(r"variable_(\d)\s*:\s*(\w+)", body)
        idx = {k: [float(x) for x in v.split(",")] for k, v in re.findall(r'index_(\d)\s*\("([^"]*)"\)', body)}
        tmpl[m.group(2)] = {"kind": m.group(1), "vars": dict(vars_), "index": idx}
    attrs = {}
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library"):
        attrs[key] = float(re.search(rf"\b{key}\s*:\s*([-0-9.]+)", text).group(1))
    units = {}
    for key in ("capacitive_load_unit",):
        units[key] = re.search(rf"\b{key}\s*\(([^)]*)\)", text).group(1)
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        units[key] = re.search(rf'\b{key}\s*:\s*"([^"]*)"', text).group(1)
    missing = [t for t in TEMPLATES if t not in tmpl]
    if missing:
        raise RuntimeError(f"kit Liberty {KIT_LIB[corner]} lacks templates {missing}")
    if (attrs["input_threshold_pct_rise"], attrs["slew_lower_threshold_pct_rise"],
            attrs["slew_upper_threshold_pct_rise"]) != (50, 20, 80):
        raise RuntimeError("kit thresholds are not 50 % / 20-80 %: the ramps here assume them")
    if units["time_unit"] != "1ns" or units["capacitive_load_unit"].replace(" ", "") != "1,pf":
        raise RuntimeError(f"kit units differ from ns/pF: {units}")
    return {"templates": tmpl, "attrs": attrs, "units": units,
            "slews": tmpl["TIMING_DELAY_7x7ds1"]["index"]["1"],
            "loads": tmpl["TIMING_DELAY_7x7ds1"]["index"]["2"],
            "cslews": tmpl["CONSTRAINT_4x4"]["index"]["1"],
            "mslews": tmpl["mpw_CONSTRAINT_4x4"]["index"]["1"]}


# ---- cells ---------------------------------------------------------------------------------------

def resolve_views(cells, view):
    """{cell: (netlist path, description)}, decided once before any run.
    extracted: a fresh Magic extraction of build/gds/<cell>.gds into build/lib/extract/<cell>/
    (dovetick.extract; our own copy, so a parallel rebuild of build/extract cannot change it
    mid-run), used when the layout's LVS verdict (build/check/<cell>.json, `make test`) is a
    match; otherwise, and with view 'schematic', the schematic build/spice/<cell>.spice."""
    from .extract import extract
    out = {}
    for cell in cells:
        sch = ROOT / f"build/spice/{cell}.spice"
        if not sch.exists():
            raise FileNotFoundError(f"{sch} missing: run make")
        if view == "schematic":
            out[cell] = (str(sch), "schematic (requested)")
            continue
        chk = ROOT / f"build/check/{cell}.json"
        gds = ROOT / f"build/gds/{cell}.gds"
        lvs = json.loads(chk.read_text()).get("lvs_match") if chk.exists() else None
        if lvs is True and chk.stat().st_mtime < gds.stat().st_mtime:
            lvs = "stale"
        if lvs is not True:
            why = {None: "no LVS verdict", "stale": "LVS verdict older than the GDS"}.get(lvs, "layout LVS mismatch")
            out[cell] = (str(sch), f"schematic ({why} in build/check/{cell}.json)")
            continue
        res = extract(cell, out=str(ROOT / f"build/lib/extract/{cell}"))
        if res["problems"]:
            raise RuntimeError(f"{cell}: extraction problems: {res['problems']}")
        path = res["spice"] if os.path.isabs(res["spice"]) else str(ROOT / res["spice"])
        canon = path.replace(".spice", ".canonical.spice")
        with open(path) as f:
            text = canonical_netlist(f.read())
        with open(canon, "w") as f:
            f.write(text)
        out[cell] = (canon, f"extracted (Magic devices + {res['cap_ff']:.1f} fF parasitic C; LVS match)")
    return out


def canonical_netlist(text):
    """Magic writes the C (and device) cards of one layout in a different order each run; sort
    them and renumber, so the same layout gives the same deck (and the same ngspice numbers)."""
    out, block = [], []

    def flush():
        devs = sorted(l.split(None, 1)[1] for l in block if l[:1].lower() == "x")
        caps = []
        for l in block:
            if l[:1].lower() == "c":
                f = l.split()
                a, b = sorted(f[1:3])
                caps.append((a, b, " ".join(f[3:])))
        out.extend(f"X{n} {d}" for n, d in enumerate(devs))
        out.extend(f"C{n} {a} {b} {v}" for n, (a, b, v) in enumerate(sorted(caps)))
        block.clear()
    inside = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
            out.append(line)
        elif low.startswith(".ends"):
            flush()
            inside = False
            out.append(line)
        elif inside and low[:1] in ("x", "c") and not low.startswith("xmagic"):
            block.append(line.strip())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def ports(path, cell):
    for line in open(path):
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise RuntimeError(f"{path}: no .subckt {cell}")


# Cells whose netlist.py function text is prose, in Liberty terms.  dvt_clkph_1: CLKB = !CLK and
# CLKBD = CLK (CLKB delayed and inverted again).  dvt_dpg_1: P is a high pulse after each CLK
# edge, no Boolean function of CLK (None): written as a non_unate CLK->P arc whose cell_rise is
# CLK -> pulse start and cell_fall CLK -> pulse end (the worse of the two CLK edges each).
LIB_FUNCTION = {"dvt_clkph_1": {"CLKB": "!CLK", "CLKBD": "CLK"},
                "dvt_dpg_1": {"P": None}}


def is_flop(cell):
    return "CLK" in cell.inputs and "D" in cell.inputs


def cell_kind(name, cell):
    """'flop' (double-edge D flop), 'pulse' (an output without a Boolean function) or 'comb'."""
    if is_flop(cell):
        return "flop"
    if any(v is None for v in LIB_FUNCTION.get(name, {}).values()):
        return "pulse"
    return "comb"


def functions(cell):
    """{output: liberty expression} from Cell.function ('Y = !A; ...') or LIB_FUNCTION."""
    if cell.name in LIB_FUNCTION:
        return dict(LIB_FUNCTION[cell.name])
    out = {}
    for part in cell.function.split(";"):
        if "=" not in part:
            raise ValueError(f"cells/{cell.name}/netlist.py: function {cell.function!r}: part {part!r} "
                             "is not 'OUT = expression' (add the cell to LIB_FUNCTION in dovetick/characterise.py)")
        name, expr = (x.strip() for x in part.split("=", 1))
        out[name] = expr
    return out


def evaluate(expr, values):
    """Liberty-style expression (! & ^ |; the precedence of Python's ~ & ^ |) on 0/1 values."""
    py = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    return eval(py, {"__builtins__": {}}, dict(values)) & 1


def arcs(cell):
    """[(output, input, side-state dict, sense)] for every sensitising state."""
    fn = functions(cell)
    out = []
    for o in cell.outputs:
        for i in cell.inputs:
            side = [p for p in cell.inputs if p != i]
            for k in range(2 ** len(side)):
                st = {p: (k >> (len(side) - 1 - n)) & 1 for n, p in enumerate(side)}
                lo, hi = evaluate(fn[o], {**st, i: 0}), evaluate(fn[o], {**st, i: 1})
                if lo != hi:
                    out.append((o, i, st, "positive_unate" if hi else "negative_unate"))
    return out


def when_text(state):
    return "&".join(p if v else "!" + p for p, v in state.items())


# ---- deck helpers --------------------------------------------------------------------------------

def ns(t):
    return f"{t:.6f}n"


def pwl_pairs(points):
    """points [(t_ns, V)] -> 't v t v ...' with strictly increasing times (a repeat moves 1e-6 ns on)."""
    pts, last = [], None
    for t, v in points:
        if last is not None and t <= last + 1e-7:
            t = last + 1e-6
        pts.append(f"{ns(t)} {v:.6g}")
        last = t
    return " ".join(pts)


def pwl(points):
    """points [(t_ns, V)] -> PWL(...) text."""
    return f"PWL({pwl_pairs(points)})"


def ramp_points(points, t50, full, a, b):
    """Append a linear ramp from a to b whose 50 % point is t50 (0-100 % time `full`)."""
    points.append((t50 - full / 2, a))
    points.append((t50 + full / 2, b))


def instance(cell, portlist, k, extra=None):
    """X line for instance k: pin P -> node p_k; VDD -> vdd_k (own source); VSS -> 0."""
    nodes = []
    for p in portlist:
        if p == "VDD":
            nodes.append(f"vdd_{k}")
        elif p == "VSS":
            nodes.append("0")
        elif extra and p in extra:
            nodes.append(extra[p])
        else:
            nodes.append(f"{p.lower()}_{k}")
    return f"x{k} " + " ".join(nodes) + f" {cell}"


LEAK_WIN = 0.5   # ns: the supply current at the end of a window (leakage): INTEG over the last
                 # LEAK_WIN, divided by it (ngspice's AVG failed "out of interval" near the run's end)


def run(body, corner, name):
    """spice.run (failed measures come back as None; a singular matrix in the operating point that
    gmin stepping solved is accepted); measures named l<..> or dl<..> (INTEG over LEAK_WIN) become
    average currents."""
    return _leak_currents(spice.run(body, corner=corner, name=name, strict=False, op_recovery=True))


def _leak_currents(res):
    """Measures named l<..> or dl<..> (INTEG over LEAK_WIN) as average currents."""
    return {k: (v / (LEAK_WIN * 1e-9) if v is not None and re.match(r"d?l\d", k) else v) for k, v in res.items()}


def run_loads(lines, meas, loads, corner, name, stop):
    """One instance (number 0, its load the capacitor cl_0) run once per load in one ngspice
    session: {measure_k: value} as if load k were instance k (the measure names of instance 0
    end in _0), the leakage measures as average currents (_leak_currents), as in run().  (One
    transient of seven instances takes every instance through the union of their time steps:
    1.5x the CPU of seven transients of one.)"""
    tmax = TMAX_NS
    cmds = [f"tran {ns(tmax)} {ns(stop + 2 * tmax)} 0 {ns(tmax)}"] + [m[1:] for m in meas]
    out = {}
    with spice.Session("\n".join(lines + [TRAN_OPTIONS]), corner, name, op_recovery=True) as s:
        for k, load in enumerate(loads):
            for n, v in s.run([f"alter cl_0 = {load}p"] + cmds).items():
                out[n[:-2] + f"_{k}"] = v
    return _leak_currents(out)


# ---- combinational -------------------------------------------------------------------------------

def settle_ns(corner):
    return 15.0 if corner.startswith("ss") else 10.0


def comb_task(cell_name, corner, view, out, pin, state, sense, si, grid):
    """One transient: input `pin` rises then falls at slew index si, seven loads."""
    _, vdd, _ = spice.CORNERS[corner]
    path = view
    plist = ports(path, cell_name)
    slew = grid["slews"][si]
    full = slew / 0.6
    settle = settle_ns(corner)
    t1 = 1.0 + full / 2
    t2 = t1 + full + settle
    stop = t2 + full / 2 + settle
    win = [(t1 - full / 2, t2 - full / 2), (t2 - full / 2, stop)]
    pts = [(0.0, 0.0)]
    ramp_points(pts, t1, full, 0.0, vdd)
    ramp_points(pts, t2, full, vdd, 0.0)
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [f".include {path}"]
    meas = []
    out_first = "rise" if sense == "positive_unate" else "fall"
    for k, load in enumerate(grid["loads"][:1]):        # instance 0; run_loads gives it every load
        extra = {p: ("VDD" if v else "0") for p, v in state.items()}
        lines.append(instance(cell_name, plist, k, extra))
        lines.append(f"vdd_{k} vdd_{k} 0 {vdd}")
        lines.append(f"vin_{k} {pin.lower()}_{k} 0 {pwl(pts)}")
        lines.append(f"cl_{k} {out.lower()}_{k} 0 {load}p")
        for e, (ta, tb) in enumerate(win):
            in_dir = "RISE" if e == 0 else "FALL"
            o_dir = (out_first if e == 0 else ("fall" if out_first == "rise" else "rise")).upper()
            td = ns(ta)
            o = f"v({out.lower()}_{k})"
            meas += [
                f".meas tran d{e}_{k} TRIG v({pin.lower()}_{k}) VAL={h} {in_dir}=1 TD={td} TARG {o} VAL={h} {o_dir}=1 TD={td}",
                f".meas tran s{e}_{k} TRIG {o} VAL={lo if o_dir == 'RISE' else hi} {o_dir}=1 TD={td} "
                f"TARG {o} VAL={hi if o_dir == 'RISE' else lo} {o_dir}=1 TD={td}",
                f".meas tran e{e}_{k} INTEG i(vdd_{k}) FROM={ns(ta)} TO={ns(tb)}",
                f".meas tran l{e}_{k} INTEG i(vdd_{k}) FROM={ns(tb - LEAK_WIN)} TO={ns(tb)}",
                f".meas tran q{e}_{k} INTEG i(vin_{k}) FROM={ns(ta)} TO={ns(ta + full)}",
                f".meas tran v{e}_{k} FIND {o} AT={ns(tb)}",
            ]
    name = f"liberty/{cell_name}/{out}_{pin}_{when_text(state) or 'all'}_s{si}"
    r = run_loads(lines, meas, grid["loads"], corner, name, stop)
    res = {"d": [[None] * 7, [None] * 7], "t": [[None] * 7, [None] * 7],
           "e": [[None] * 7, [None] * 7], "c": [[None] * 7, [None] * 7]}
    for k, load in enumerate(grid["loads"]):
        for e, (ta, tb) in enumerate(win):
            o_rise = (out_first == "rise") == (e == 0)
            vend = r[f"v{e}_{k}"]
            if vend is None or (o_rise and vend < 0.998 * vdd) or (not o_rise and vend > 0.002 * vdd):
                raise RuntimeError(f"{name} {corner}: output not settled at window end (load {load}, v={vend})")
            for key in (f"d{e}_{k}", f"s{e}_{k}", f"e{e}_{k}", f"l{e}_{k}", f"q{e}_{k}"):
                if r.get(key) is None:
                    raise RuntimeError(f"{name} {corner}: measure {key} failed (see build/sim/{name})")
            energy = -vdd * r[f"e{e}_{k}"] - (-vdd * r[f"l{e}_{k}"]) * (tb - ta) * 1e-9
            if o_rise:
                energy -= load * 1e-12 * vdd * vdd
            slot = 0 if o_rise else 1
            res["d"][slot][k] = r[f"d{e}_{k}"] * 1e9
            res["t"][slot][k] = r[f"s{e}_{k}"] * 1e9
            res["e"][slot][k] = energy * 1e12           # pJ
            res["c"][e][k] = abs(r[f"q{e}_{k}"]) / vdd * 1e12   # pF; e=0 input rise, 1 input fall
    return res


PULSE_FULL = 0.85  # a pulse counts where it peaks above 85 % VDD (a 20-80 % transition with margin;
                   # 90 % fails at ff for every grid load above 0.001 pF, the cell is sized for 12 fF)


def pulse_task(cell_name, corner, view, out, si, grid):
    """Pulse output (dvt_dpg_1 P): CLK rises then falls at slew index si, seven loads on `out`;
    after each CLK edge the output rises and falls again.  Per edge and load: CLK 50 % -> out
    rise 50 % (pulse start), CLK 50 % -> out fall 50 % (pulse end), both 20-80 % transitions, the
    supply energy of the edge (less leakage and the C_load * VDD^2 the pulse takes from the
    supply) and the CLK input charge.  A load at which the pulse peaks below PULSE_FULL x VDD
    gets no numbers (None): the writer's tables stop at the largest load below it."""
    _, vdd, _ = spice.CORNERS[corner]
    path = view
    plist = ports(path, cell_name)
    full = grid["slews"][si] / 0.6
    settle = settle_ns(corner)
    t1 = 1.0 + full / 2
    t2 = t1 + full + settle
    stop = t2 + full / 2 + settle
    win = [(t1 - full / 2, t2 - full / 2), (t2 - full / 2, stop)]
    pts = [(0.0, 0.0)]
    ramp_points(pts, t1, full, 0.0, vdd)
    ramp_points(pts, t2, full, vdd, 0.0)
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines, meas = [f".include {path}"], []
    for k, load in enumerate(grid["loads"][:1]):        # instance 0; run_loads gives it every load
        lines += [instance(cell_name, plist, k), f"vdd_{k} vdd_{k} 0 {vdd}", f"vin_{k} clk_{k} 0 {pwl(pts)}",
                  f"cl_{k} {out.lower()}_{k} 0 {load}p"]
        o = f"v({out.lower()}_{k})"
        for e, (ta, tb) in enumerate(win):
            cdir, td = ("RISE" if e == 0 else "FALL"), ns(ta)
            meas += [
                f".meas tran dr{e}_{k} TRIG v(clk_{k}) VAL={h} {cdir}=1 TD={td} TARG {o} VAL={h} RISE=1 TD={td}",
                f".meas tran df{e}_{k} TRIG v(clk_{k}) VAL={h} {cdir}=1 TD={td} TARG {o} VAL={h} FALL=1 TD={td}",
                f".meas tran sr{e}_{k} TRIG {o} VAL={lo} RISE=1 TD={td} TARG {o} VAL={hi} RISE=1 TD={td}",
                f".meas tran sf{e}_{k} TRIG {o} VAL={hi} FALL=1 TD={td} TARG {o} VAL={lo} FALL=1 TD={td}",
                f".meas tran pk{e}_{k} MAX {o} FROM={td} TO={ns(tb)}",
                f".meas tran e{e}_{k} INTEG i(vdd_{k}) FROM={td} TO={ns(tb)}",
                f".meas tran l{e}_{k} INTEG i(vdd_{k}) FROM={ns(tb - LEAK_WIN)} TO={ns(tb)}",
                f".meas tran q{e}_{k} INTEG i(vin_{k}) FROM={td} TO={ns(ta + full)}",
                f".meas tran v{e}_{k} FIND {o} AT={ns(tb)}",
            ]
    name = f"liberty/{cell_name}/pulse_{out}_s{si}"
    r = run_loads(lines, meas, grid["loads"], corner, name, stop)
    res = {q: [[None] * 7, [None] * 7] for q in ("dr", "df", "tr", "tf", "e", "c", "pk")}
    for k, load in enumerate(grid["loads"]):
        for e, (ta, tb) in enumerate(win):
            pk, vend = r[f"pk{e}_{k}"], r[f"v{e}_{k}"]
            res["pk"][e][k] = pk
            if pk is None or pk < PULSE_FULL * vdd:     # no full pulse at this load: no numbers
                continue
            if vend is None or vend > 0.002 * vdd:
                raise RuntimeError(f"{name} {corner}: {out} not back low at window end (load {load}, v={vend})")
            for key in ("dr", "df", "sr", "sf", "e", "l", "q"):
                if r.get(f"{key}{e}_{k}") is None:
                    raise RuntimeError(f"{name} {corner}: measure {key}{e}_{k} failed (see build/sim/{name})")
            energy = -vdd * r[f"e{e}_{k}"] + vdd * r[f"l{e}_{k}"] * (tb - ta) * 1e-9 - load * 1e-12 * vdd * vdd
            res["dr"][e][k] = r[f"dr{e}_{k}"] * 1e9
            res["df"][e][k] = r[f"df{e}_{k}"] * 1e9
            res["tr"][e][k] = r[f"sr{e}_{k}"] * 1e9
            res["tf"][e][k] = r[f"sf{e}_{k}"] * 1e9
            res["e"][e][k] = energy * 1e12
            res["c"][e][k] = abs(r[f"q{e}_{k}"]) / vdd * 1e12
    return res


LEAK_NS = 20000   # leakage transient: the flop's floating nodes settle in microseconds (8-10 ns read
                  # up to 70x the settled current at tt; 20 us is within 2 % of 100 us)


def leak_task(cell_name, corner, view, grid):
    """Supply current of every state (combinational: input vectors; flop: CLK, D, Q), averaged
    over the last 2 us of a 20 us transient."""
    _, vdd, _ = spice.CORNERS[corner]
    path = view
    plist = ports(path, cell_name)
    cell = load_cell(str(ROOT / "cells" / cell_name))
    lines, meas, states = [f".include {path}"], [], []
    if is_flop(cell):
        full = 0.05
        for k, (c, d, q) in enumerate([(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]):
            states.append({"CLK": c, "D": d, "Q": q})
            clk = [(0.0, (1 - c) * vdd)]
            ramp_points(clk, 1.0, full, (1 - c) * vdd, c * vdd)
            dat = [(0.0, q * vdd)]
            ramp_points(dat, 3.0, full, q * vdd, d * vdd)
            lines += [instance(cell_name, plist, k), f"vdd_{k} vdd_{k} 0 {vdd}",
                      f"vclk_{k} clk_{k} 0 {pwl(clk)}", f"vd_{k} d_{k} 0 {pwl(dat)}"]
            meas += [f".meas tran i_{k} AVG i(vdd_{k}) FROM={LEAK_NS - 2000}n TO={LEAK_NS}n",
                     f".meas tran q_{k} FIND v(q_{k}) AT={LEAK_NS}n"]
    else:
        n = len(cell.inputs)
        for k in range(2 ** n):
            st = {p: (k >> (n - 1 - j)) & 1 for j, p in enumerate(cell.inputs)}
            states.append(st)
            lines += [instance(cell_name, plist, k, {p: ("VDD" if v else "0") for p, v in st.items()}),
                      f"vdd_{k} vdd_{k} 0 {vdd}"]
            meas.append(f".meas tran i_{k} AVG i(vdd_{k}) FROM={LEAK_NS - 2000}n TO={LEAK_NS}n")
    body = "\n".join(lines + meas + [f".tran 1n {LEAK_NS}n 0 {LEAK_NS // 100}n"])
    r = run(body, corner, f"liberty/{cell_name}/leakage")
    out = []
    for k, st in enumerate(states):
        if "Q" in st and abs(r[f"q_{k}"] - st["Q"] * vdd) > 0.1 * vdd:
            raise RuntimeError(f"{cell_name} {corner}: leakage state {st} not reached (Q={r[f'q_{k}']})")
        out.append((st, -r[f"i_{k}"] * vdd * 1e12))   # pW
    return out


# ---- double-edge flop ----------------------------------------------------------------------------

def flop_period(full):
    """Clock phase of the setup/hold/mpw runs (light load: Q settles within a few 100 ps)."""
    return 2 * full + 3.0


# D value captured at each edge of the CLK->Q run; CLK starts low, edge 0 rises.
#   edge: 0 r, 1 f (init 0), 2 r (none), 3 f (Q rise), 4 r (Q fall), 5 f (none), 6 r (Q rise),
#   7 f (Q fall), 8 r (none).  Edge 0 starts from ngspice's DC operating point, a state of the
#   dynamic nodes that clocking never produces: dvt_cbsip_1 at ff, 0.33 ns CLK, 1 fF kept Q = 1
#   there, while the same rising edge with Q 1 -> 0 from a clocked state (edge 4) captures.  So
#   Q is checked from edge 1 on, and every arc is measured from a clocked state.
CLKQ_D = [0, 0, 0, 1, 0, 0, 1, 0, 0]
CLKQ_FROM = 1                              # the first edge whose Q is checked
CLKQ_EDGES = {3: ("falling_edge", "rise"), 4: ("rising_edge", "fall"), 6: ("rising_edge", "rise"),
              7: ("falling_edge", "fall")}
CLKQ_PASSIVE = {5: "fall", 8: "rise"}     # CLK edges without a Q change


def clkq_task(cell_name, corner, view, si, grid):
    _, vdd, _ = spice.CORNERS[corner]
    path = view
    plist = ports(path, cell_name)
    slew = grid["slews"][si]
    full = slew / 0.6
    H = settle_ns(corner) + 2 * full + 2.0     # clock window (edge to D event) = settle + full + 0.5
    t0 = 1.0 + full / 2
    edges = [t0 + n * H for n in range(len(CLKQ_D))]
    d_at = lambda te: te + H - full - 1.5     # D 50 %: its ramp ends 1.5 ns before the next clock ramp
    stop = edges[-1] + H
    clk, dat = [(0.0, 0.0)], [(0.0, CLKQ_D[0] * vdd)]
    level, dlevel = 0.0, CLKQ_D[0] * vdd
    devents = []
    for n, te in enumerate(edges):
        ramp_points(clk, te, full, level, vdd - level)
        level = vdd - level
        if n + 1 < len(CLKQ_D) and CLKQ_D[n + 1] * vdd != dlevel:
            td = d_at(te)
            ramp_points(dat, td, full, dlevel, CLKQ_D[n + 1] * vdd)
            dlevel = CLKQ_D[n + 1] * vdd
            devents.append((n, td, "rise" if dlevel > 0 else "fall"))
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines, meas = [f".include {path}"], []
    # windows: clock edge n: [te - full/2, d_at(te) - full/2); D event after edge n: [td - full/2, next edge - full/2)
    for k, load in enumerate(grid["loads"][:1]):        # instance 0; run_loads gives it every load
        lines += [instance(cell_name, plist, k), f"vdd_{k} vdd_{k} 0 {vdd}", f"vclk_{k} clk_{k} 0 {pwl(clk)}",
                  f"vd_{k} d_{k} 0 {pwl(dat)}", f"cl_{k} q_{k} 0 {load}p"]
        q = f"v(q_{k})"
        for n, te in enumerate(edges):
            ta, tb = te - full / 2, d_at(te) - full / 2
            cdir = "RISE" if n % 2 == 0 else "FALL"
            meas += [f".meas tran e{n}_{k} INTEG i(vdd_{k}) FROM={ns(ta)} TO={ns(tb)}",
                     f".meas tran l{n}_{k} INTEG i(vdd_{k}) FROM={ns(tb - LEAK_WIN)} TO={ns(tb)}",
                     f".meas tran c{n}_{k} INTEG i(vclk_{k}) FROM={ns(ta)} TO={ns(ta + full)}",
                     f".meas tran v{n}_{k} FIND {q} AT={ns(tb)}"]
            if n in CLKQ_EDGES:
                qd = CLKQ_EDGES[n][1].upper()
                meas += [f".meas tran d{n}_{k} TRIG v(clk_{k}) VAL={h} {cdir}=1 TD={ns(ta)} TARG {q} VAL={h} {qd}=1 TD={ns(ta)}",
                         f".meas tran s{n}_{k} TRIG {q} VAL={lo if qd == 'RISE' else hi} {qd}=1 TD={ns(ta)} "
                         f"TARG {q} VAL={hi if qd == 'RISE' else lo} {qd}=1 TD={ns(ta)}"]
        for n, td, ddir in devents:
            ta, tb = td - full / 2, edges[n + 1] - full / 2
            meas += [f".meas tran de{n}_{k} INTEG i(vdd_{k}) FROM={ns(ta)} TO={ns(tb)}",
                     f".meas tran dl{n}_{k} INTEG i(vdd_{k}) FROM={ns(tb - LEAK_WIN)} TO={ns(tb)}",
                     f".meas tran dq{n}_{k} INTEG i(vd_{k}) FROM={ns(ta)} TO={ns(ta + full)}"]
    name = f"liberty/{cell_name}/clkq_s{si}"
    r = run_loads(lines, meas, grid["loads"], corner, name, stop)
    wrong = [(n, k, r[f"v{n}_{k}"]) for n in range(CLKQ_FROM, len(edges)) for k in range(7)
             if r[f"v{n}_{k}"] is None or abs(r[f"v{n}_{k}"] - CLKQ_D[n] * vdd) > 0.5 * vdd]
    if wrong:       # the flop does not work at this CLK transition (flop_region leaves it out)
        n, k, v = wrong[0]
        return {"fail": f"{name} {corner}: Q={v} V after edge {n} (load {k}), expected {CLKQ_D[n]}; "
                        f"{len(wrong)} of {7 * (len(edges) - CLKQ_FROM)} wrong"}
    bad = sorted(k for k, v in r.items() if v is None)
    if bad:
        raise RuntimeError(f"{name} {corner}: measures failed: {bad[:8]}")
    res = {"d": {}, "t": {}, "e_q": {"rise": [], "fall": []}, "e_clk": {}, "e_d": {}, "c_clk": {}, "c_d": {}}
    qval = 0
    for n in range(CLKQ_FROM, len(edges)):
        qval = CLKQ_D[n]
        for k in range(7):
            v = r[f"v{n}_{k}"]
            if abs(v - qval * vdd) > 0.002 * vdd:
                raise RuntimeError(f"{name} {corner}: Q={v:.3f} V after edge {n} (load {k}), expected {qval}")
    for k, load in enumerate(grid["loads"]):
        qrise = {}
        for n, (ttype, qd) in CLKQ_EDGES.items():
            res["d"][f"{ttype}/{qd}/{k}"] = r[f"d{n}_{k}"] * 1e9
            res["t"][f"{ttype}/{qd}/{k}"] = r[f"s{n}_{k}"] * 1e9
            e = (-vdd * r[f"e{n}_{k}"] + vdd * r[f"l{n}_{k}"] * (d_at(edges[n]) - edges[n]) * 1e-9) * 1e12
            if qd == "rise":
                e -= load * vdd * vdd
            qrise.setdefault(qd, []).append(e)
        for qd in ("rise", "fall"):
            res["e_q"][qd].append(sum(qrise[qd]) / len(qrise[qd]))
        for n, cd in CLKQ_PASSIVE.items():
            res["e_clk"][f"{cd}/{k}"] = (-vdd * r[f"e{n}_{k}"]
                                         + vdd * r[f"l{n}_{k}"] * (d_at(edges[n]) - edges[n]) * 1e-9) * 1e12
            res["c_clk"][f"{cd}/{k}"] = abs(r[f"c{n}_{k}"]) / vdd * 1e12
        for n, td, ddir in devents:
            tb = edges[n + 1] - full / 2
            ta = td - full / 2
            res["e_d"].setdefault(ddir, {})[str(k)] = (-vdd * r[f"de{n}_{k}"] + vdd * r[f"dl{n}_{k}"] * (tb - ta) * 1e-9) * 1e12
            res["c_d"].setdefault(ddir, {})[str(k)] = abs(r[f"dq{n}_{k}"]) / vdd * 1e12
    return res


# ---- tasks ---------------------------------------------------------------------------------------

def task_list(cells, corners, views, grids):
    from .constraint import constraint_table_task, mpw_table_task
    tasks = []
    for corner in corners:
        g = grids[corner]
        for name in cells:
            cell = load_cell(str(ROOT / "cells" / name))
            view = views[name][0]
            tasks.append(("leak", corner, name, (), leak_task, (name, corner, view, g)))
            kind = cell_kind(name, cell)
            if kind == "flop":
                for si in range(len(g["slews"])):
                    tasks.append(("clkq", corner, name, (si,), clkq_task, (name, corner, view, si, g)))
                for ck in ("setup", "hold"):
                    for ce in ("rise", "fall"):
                        for dd in ("rise", "fall"):
                            tasks.append((ck, corner, name, (ce, dd), constraint_table_task,
                                          (name, corner, view, ck, ce, dd, g)))
                for ce in ("rise", "fall"):
                    tasks.append(("mpw", corner, name, (ce,), mpw_table_task, (name, corner, view, ce, g)))
            elif kind == "pulse":
                for o in cell.outputs:
                    for si in range(len(g["slews"])):
                        tasks.append(("pulse", corner, name, (o, si), pulse_task, (name, corner, view, o, si, g)))
            else:
                for o, i, st, sense in arcs(cell):
                    for si in range(len(g["slews"])):
                        tasks.append(("comb", corner, name, (o, i, when_text(st), sense, si), comb_task,
                                      (name, corner, view, o, i, st, sense, si, g)))
    # longest first: the constraint tables (16 points each), then the rest
    order = {"setup": 0, "hold": 0, "mpw": 1, "clkq": 1, "pulse": 2, "comb": 2, "leak": 3}
    tasks.sort(key=lambda t: order[t[0]])
    return tasks


_ENV_KEY = None


def _env_key():
    """What every run depends on besides the deck: ngspice's version, the kit's model files,
    .spiceinit and OSDI modules, and dovetick/spice.py (deck header, corners)."""
    global _ENV_KEY
    if _ENV_KEY is None:
        import hashlib
        import subprocess
        h = hashlib.sha256()
        h.update(subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.encode())
        files = sorted((spice.KIT / "libs.tech/ngspice/models").glob("*moslv*")) + [spice.SPICEINIT] + \
            sorted((spice.KIT / "libs.tech/ngspice/osdi").glob("*.osdi")) + [pathlib.Path(spice.__file__)]
        for f in files:
            h.update(f.name.encode())
            h.update(f.read_bytes())
        _ENV_KEY = h.hexdigest()
    return _ENV_KEY


def _dependencies(fn):
    """{name: source or repr} of everything `fn` can reach by name: functions and classes of the
    dovetick package (recursively, through their own module's names) and the constants they
    read.  Other modules (spice, the kit, ngspice) are covered by _env_key."""
    import inspect
    import types
    out, todo = {}, [fn]
    while todo:
        f = todo.pop()
        codes, names = [f.__code__] if hasattr(f, "__code__") else [], set()
        if inspect.isclass(f):
            codes = [m.__code__ for m in vars(f).values() if hasattr(m, "__code__")]
        while codes:
            c = codes.pop()
            names |= set(c.co_names)
            codes += [k for k in c.co_consts if isinstance(k, types.CodeType)]
        glob = sys.modules[f.__module__].__dict__
        for n in sorted(names):
            key = f"{f.__module__}.{n}"
            if key in out or n not in glob:
                continue
            v = glob[n]
            if isinstance(v, types.ModuleType):
                continue
            if (inspect.isfunction(v) or inspect.isclass(v)) and getattr(v, "__module__", "").startswith("dovetick"):
                out[key] = inspect.getsource(v)
                todo.append(v)
            elif not callable(v):
                out[key] = repr(v)
    return out


def _cache_key(fn, args):
    """Hash of everything a task's result depends on: the task function's code and everything
    it reaches (_dependencies: functions, classes and constants), the arguments (grid
    included), the netlist text the task simulates, the kit models, ngspice and
    dovetick/spice.py (_env_key)."""
    import hashlib
    import inspect
    h = hashlib.sha256()
    h.update(inspect.getsource(fn).encode())
    h.update(json.dumps(_dependencies(fn), sort_keys=True).encode())
    h.update(_env_key().encode())
    h.update(fn.__name__.encode())
    h.update(json.dumps(args, sort_keys=True, default=str).encode())
    for a in args:
        if isinstance(a, str) and a.endswith(".spice"):
            h.update(open(a, "rb").read())     # the canonical netlist holds the whole cell
    return h.hexdigest()


def _children_cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _call(fn, args, cache_file):
    """Run one task, or return its cached result when nothing it depends on changed.
    Returns (result, wall s, ngspice CPU s, from cache)."""
    key = _cache_key(fn, args) if cache_file else None
    if cache_file and os.path.exists(cache_file):
        try:
            c = json.load(open(cache_file))
            if c.get("key") == key:
                return c["result"], 0.0, 0.0, True
        except (OSError, ValueError):
            pass
    t, cpu = time.time(), _children_cpu()
    res = fn(*args)
    t, cpu = time.time() - t, _children_cpu() - cpu
    if cache_file:
        os.makedirs(os.path.dirname(cache_file), exist_ok=True)
        tmp = cache_file + ".tmp"
        with open(tmp, "w") as f:
            json.dump({"key": key, "result": res}, f)
        os.replace(tmp, cache_file)
    return res, t, cpu, False


def _store(slot, kind, key, res):
    """Put one task's result into the per-cell raw record."""
    if kind == "leak":
        slot["leak"] = res
    elif kind in ("setup", "hold"):
        for point, r in res.items():
            slot[kind]["|".join(str(x) for x in key) + "|" + point] = r
    elif kind == "mpw":
        for point, r in res.items():
            slot[kind][f"{key[0]}|{point.split('|')[1]}"] = r
    else:
        slot[kind]["|".join(str(x) for x in key)] = res


def characterise(cells, corners, view, jobs, cache=True, kinds=None):
    """Run the tasks of `cells` at `corners` (only those of `kinds`, e.g. {"clkq", "leak"}, if
    given) in one pool; returns ({corner: raw}, wall s, tasks, tasks from the cache, ngspice CPU s
    by task kind)."""
    grids = {c: kit_grid(c) for c in corners}
    views = resolve_views(cells, view)
    for n in cells:
        print(f"liberty: {n}: {views[n][1]}", flush=True)
    tasks = [t for t in task_list(cells, corners, views, grids) if kinds is None or t[0] in kinds]
    raw = {c: {"grid": grids[c], "views": {n: views[n][1] for n in cells},
               "cells": {n: {"comb": {}, "pulse": {}, "clkq": {}, "setup": {}, "hold": {}, "mpw": {}, "leak": None}
                         for n in cells}}
           for c in corners}
    t0 = time.time()
    print(f"liberty: {len(tasks)} tasks, {len(cells)} cells x {len(corners)} corners, {jobs} workers", flush=True)
    errors = []
    cached = 0
    cpu_total, cpu_kind = 0.0, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {}
        for t in tasks:
            cfile = str(RAW_DIR / "cache" / t[1] / t[2] / (t[0] + "_" + "_".join(str(x) for x in t[3]) + ".json"))
            futs[pool.submit(_call, t[4], t[5], cfile if cache else None)] = t
        for n, fut in enumerate(as_completed(futs), 1):
            kind, corner, name, key, _, _ = futs[fut]
            try:
                res, dt, dcpu, hit = fut.result()
                cached += hit
                cpu_total += dcpu
                cpu_kind[kind] = cpu_kind.get(kind, 0.0) + dcpu
            except Exception as e:  # noqa: BLE001 - report every failure, then stop
                errors.append(f"{kind} {corner} {name} {key}: {e}")
                print(f"[{n}/{len(tasks)}] FAILED {kind} {corner} {name} {key}: {e}", flush=True)
                continue
            _store(raw[corner]["cells"][name], kind, key, res)
            if n % 20 == 0 or n == len(tasks) or kind in ("setup", "hold", "mpw"):
                print(f"[{n}/{len(tasks)}] {time.time() - t0:.0f} s, ngspice CPU {cpu_total:.0f} s ({cached} from "
                      f"cache)  last: {kind} {corner} {name} {key} ({dt:.1f} s, CPU {dcpu:.1f} s)", flush=True)
    if errors:
        raise RuntimeError(f"{len(errors)} characterisation task(s) failed (the others are cached in "
                           f"build/lib/cache):\n" + "\n".join(errors[:20]))
    print("liberty: ngspice CPU s by task kind: " + ", ".join(f"{k} {v:.0f}" for k, v in sorted(cpu_kind.items())),
          flush=True)
    return raw, time.time() - t0, len(tasks), cached, cpu_kind
