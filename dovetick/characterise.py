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

Combinational cells: one transient per (arc, input transition) holds all seven loads as seven
DUT instances, each with its own supply source; the arc's input rises then falls (output rise
and fall).  Arcs: every input and every state of the other inputs that makes the output depend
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
  CLK->Q: one transient per CLK transition with the seven loads; D (same transition) changes
          once per phase, its ramp ending 1.5 ns before the next clock ramp (Q has settled by
          then).  Two edges set Q to 0 (the first starts from the DC operating point and is
          not checked); then edges rise/fall with Q rising, falling and not changing, so one
          run gives both arcs, Q internal power (average of the two clock edges), the CLK passive power
          (edges without a Q change) and the D passive power (D edges between clock edges).
  setup / hold: a fast CLK edge (INIT_FULL) sets Q to the value the tested edge (opposite
          direction, grid transition) must replace.  An instance passes when Q ends at the
          captured value and the CLK(50 %) -> Q(50 %, last crossing) delay is at most 1.10 x
          the delay of a reference instance in the same run whose D changed half a clock
          phase (max(transition) + 1.5 ns) before the edge (10 % CLK->Q push-out).  Setup =
          smallest D-before-CLK time (50 %-50 %) that passes (negative: D after CLK); hold =
          smallest D-after-CLK time of the next D change that passes.  The value written is
          the passing end of a bracket (largest failing, smallest passing tested value) at
          most RES_NS = 3 ps wide (constraint_search: parallel instances per run, the first
          level seeded from the table's solved neighbours, then levels placed by interpolating
          CLK->Q / reference to 1.10).  Q load: CONSTRAINT_LOAD pF.
  min_pulse_width: D held at the value Q does not have; a CLK pulse (high: rise then fall;
          low: fall then rise) of width w (50 %-50 %); passes when Q takes D with at most 10 %
          push-out of its delay after the first edge (reference: a pulse half a phase wide)
          and keeps it.  rise_constraint = high pulse, fall_constraint = low pulse.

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
import math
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
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
RAW_DIR = ROOT / "build/lib"
TEMPLATES = ("TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4",
             "passive_POWER_7x1ds1")
PUSHOUT = 1.10             # setup/hold/mpw criterion: CLK->Q at most 10 % over its reference
CONSTRAINT_LOAD = 0.0234   # pF on Q for setup/hold/mpw (grid load index 1)
# Setup/hold/mpw search (see constraint_search): seeded levels, final bracket RES_NS
FIRST_LEVEL = 12           # instances of the unseeded first level over the whole range
SEED_HALF, SEED_N = 0.1, 6 # seeded first level: seed +- 0.1 ns, 6 instances (40 ps apart); a seed
PLANE_HALF, PLANE_N = 0.03, 5   # from three neighbours (a plane): +- 30 ps, 5 instances (15 ps apart)
REFINE_N = 4               # instances of a refining level (RES_NS / 3 apart)
UNIFORM_N = 13             # instances of a uniform level (a 40 ps bracket to 2.9 ps)
MAX_RUNS = 12              # runs per table point at most (else an error)
RES_NS = 0.003             # the value is the passing end of a bracket at most 3 ps wide
INIT_FULL = 0.0186 / 0.6   # the init CLK edge of a constraint run: the grid's fastest transition
INIT_SETTLE = 1.0          # ns from the init edge to the first D event (Q is checked there)
Q_SETTLE = {"tt": 1.0, "ff": 1.0, "ss": 2.0}   # ns after the last tested event to the end of a
                           # constraint run (each run checks it exceeds 1.1 x CLK->Q + 0.5 ns)
MPW_D_FULL = 0.1 / 0.6     # D ramp of the min_pulse_width runs
# Time step: ngspice's own local-error control with tight tolerances instead of a tiny fixed
# maximum step.  Measured during development (a 1 ps maximum-step variant of these decks, not
# kept): delays/slews/energies/charges within 0.3 % at a quarter to an eighth of the run time.
# What make test keeps of it: dovetick.libcheck re-simulates one arc per cell and corner with its
# own deck (1 ps print step, 5 ps maximum step, default tolerances) against the table.
TRAN_OPTIONS = ".options reltol=1e-6 trtol=1"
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


def pwl(points):
    """points [(t_ns, V)] -> PWL(...) text; drops repeats in time."""
    pts, last = [], None
    for t, v in points:
        if last is not None and t <= last + 1e-7:
            t = last + 1e-6
        pts.append(f"{ns(t)} {v:.6g}")
        last = t
    return "PWL(" + " ".join(pts) + ")"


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


def tran(stop, constraint=False):
    """Transient to `stop` ns (plus two maximum steps: a measure ending at `stop` failed when the
    run ended 50 ps later) under TRAN_OPTIONS with maximum step TMAX_NS, or for the setup/hold/
    mpw runs under CONSTRAINT_OPTIONS with CONSTRAINT_TMAX_NS."""
    opts, tmax = (CONSTRAINT_OPTIONS, CONSTRAINT_TMAX_NS) if constraint else (TRAN_OPTIONS, TMAX_NS)
    return f"{opts}\n.tran {ns(tmax)} {ns(stop + 2 * tmax)} 0 {ns(tmax)}"


LEAK_WIN = 0.5   # ns: the supply current at the end of a window (leakage): INTEG over the last
                 # LEAK_WIN, divided by it (ngspice's AVG failed "out of interval" near the run's end)


def run(body, corner, name):
    """spice.run; measures named l<..> or dl<..> (INTEG over LEAK_WIN) become average currents.
    A run whose only complaint is a singular matrix in the operating point that ngspice's gmin
    stepping then solved (dvt_spgff_1 at ss: its dynamic nodes float in DC) is accepted."""
    try:
        res = spice.run(body, corner=corner, name=name, strict=False)
    except spice.SpiceError as e:
        res = _recovered_op(e, body, corner, name)
    for k, v in res.items():
        if v is not None and re.match(r"d?l\d", k):
            res[k] = v / (LEAK_WIN * 1e-9)
    return res


def _recovered_op(err, body, corner, name):
    log = (spice.SIM_DIR / name / corner / "bench.log").read_text()
    bad = [l for l in log.splitlines()
           if (re.match(r"\s*(Error|error:|Fatal)", l) and "measure" not in l) or "fatal error" in l.lower()
           or "singular matrix" in l.lower() or "timestep too small" in l.lower()]
    op_end = log.find("gmin stepping completed")
    if (not bad or "rc=0" not in str(err) or op_end < 0
            or any("singular matrix" not in l.lower() or log.find(l) > op_end for l in bad)):
        raise err
    res = spice.parse_measures(log)
    res.update({n.lower(): None for a, b in spice._FAILED.findall(log) for n in [a or b]})
    wanted = spice._declared_measures(body)
    missing = [n for n in wanted if n not in res]
    if missing:
        raise spice.SpiceError(f"{name}: measure(s) missing from output: {', '.join(missing)}")
    return {k: res[k] for k in wanted}


# ---- combinational -------------------------------------------------------------------------------

def settle_ns(corner):
    return 15.0 if corner == "ss" else 10.0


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
    for k, load in enumerate(grid["loads"]):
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
    body = "\n".join(lines + meas + [tran(stop)])
    name = f"liberty/{cell_name}/{out}_{pin}_{when_text(state) or 'all'}_s{si}"
    r = run(body, corner, name)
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
    for k, load in enumerate(grid["loads"]):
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
    r = run("\n".join(lines + meas + [tran(stop)]), corner, name)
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
    for k, load in enumerate(grid["loads"]):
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
    body = "\n".join(lines + meas + [tran(stop)])
    name = f"liberty/{cell_name}/clkq_s{si}"
    r = run(body, corner, name)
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


def _constraint_deck(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, values, vdd):
    """One run: instance 0 is the reference, instances 1.. test `values` (ns).
    kind setup/hold: cedge = tested CLK edge 'rise'/'fall', ddir = D transition 'rise'/'fall'.
    kind mpw: cedge = 'rise' (high pulse) / 'fall' (low pulse); ddir unused.
    Timeline: one fast CLK edge (INIT_FULL) sets Q to the value the tested edge must replace;
    INIT_SETTLE later the first D event begins (Q is checked there: `vi_k`); the tested edge
    follows; the run stops Q_SETTLE after the last tested event.  The reference keeps the old
    definition: D (or the pulse width) half a clock phase, max(full) + 1.5 ns, from the edge.
    Returns (deck body, tested values with None/width for the reference, captured value (0/1),
    the tested edge's 50 % time, stop time)."""
    path = view
    plist = ports(path, cell_name)
    half = flop_period(max(d_full, c_full)) / 2       # reference distance (old: H/2)
    hv = vdd / 2
    tA = 0.1 + INIT_FULL / 2
    lines, meas = [f".include {path}"], []
    settle = Q_SETTLE[corner]
    if kind == "mpw":
        up = cedge == "rise"
        c0 = 0.0 if up else vdd                      # level before the pulse
        cap = vdd if up else 0.0                      # captured value (D held there), Q starts at the other
        tests = [half] + list(values)                 # reference: a pulse of half a phase
        t_d = tA + INIT_FULL / 2 + INIT_SETTLE + d_full / 2     # D 50 %: 1-cap -> cap
        t_pulse = t_d + half                          # first pulse edge 50 %
        stop = t_pulse + max(tests) + c_full / 2 + settle
        for k, w in enumerate(tests):
            clk = [(0.0, vdd - c0)]
            ramp_points(clk, tA, INIT_FULL, vdd - c0, c0)
            # pulse of width w between 50 % points: a triangle when w < c_full
            a = t_pulse
            clk.append((a - c_full / 2, c0))
            if w >= c_full:
                clk += [(a + c_full / 2, vdd - c0), (a + w - c_full / 2, vdd - c0), (a + w + c_full / 2, c0)]
            else:
                peak = 0.5 + w / (2 * c_full)
                clk += [(a + w / 2, c0 + (vdd - 2 * c0) * peak), (a + w + c_full / 2, c0)]
            dat = [(0.0, vdd - cap)]
            ramp_points(dat, t_d, d_full, vdd - cap, cap)
            lines += [instance(cell_name, plist, k), f"vdd_{k} vdd_{k} 0 {vdd}",
                      f"vclk_{k} clk_{k} 0 {pwl(clk)}", f"vd_{k} d_{k} 0 {pwl(dat)}",
                      f"cl_{k} q_{k} 0 {CONSTRAINT_LOAD}p"]
            first = "RISE" if up else "FALL"
            meas += [f".meas tran d_{k} TRIG v(clk_{k}) VAL={hv} {first}=1 TD={ns(t_pulse - c_full)} "
                     f"TARG v(q_{k}) VAL={hv} CROSS=LAST TD={ns(t_pulse - c_full)}",
                     f".meas tran vi_{k} FIND v(q_{k}) AT={ns(t_d - d_full / 2)}",
                     f".meas tran v_{k} FIND v(q_{k}) AT={ns(stop)}"]
        return "\n".join(lines + meas + [tran(stop, constraint=True)]), tests, int(cap > 0), t_pulse, stop
    # setup / hold
    up = cedge == "rise"
    c_start = vdd if up else 0.0                      # edge A (init) is opposite to the tested edge
    v = 1 if ddir == "rise" else 0                    # setup: captured value = D after its transition
    cap = v if kind == "setup" else 1 - v             # hold: captured value is the one D leaves
    tests = [None] + list(values)
    # earliest D event: the reference's (or a setup value beyond it)
    first = max([half] + (list(values) if kind == "setup" else []))
    t1 = tA + INIT_FULL / 2 + INIT_SETTLE + first + d_full / 2
    last = c_full / 2 if kind == "setup" else max([c_full / 2] + [x + d_full / 2 for x in values])
    stop = t1 + last + settle
    for k, x in enumerate(tests):
        clk = [(0.0, c_start)]
        ramp_points(clk, tA, INIT_FULL, c_start, vdd - c_start)
        ramp_points(clk, t1, c_full, vdd - c_start, c_start)
        dat = [(0.0, (1 - cap) * vdd)]
        if kind == "setup":
            ramp_points(dat, t1 - (half if x is None else x), d_full, (1 - cap) * vdd, cap * vdd)
        else:
            ramp_points(dat, t1 - half, d_full, (1 - cap) * vdd, cap * vdd)
            if x is not None:
                ramp_points(dat, t1 + x, d_full, cap * vdd, (1 - cap) * vdd)
        lines += [instance(cell_name, plist, k), f"vdd_{k} vdd_{k} 0 {vdd}",
                  f"vclk_{k} clk_{k} 0 {pwl(clk)}", f"vd_{k} d_{k} 0 {pwl(dat)}",
                  f"cl_{k} q_{k} 0 {CONSTRAINT_LOAD}p"]
        cdir = "RISE" if up else "FALL"
        meas += [f".meas tran d_{k} TRIG v(clk_{k}) VAL={hv} {cdir}=1 TD={ns(t1 - c_full)} "
                 f"TARG v(q_{k}) VAL={hv} CROSS=LAST TD={ns(t1 - c_full)}",
                 f".meas tran vi_{k} FIND v(q_{k}) AT={ns(t1 - first - d_full / 2)}",
                 f".meas tran v_{k} FIND v(q_{k}) AT={ns(stop)}"]
    return "\n".join(lines + meas + [tran(stop, constraint=True)]), tests, cap, t1, stop


class CaptureError(RuntimeError):
    """The reference instance (D half a phase before the edge) did not capture."""


def _constraint_run(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, values, vdd, name):
    """Simulate one level; returns ([(pass, CLK->Q / reference or None) per value], reference
    CLK->Q in ns)."""
    body, tests, cap, t_edge, stop = _constraint_deck(cell_name, corner, view, kind, cedge, ddir,
                                                      d_full, c_full, values, vdd)
    r = run(body, corner, name)
    for k in range(len(tests)):
        vi = r.get(f"vi_{k}")
        if vi is None or abs(vi - (1 - cap) * vdd) > 0.1 * vdd:
            raise RuntimeError(f"{name} {corner}: instance {k}: Q={vi} V after the init edge, expected "
                               f"{1 - cap} (see build/sim/{name})")
    ref = r.get("d_0")
    if ref is None or abs(r["v_0"] - cap * vdd) > 0.1 * vdd:
        raise CaptureError(f"{name} {corner}: the reference instance did not capture (see build/sim/{name})")
    if t_edge + PUSHOUT * ref * 1e9 + 0.5 > stop:
        raise RuntimeError(f"{name} {corner}: the run stops less than 0.5 ns after the latest passing "
                           f"Q edge ({PUSHOUT:g} x {ref * 1e9:.3f} ns): raise Q_SETTLE")
    out = []
    for k in range(1, len(tests)):
        d, vend = r.get(f"d_{k}"), r.get(f"v_{k}")
        captured = d is not None and vend is not None and abs(vend - cap * vdd) < 0.1 * vdd
        out.append((captured and d <= PUSHOUT * ref, d / ref if captured else None))
    return out, ref * 1e9


def _grid(a, b, n):
    return [a + (b - a) * j / (n - 1) for j in range(n)]


def constraint_search(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, lo, hi, seed, tag, hard_lo=None):
    """Smallest passing value: the bottom of the pass region that reaches the largest tested
    value, to a bracket (largest failing, smallest passing tested value) at most RES_NS wide;
    the value written is its passing end.
    Bracketing: without a seed the first level spans [lo, hi] (FIRST_LEVEL instances); with one
    (predicted from solved neighbours) seed +- SEED_HALF (SEED_N instances; PLANE_HALF and PLANE_N
    for a seed from three neighbours), moving with doubling
    width until a fail lies below a pass.  Refining: the next values are REFINE_N instances RES_NS/3
    apart around the value where CLK->Q / reference crosses PUSHOUT, interpolated linearly
    between the bracket's ends, clipped into the bracket; a uniform level (UNIFORM_N) instead when
    the failing end did not capture (no ratio), after a level that did not narrow the bracket
    from both sides, or when the bracket is narrow."""
    _, vdd, _ = spice.CORNERS[corner]
    tested, trail = {}, []
    ref_ns = None

    def level(values):
        nonlocal ref_ns
        if len(trail) >= MAX_RUNS:
            raise RuntimeError(f"{cell_name} {corner} {tag}: no {RES_NS * 1000:g} ps bracket after {MAX_RUNS} runs: "
                               f"{sorted(tested.items())}")
        name = f"liberty/{cell_name}/{tag}_L{len(trail)}"
        res, ref_ns = _constraint_run(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, values, vdd, name)
        for x, (ok, ratio) in zip(values, res):
            tested[x] = (ok, ratio)
        trail.append([round(values[0], 4), round(values[-1], 4), len(values), sum(ok for ok, _ in res)])

    def bracket():
        xs = sorted(tested)
        if not tested[xs[-1]][0]:
            return xs[-1], None
        j = len(xs) - 1
        while j > 0 and tested[xs[j - 1]][0]:
            j -= 1
        return (xs[j - 1] if j > 0 else None), xs[j]

    if seed is None:
        level(_grid(lo, hi, FIRST_LEVEL))
    else:
        x, plane = seed
        half, n = (PLANE_HALF, PLANE_N) if plane else (SEED_HALF, SEED_N)
        x = min(max(x, lo + half), hi - half)
        level(_grid(x - half, x + half, n))
    width = 2 * (SEED_HALF if seed is None or not seed[1] else PLANE_HALF)
    while True:
        fail_x, pass_x = bracket()
        if pass_x is None:                                # the top fails: the boundary is above
            top = max(tested)
            if top >= hi - 1e-9:
                raise RuntimeError(f"{cell_name} {corner} {tag}: largest value {hi:.3f} ns fails: widen the range")
            width *= 2
            level(_grid(min(hi, top + width / (SEED_N - 1)), min(hi, top + width), SEED_N))
        elif fail_x is None:                              # everything passes: the boundary is below
            bottom = min(tested)
            if bottom <= lo + 1e-9 and hard_lo is not None and hard_lo < lo - 1e-9:
                lo = hard_lo                              # (hold: D may return before the edge)
            elif bottom <= lo + 1e-9:
                raise RuntimeError(f"{cell_name} {corner} {tag}: smallest value {lo:.3f} ns passes: widen the range")
            width *= 2
            level(_grid(max(lo, bottom - width), max(lo, bottom - width / (SEED_N - 1)), SEED_N))
        else:
            break
    missed = False
    while pass_x - fail_x > RES_NS + 1e-12:
        gap = pass_x - fail_x
        step = RES_NS / 3
        if gap <= (REFINE_N + 1) * step:
            values = [fail_x + gap * (j + 1) / (REFINE_N + 1) for j in range(REFINE_N)]
        elif missed or tested[fail_x][1] is None:         # no estimate: a uniform level
            n = min(UNIFORM_N, math.ceil(gap / RES_NS - 1e-9) - 1)
            values = [fail_x + gap * (j + 1) / (n + 1) for j in range(n)]
        else:
            rf, rp = tested[fail_x][1], tested[pass_x][1]
            if rf is not None and rf > rp:
                x_est = fail_x + gap * (rf - PUSHOUT) / (rf - rp)
            else:
                x_est = (fail_x + pass_x) / 2
            half = (REFINE_N - 1) / 2 * step
            c = min(max(x_est, fail_x + step + half), pass_x - step - half)
            values = [c - half + j * step for j in range(REFINE_N)]
        level(values)
        before = (fail_x, pass_x)
        fail_x, pass_x = bracket()
        if fail_x is None or pass_x is None:
            raise RuntimeError(f"{cell_name} {corner} {tag}: the pass region changed while refining: "
                               f"{sorted(tested.items())}")
        missed = not (before[0] < fail_x and pass_x < before[1])
    return {"value": pass_x, "ref_clkq": ref_ns, "runs": len(trail), "levels": trail}


def constraint_range(kind, d_full, c_full):
    """(lo, hi, hard_lo) in ns: the range of the unseeded first level and the limit below lo
    a search may still move to.  Setup: D 50 % before CLK 50 %; hold: the next D change after
    CLK (down to where it would overlap the reference's D ramp, half a phase before the edge);
    min pulse width."""
    if kind == "mpw":
        return 0.005, 2.0 + c_full, 0.005
    if kind == "setup":
        lo = -(2.0 + c_full / 2)
        return lo, 1.5 + d_full / 2 + c_full / 2, lo
    half = flop_period(max(d_full, c_full)) / 2
    return -(1.0 + d_full / 2), 2.5 + d_full / 2 + c_full / 2, -half + d_full + 0.05


def _predict(solved, di, ci, slews):
    """Seed (value, from a plane) of point (di, ci) from solved points: the plane through three
    neighbours, else a line along the row or column (linear in the transition), else the one
    neighbour; None without a solved neighbour."""
    v = lambda a, b: solved.get(f"{a}|{b}", {}).get("value")
    if v(di, ci - 1) is not None and v(di - 1, ci) is not None and v(di - 1, ci - 1) is not None:
        return v(di, ci - 1) + v(di - 1, ci) - v(di - 1, ci - 1), True
    for (a1, b1), (a2, b2), s0, s1, s2 in (((di, ci - 1), (di, ci - 2), slews[ci], slews[ci - 1], slews[ci - 2] if ci > 1 else 0),
                                          ((di - 1, ci), (di - 2, ci), slews[di], slews[di - 1], slews[di - 2] if di > 1 else 0)):
        if v(a1, b1) is not None and v(a2, b2) is not None:
            return v(a1, b1) + (v(a1, b1) - v(a2, b2)) * (s0 - s1) / (s1 - s2), False
        if v(a1, b1) is not None:
            return v(a1, b1), False
    return None


def clock_works(cell_name, corner, view, edges, c_full, owner):
    """True when the flop captures a 1 and a 0 (D settled half a phase before) on each CLK edge
    of `edges` with CLK transition c_full; else the reason.  (dvt_spgff_1 evaluates in a window
    a few gate delays long after each edge: a slow edge closes it, and precharge alone then
    looks like capturing a 0.)  `owner` (the calling task) names the run directory: the setup and
    hold tasks of one edge ask the same question in parallel, and one shared deck file was
    rewritten under a running ngspice ("incomplete or empty netlist")."""
    _, vdd, _ = spice.CORNERS[corner]
    for cedge in edges:
        for ddir in ("rise", "fall"):
            name = f"liberty/{cell_name}/{owner}_works_{cedge}_{ddir}_c{c_full:.4f}"
            try:
                _constraint_run(cell_name, corner, view, "setup", cedge, ddir, INIT_FULL, c_full, [], vdd, name)
            except CaptureError as e:
                return str(e)
    return True


def constraint_table_task(cell_name, corner, view, kind, cedge, ddir, grid):
    """Every point of one setup or hold table (4 D x 4 CLK transitions), in order; each point's
    search is seeded with the nearest solved point.  A CLK transition at which clock_works fails
    gets {"value": None, "why": ...} (see flop_region).  min_pulse_width: mpw_table_task."""
    out, works = {}, {}
    n = len(grid["cslews"])
    for di, ci in [(di, ci) for di in range(n) for ci in range(n)]:
        d_full, c_full = grid["cslews"][di] / 0.6, grid["cslews"][ci] / 0.6
        if ci not in works:
            works[ci] = clock_works(cell_name, corner, view, (cedge,), c_full, f"{kind}_{cedge}_{ddir}")
        if works[ci] is not True:
            out[f"{di}|{ci}"] = {"value": None, "why": works[ci]}
            continue
        seed = _predict(out, di, ci, grid["cslews"])
        lo, hi, hard_lo = constraint_range(kind, d_full, c_full)
        out[f"{di}|{ci}"] = constraint_search(cell_name, corner, view, kind, cedge, ddir, d_full, c_full,
                                              lo, hi, seed, f"{kind}_{cedge}_{ddir}_d{di}_c{ci}", hard_lo)
    return out


def mpw_table_task(cell_name, corner, view, cedge, grid):
    """min_pulse_width table of one pulse polarity: constraint_table_task's search per CLK
    transition, except that a width whose every tested value passes down to the smallest,
    constraint_range's 0.005 ns, is written as 0.005 ns with "bound": the flop takes a pulse
    that only just crosses 50 % (its clock input switches before 50 % on that edge), so 5 ps,
    measured to pass, bounds the 50 %-50 % minimum from above."""
    out = {}
    for ci in range(len(grid["mslews"])):
        d_full, c_full = MPW_D_FULL, grid["mslews"][ci] / 0.6
        key = f"0|{ci}"
        works = clock_works(cell_name, corner, view, ("rise", "fall"), c_full, f"mpw_{cedge}")
        if works is not True:
            out[key] = {"value": None, "why": works}
            continue
        lo, hi, hard_lo = constraint_range("mpw", d_full, c_full)
        try:
            out[key] = constraint_search(cell_name, corner, view, "mpw", cedge, None, d_full, c_full, lo, hi,
                                         _predict(out, 0, ci, grid["mslews"]), f"mpw_{cedge}_c{ci}", hard_lo)
        except RuntimeError as e:
            if f"smallest value {lo:.3f} ns passes" not in str(e):
                raise
            out[key] = {"value": lo, "bound": str(e)}
    return out


# ---- tasks ---------------------------------------------------------------------------------------

def task_list(cells, corners, views, grids):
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
    given) in one pool; returns ({corner: raw}, wall s, tasks, tasks from the cache)."""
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
    return raw, time.time() - t0, len(tasks), cached
