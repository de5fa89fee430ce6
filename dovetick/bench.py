"""Shared measurement benches: one deck builder for our cells and the kit's, used by the datasheets
(dovetick/datasheet.py) and by the per-cell checks that used to live in cells/*/bench_*.py.

    python -m dovetick.bench CELL [--schematic] [--corners tt,ss,ff] [--set DEV.w=UM ...]

runs the cell's check bench (truth table for combinational cells, capture sequence with retention
phases and held-node / pulse limits for flops; the clock cells have dovetick/clockcells.py) and
exits 1 on a failure.

Conventions, the same for every cell, ours (extracted netlist build/extract/<cell>/<cell>.spice, or
--schematic build/spice) and the kit's (its schematic SPICE netlist, libs.ref/sg13g2_stdcell/spice,
no wiring parasitics):
  * inputs: ideal PWL sources with RAMP (50 ps) 0-100 % ramps (comb_bench takes ramp=: dovetick/versus.py
    uses 0.1 ns 20-80 %); their 50 % point is the reference time of every delay; delays end at the
    output's 50 % crossing;
  * load: every measured output drives LOAD_INV (4) kit sg13g2_inv_1 through a 0 V ammeter, so the
    charge the load takes is measured in every run (check `load`);
  * supply: the cell under test sits on its own source `vdut_<tag>` at the corner's VDD, loads and
    drivers on the global VDD; energy = VDD x charge from that source over a window (all of it:
    switching, short-circuit and leakage in the window);
  * input capacitance: charge a pin draws from its source over the edge (ramp + 1 ns) / VDD, mean of
    the rising and falling edges (Miller charge included);
  * clock-pin energy (energy per data bit): VDD x the charge the CLK pin draws on its rising edges,
    which is what a CMOS clock driver takes from its supply (an ideal source gets the energy back on
    the falling edge, so its own V*I integral would say zero).

Setup / hold: parallel instances (Q loaded by CONSTRAINT_LOAD, 12 fF), each with its own D source,
share one CLK; per case (D rise / fall
x CLK rise / fall; the kit flop only CLK rise) an instance passes when Q ends at the new value and its
CLK (50 %) -> Q (50 %, last crossing) delay is at most PUSHOUT (1.10) x that of a reference instance
whose D changed 1 ns before the edge and stays.  SEARCH_LEVELS levels of SEARCH_N instances each
narrow the bracket between the largest failing and the smallest passing offset; the value given is
the smallest passing offset tested (resolution search_step(): 9.4 ps).

Faults for the tests (`fault=`): 'load-off' (load inverters not on the output), 'supply-shared' (the
cell on the global VDD, so its own source sees nothing), 'supply-low' (its source at 0.85 VDD).
`sanity()` names the check each one trips.
"""
import argparse
import itertools
import os
import random
import re
import sys

from . import spice
from .netlist import Cell, clock_nets, load_cell

# (one OpenMP thread per ngspice: spice.run writes `set num_threads=1` into the .spiceinit)

RAMP = 0.05          # ns, 0-100 % input ramps
HALF = 2.0           # ns, clock phase and combinational slot half
LOAD_INV = 4         # sg13g2_inv_1 on every measured output
STEP = "10p"         # transient step (KIT_NOTES: 10 ps moved delays < 1 %)
PUSHOUT = 1.10       # setup/hold criterion
SEARCH_N = 3         # instances per search level (setup and hold each)
SEARCH_LEVELS = 4    # resolution: range / (N - 1) / (N + 1) ** (LEVELS - 1)
SETUP_RANGE = (-0.6, 0.6)   # ns, D before CLK (pulsed flops at ss: setup -0.3, hold 0.6)
HOLD_RANGE = (-0.3, 0.9)    # ns, D after CLK
LEAK_NS = 20000.0    # leakage runs: hold each state this long, average over the last 10 %
                     # (20 us against 2 us moved the flop leakage at ss by < 4 %)
BIT_NS = 2.0         # energy per data bit: one bit every 2 ns (kit flop at 500 MHz, ours at 250 MHz)
BITS = 20            # bits per activity (10 %: 2 changes, 50 %: 10; the same stream for every flop)
ACTIVITIES = (0.10, 0.50)
LOAD_TEXT = f"{LOAD_INV} x sg13g2_inv_1"
SLEW_TEXT = f"ideal ramps, {RAMP * 1000:.0f} ps 0-100 %"

# the kit's nearest cell (the kit has no adder, 3-input XOR, clock-phase or pulse cell)
KIT_TWIN = {"cbsip": "sg13g2_dfrbp_1", "deff": "sg13g2_dfrbp_1", "epdeff": "sg13g2_dfrbp_1",
            "spgff": "sg13g2_dfrbp_1", "xor2": "sg13g2_xor2_1", "xor2pt": "sg13g2_xor2_1",
            "xnor2": "sg13g2_xnor2_1", "inv": "sg13g2_inv_1"}
# kit cells we measure: (inputs driven, outputs measured, tied pins, function)
KIT_CELLS = {
    "sg13g2_dfrbp_1": (["CLK", "D"], ["Q"], {"RESET_B": "VDD"},
                       "Q = D sampled on the rising edge of CLK (RESET_B tied high; Q_N unloaded)"),
    "sg13g2_xor2_1": (["A", "B"], ["X"], {}, "X = A ^ B"),
    "sg13g2_xnor2_1": (["A", "B"], ["Y"], {}, "Y = !(A ^ B)"),
    "sg13g2_inv_1": (["A"], ["Y"], {}, "Y = !A"),
}
FAULTS = ("load-off", "supply-shared", "supply-low")


class BenchError(RuntimeError):
    pass


def twin(name):
    return KIT_TWIN.get(name.split("_")[1]) if name.startswith("dvt_") else None


# ---- parts: a cell ready to be instantiated ------------------------------------------------------

class Part:
    """name, kind ('comb' | 'flop' | 'clock'), edges ('both' | 'rise', flops), inputs, outputs,
    ties {pin: net}, ports (subckt order), include (SPICE text), function, source (which netlist),
    cell (netlist.Cell: devices, for counts)."""

    def __init__(self, **kw):
        self.__dict__.update(kw)

    def exprs(self):
        """{output: expression} for combinational parts ('Y = expr; Z = expr')."""
        out = {}
        for part in self.function.split(";"):
            name, expr = [t.strip() for t in part.split("=", 1)]
            out[name] = expr
        return out


def _subckt_ports(path, name):
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == name:
                return t[2:]
    raise BenchError(f"{path}: no .subckt {name}")


def kit_cell(name):
    """A netlist.Cell of a kit cell's devices, read from the kit SPICE (for transistor counts)."""
    inputs, outputs, ties, function = KIT_CELLS[name]
    cell = Cell(name, inputs + list(ties), outputs, function)
    inside = False
    for line in open(spice.STDCELL_SPICE):
        t = line.split()
        if t[:2] == [".subckt", name]:
            inside = True
        elif inside and t and t[0].lower() == ".ends":
            break
        elif inside and t and t[0].upper().startswith("X"):
            d, g, s, b, model = t[1:6]
            w = float(re.search(r"\bw=([\d.]+)([un])", line).group(1)) * \
                (1 if re.search(r"\bw=[\d.]+u", line) else 1e-3)
            (cell.nmos if "nmos" in model else cell.pmos)(t[0][1:], d, g, s, w)
            cell.devices[-1].b = b
    if not cell.devices:
        raise BenchError(f"{spice.STDCELL_SPICE}: no devices for {name}")
    return cell


def extract_fresh(name):
    """Extract our cell now (dovetick.extract, under a second a cell): never an older extraction,
    whatever changed since (sticks, compiler, extractor).  An extraction with problems is an error."""
    from .extract import extract
    cwd = os.getcwd()
    os.chdir(spice.ROOT)
    try:
        r = extract(name)
    finally:
        os.chdir(cwd)
    if r["problems"]:
        raise BenchError(f"{name}: extraction problems: " + "; ".join(r["problems"]))
    return name


def _our_netlist(name, schematic):
    """Path of our cell's netlist: the extraction (extract_fresh makes it), or with schematic=True build/spice."""
    root = spice.ROOT / "build"
    if schematic:
        path = root / "spice" / f"{name}.spice"
        if not path.exists():
            raise BenchError(f"{path} missing: run make")
        return str(path), "schematic (build/spice)"
    path = root / "extract" / name / f"{name}.spice"
    if not path.exists():
        raise BenchError(f"{path} missing: run python -m dovetick.extract {name}")
    return str(path), "extracted (Magic devices + parasitic C)"


def part(name, schematic=False, cell=None):
    """A Part for our cell `name` (cells/<name>) or a kit cell in KIT_CELLS.  `cell` overrides the
    loaded netlist.Cell (what-if sizes; implies the schematic)."""
    if name in KIT_CELLS:
        inputs, outputs, ties, function = KIT_CELLS[name]
        kind = "flop" if "CLK" in inputs else "comb"
        return Part(name=name, kind=kind, edges="rise", inputs=inputs, outputs=outputs, ties=ties,
                    ports=_subckt_ports(spice.STDCELL_SPICE, name), include="", function=function,
                    source="kit schematic netlist (no wiring parasitics)", cell=kit_cell(name))
    if cell is None:
        folder = spice.ROOT / "cells" / name
        if not (folder / "netlist.py").is_file():
            raise BenchError(f"unknown cell {name!r}: no {folder}/netlist.py and not a kit cell we measure")
        cell = load_cell(str(folder))
        path, source = _our_netlist(name, schematic)
        include = f".include {path}"
    else:
        include, source = cell.spice(), "schematic (modified)"
    if "CLK" in cell.inputs:
        kind = "flop" if "sampled on both edges" in cell.function else "clock"
    else:
        kind = "comb"
    return Part(name=name, kind=kind, edges="both", inputs=list(cell.inputs), outputs=list(cell.outputs),
                ties={}, ports=list(cell.ports), include=include, function=cell.function, source=source,
                cell=cell)


def counts(p):
    """(transistors, clocked transistors or None) from the schematic devices."""
    clocked = None
    if "CLK" in p.inputs:
        nets = clock_nets(p.cell)
        clocked = sum(d.g in nets for d in p.cell.devices)
    return len(p.cell.devices), clocked


# ---- deck pieces ---------------------------------------------------------------------------------

def header(parts):
    inc = [f".include {spice.STDCELL_SPICE}"]
    for p in parts:
        if p.include and p.include not in inc:
            inc.append(p.include)
    return inc


def instance(p, tag, nets, fault=None, supply=True, load_cap=None):
    """Lines for one instance of part p: its own supply source (node VDUT_tag) unless supply=False,
    inputs on nets[pin] (default pin_tag), outputs on out_tag nets with LOAD_INV inverters behind an
    ammeter vm_<out>_<tag>.  Returns (lines, {pin: net})."""
    net = {pin: nets.get(pin, f"{pin}_{tag}") for pin in p.inputs + p.outputs}
    vdd_node = f"VDUT_{tag}" if supply else "VDD"
    lines = []
    if supply:
        level = "{vdd*0.85}" if fault == "supply-low" else "{vdd}"
        lines.append(f"vdut_{tag} VDUT_{tag} 0 {level}")
        if fault == "supply-shared":
            vdd_node = "VDD"
    conn = []
    for port in p.ports:
        if port == "VDD":
            conn.append(vdd_node)
        elif port == "VSS":
            conn.append("0")
        elif port in net:
            conn.append(net[port])
        elif port in p.ties:
            conn.append(p.ties[port])
        else:
            conn.append(f"nc_{port}_{tag}")     # unloaded extra output (kit Q_N)
    lines.append(f"x{tag} {' '.join(conn)} {p.name}")
    for o in p.outputs:
        ld = f"{net[o]}_ld" if fault != "load-off" else f"{net[o]}_cut"
        lines.append(f"vm_{o}_{tag} {net[o]} {net[o]}_ld 0")
        if load_cap:
            lines.append(f"cld_{o}_{tag} {ld} 0 {load_cap}")
        else:
            lines += [f"xld{i}_{o}_{tag} ldo{i}_{o}_{tag} {ld} VDD 0 sg13g2_inv_1" for i in range(LOAD_INV)]
    return lines, net


def pwl(node, levels, name=None, ramp=None):
    """Ideal source on `node` from [(t_mid_ns, level 0/1)]: the first is the start level, each next
    one a ramp of `ramp` (default RAMP) centred on t_mid.  Consecutive equal levels make no ramp."""
    ramp = RAMP if ramp is None else ramp
    pts, cur = [f"0 {{vdd*{levels[0][1]}}}"], levels[0][1]
    for t, v in levels[1:]:
        if v != cur:
            pts.append(f"{t - ramp / 2:.4f}n {{vdd*{cur}}} {t + ramp / 2:.4f}n {{vdd*{v}}}")
            cur = v
    return f"v{name or node} {node} 0 pwl({' '.join(pts)})"


def tran(stop_ns, step=None, tmax=None):
    """.tran line; step defaults to STEP (read at call time), tmax to the step."""
    return f".tran {step or STEP} {stop_ns:.4f}n" + (f" 0 {tmax}" if tmax else "")


def logic(expr, values):
    return eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(values)) & 1


# ---- combinational: delays, input caps, energy per output transition ---------------------------

def comb_arcs(p):
    """[(input, {other: level}, [outputs it toggles])]: every input in every state of the others (in
    counting order) in which it toggles at least one output."""
    exprs, arcs = p.exprs(), []
    for inp in p.inputs:
        others = [q for q in p.inputs if q != inp]
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, vals))
            hit = [o for o in exprs if logic(exprs[o], {**env, inp: 0}) != logic(exprs[o], {**env, inp: 1})]
            if hit:
                arcs.append((inp, env, hit))
    return arcs


SLOT = 5.0   # ns per arc: other inputs set at +0.2, the input rises at +1 ns and falls at +3 ns


def comb_deck(p, fault=None, ramp=None):
    """ramp: 0-100 % input ramp (ns), default RAMP."""
    ramp = RAMP if ramp is None else ramp
    arcs = comb_arcs(p)
    lines, net = instance(p, "d", {}, fault)
    levels = {q: [(0.0, 0)] for q in p.inputs}
    meas, plan = [], []
    for k, (inp, env, outs) in enumerate(arcs):
        t0 = k * SLOT
        for q in p.inputs:
            levels[q].append((t0 + 0.2, env.get(q, 0)))
        levels[inp] += [(t0 + 1.0, 1), (t0 + 3.0, 0)]
        for e, (t, lvl) in enumerate(((t0 + 1.0, 1), (t0 + 3.0, 0))):
            tag = f"{k}_{e}"
            meas.append(f".meas tran e_{tag} integ i(vdut_d) from={t - 0.1:.4f}n to={t + 1.9:.4f}n")
            meas.append(f".meas tran qi_{tag} integ i(v{inp}) from={t - ramp:.4f}n to={t + 1.0:.4f}n")
            for o in outs:
                y = logic(p.exprs()[o], {**env, inp: lvl})
                way = "rise" if y else "fall"
                meas.append(f".meas tran t_{o}_{tag} when v({net[o]})={{vdd/2}} {way}=1 td={t - 0.02:.4f}n")
                meas.append(f".meas tran v_{o}_{tag} find v({net[o]}) at={t + 1.85:.4f}n")
                if y:
                    meas.append(f".meas tran ql_{o}_{tag} integ i(vm_{o}_d) from={t - 0.1:.4f}n to={t + 1.9:.4f}n")
                plan.append((k, e, inp, o, way, t))
    for q in p.inputs:
        lines.append(pwl(net[q], levels[q], q, ramp))
    stop = len(arcs) * SLOT
    return "\n".join(header([p]) + lines + [tran(stop)] + meas), arcs, plan


def comb_bench(p, corner, fault=None, tag="ds", ramp=None):
    deck, arcs, plan = comb_deck(p, fault, ramp)
    r = spice.run(deck, corner, name=f"bench/{p.name}/{tag}_comb", strict=False)
    vdd = spice.CORNERS[corner][1]
    res = {"arcs": [], "vdd": vdd}
    for k, e, inp, o, way, t in plan:
        tt = r.get(f"t_{o}_{k}_{e}".lower())
        res["arcs"].append({"from": inp, "to": o, "when": arcs[k][1], "out": way,
                            "delay_ps": None if tt is None else (tt - t * 1e-9) * 1e12,
                            "level_v": r.get(f"v_{o}_{k}_{e}".lower()),
                            "load_fF": (r.get(f"ql_{o}_{k}_{e}".lower()) or 0) * 1e15 / vdd if way == "rise" else None,
                            "energy_fJ": -vdd * r[f"e_{k}_{e}"] * 1e15})
    energies, caps = [], {q: [] for q in p.inputs}
    for k, (inp, env, outs) in enumerate(arcs):
        for e in (0, 1):
            energies.append(-vdd * r[f"e_{k}_{e}"] * 1e15 / len(outs))
            caps[inp].append(abs(r[f"qi_{k}_{e}"]) / vdd * 1e15)
    res["energy_fJ"] = sum(energies) / len(energies)
    res["cap_fF"] = {q: sum(v) / len(v) for q, v in caps.items() if v}
    return res


# ---- clock cells (clock phases, pulse generator): CLK edges, every output's response ------------

def clock_deck(p, fault=None):
    lines, net = instance(p, "d", {}, fault)
    edges = [1.0 + HALF * k for k in range(4)]
    lines.append(pwl(net["CLK"], [(0.0, 0)] + [(t, (k + 1) % 2) for k, t in enumerate(edges)], "CLK"))
    meas = []
    for k, t in enumerate(edges):
        meas.append(f".meas tran e_{k} integ i(vdut_d) from={t - 0.1:.4f}n to={t + HALF - 0.1:.4f}n")
        meas.append(f".meas tran qi_{k} integ i(vCLK) from={t - RAMP:.4f}n to={t + 1.0:.4f}n")
        for o in p.outputs:
            for c in (1, 2):
                meas.append(f".meas tran t{c}_{o}_{k} when v({net[o]})={{vdd/2}} cross={c} td={t - 0.02:.4f}n")
            meas.append(f".meas tran v_{o}_{k} find v({net[o]}) at={t + HALF - 0.1:.4f}n")
            meas.append(f".meas tran pk_{o}_{k} max v({net[o]}) from={t:.4f}n to={t + HALF - 0.1:.4f}n")
            meas.append(f".meas tran ql_{o}_{k} integ i(vm_{o}_d) from={t - 0.1:.4f}n to={t + HALF - 0.1:.4f}n")
    return "\n".join(header([p]) + lines + [tran(edges[-1] + HALF)] + meas), edges


def clock_bench(p, corner, fault=None, tag="ds"):
    deck, edges = clock_deck(p, fault)
    r = spice.run(deck, corner, name=f"bench/{p.name}/{tag}_clock", strict=False)
    vdd = spice.CORNERS[corner][1]
    res = {"arcs": [], "vdd": vdd}
    for k, t in enumerate(edges):
        clk = "rise" if k % 2 == 0 else "fall"
        for o in p.outputs:
            t1, t2 = r.get(f"t1_{o}_{k}".lower()), r.get(f"t2_{o}_{k}".lower())
            end = (t + HALF - 0.1) * 1e-9
            t1 = t1 if t1 is not None and t1 < end else None
            pulse = t2 is not None and t2 < end
            ql, level = r[f"ql_{o}_{k}".lower()], r[f"v_{o}_{k}".lower()]
            out = "pulse" if pulse else "rise" if level > vdd / 2 else "fall"
            res["arcs"].append({"from": "CLK", "clk": clk, "to": o, "out": out,
                                "delay_ps": None if t1 is None else (t1 - t * 1e-9) * 1e12,
                                "pulse_ps": (t2 - t1) * 1e12 if pulse and t1 else None,
                                "peak_v": r[f"pk_{o}_{k}".lower()], "level_v": level,
                                "load_fF": ql * 1e15 / vdd if out == "rise" else None,
                                "energy_fJ": -vdd * r[f"e_{k}"] * 1e15})
    res["energy_fJ"] = sum(-vdd * r[f"e_{k}"] for k in range(len(edges))) / len(edges) * 1e15
    res["cap_fF"] = {"CLK": sum(abs(r[f"qi_{k}"]) for k in range(len(edges))) / len(edges) / vdd * 1e15}
    return res


# ---- flops: CLK->Q on both edges, caps, energy per Q transition and per idle clock cycle --------

def flop_plan(p):
    """[(t_edge, 'rise'|'fall', D at the edge)] and the Q events [(edge index, 'rise'|'fall')].
    Double-edge flops: Q rises on a falling and a rising edge, falls on a rising and a falling edge,
    then three idle edges.  The kit flop: Q rises and falls on rising edges, then idle."""
    n = 9
    edges = [1.0 + HALF * k for k in range(n)]
    kinds = ["rise" if k % 2 == 0 else "fall" for k in range(n)]
    d = [0, 1, 0, 0, 1, 0, 0, 0, 0] if p.edges == "both" else [0, 0, 1, 1, 0, 0, 0, 0, 0]
    events, q = [], 0
    for k in range(n):
        if p.edges == "rise" and kinds[k] == "fall":
            continue
        if k and d[k] != q:
            events.append((k, "rise" if d[k] else "fall"))
        q = d[k]
    return edges, kinds, d, events


def flop_deck(p, fault=None):
    edges, kinds, d, events = flop_plan(p)
    lines, net = instance(p, "d", {}, fault)
    lines.append(pwl(net["CLK"], [(0.0, 0)] + [(t, 1 if kinds[k] == "rise" else 0) for k, t in enumerate(edges)], "CLK"))
    lines.append(pwl(net["D"], [(0.0, d[0])] + [(t - HALF / 2, d[k]) for k, t in enumerate(edges) if k], "D"))
    q = net[p.outputs[0]]
    meas = []
    for k, way in events:
        t = edges[k]
        meas.append(f".meas tran t_{k} when v({q})={{vdd/2}} {way}=1 td={t - 0.02:.4f}n")
        meas.append(f".meas tran e_{k} integ i(vdut_d) from={t - 0.1:.4f}n to={t + HALF / 2 - 0.1:.4f}n")
        if way == "rise":
            meas.append(f".meas tran ql_{k} integ i(vm_{p.outputs[0]}_d) from={t - 0.1:.4f}n to={t + HALF / 2 - 0.1:.4f}n")
    for k, t in enumerate(edges):
        meas.append(f".meas tran v_{k} find v({q}) at={t + HALF - 0.1:.4f}n")
        meas.append(f".meas tran qc_{k} integ i(vCLK) from={t - RAMP:.4f}n to={t + 1.0:.4f}n")
        if k and d[k] != d[k - 1]:
            td = t - HALF / 2
            meas.append(f".meas tran qd_{k} integ i(vD) from={td - RAMP:.4f}n to={td + 0.9:.4f}n")
    idle0, idle1 = edges[6] - 0.1, edges[8] - 0.1   # one full clock cycle, D and Q quiet
    meas.append(f".meas tran e_idle integ i(vdut_d) from={idle0:.4f}n to={idle1:.4f}n")
    return "\n".join(header([p]) + lines + [tran(edges[-1] + HALF)] + meas), edges, kinds, d, events


def flop_bench(p, corner, fault=None, tag="ds"):
    deck, edges, kinds, d, events = flop_deck(p, fault)
    r = spice.run(deck, corner, name=f"bench/{p.name}/{tag}_flop", strict=False)
    vdd = spice.CORNERS[corner][1]
    res = {"arcs": [], "vdd": vdd}
    for k, way in events:
        t = r.get(f"t_{k}")
        ql = r.get(f"ql_{k}")
        res["arcs"].append({"from": "CLK", "clk": kinds[k], "to": p.outputs[0], "out": way,
                            "delay_ps": None if t is None else (t - edges[k] * 1e-9) * 1e12,
                            "level_v": r[f"v_{k}"], "load_fF": None if ql is None else ql * 1e15 / vdd,
                            "energy_fJ": -vdd * r[f"e_{k}"] * 1e15})
    res["energy_fJ"] = sum(a["energy_fJ"] for a in res["arcs"]) / len(res["arcs"])
    res["idle_cycle_fJ"] = -vdd * r["e_idle"] * 1e15
    qc = [abs(r[f"qc_{k}"]) for k in range(len(edges))]
    qd = [abs(v) for k, v in r.items() if k.startswith("qd_")]
    res["cap_fF"] = {"CLK": sum(qc) / len(qc) / vdd * 1e15, "D": sum(qd) / len(qd) / vdd * 1e15}
    res["clk_pin_cycle_fJ"] = vdd * sum(r[f"qc_{k}"] * -1 for k in range(len(edges)) if kinds[k] == "rise") \
        / sum(kinds[k] == "rise" for k in range(len(edges))) * 1e15
    return res


# ---- setup / hold: parallel instances, 10 % CLK->Q push-out -------------------------------------

CONSTRAINT_STEP = "30p"   # setup/hold decks: against 20 ps, results moved by at most one search step
                          # (9 ps), 20 % faster; 60 ps lost a reference capture (epdeff at ss)
CONSTRAINT_LOAD = "12f"   # setup/hold decks: Q on a capacitor of about 4 x sg13g2_inv_1 inputs (kit typ
                          # Liberty: 4 x 2.87 fF) instead of the inverters, 20-30 % faster; the same
                          # setup/hold within one search step (cbsip_1, dfrbp_1 at ss); None: inverters
SEG = 4.0   # ns per case: D to the old value at +0.1, restoring edge(s) from +0.6, tested edge at +3.0


def flop_cases(p):
    ds = ("rise", "fall")
    return [(c, dd) for c in (("rise", "fall") if p.edges == "both" else ("rise",)) for dd in ds]


TEST_AT = 3.0


def _seg_clock(c):
    """CLK (t, level) inside a segment, from low and ending low; the tested edge at TEST_AT.  The
    restoring edges capture the old D (set at +0.1); the last one is at least 1.8 ns before the
    tested edge, so a D change 1 ns before it keeps 0.8 ns of hold (pulsed flops at ss need 0.6)."""
    if c == "rise":
        return [(0.6, 1), (1.2, 0), (TEST_AT, 1), (TEST_AT + 0.8, 0)]
    return [(0.6, 1), (TEST_AT, 0)]


def constraint_deck(p, setups, holds):
    """setups / holds: per case a list of offsets (ns); instance i of kind s uses setups[case][i]."""
    cases = flop_cases(p)
    clk, lines, meas = [(0.0, 0)], [], []
    for j, (c, _) in enumerate(cases):
        clk += [(j * SEG + t, v) for t, v in _seg_clock(c)]
    lines.append(pwl("CLK", clk, "CLK"))
    insts = [("r", None)] + [("s", i) for i in range(len(setups[0]))] + [("h", i) for i in range(len(holds[0]))]
    for kind, i in insts:
        tag = f"{kind}{'' if i is None else i}"
        ls, net = instance(p, tag, {"CLK": "CLK"}, supply=False, load_cap=CONSTRAINT_LOAD)
        lines += ls
        dl = [(0.0, 0)]
        for j, (c, dd) in enumerate(cases):
            t0, t = j * SEG, j * SEG + TEST_AT
            old, new = (0, 1) if dd == "rise" else (1, 0)
            dl.append((t0 + 0.1, old))
            if kind == "s":
                dl.append((t - setups[j][i], new))
            else:
                dl.append((t - 1.0, new))
                if kind == "h":
                    dl.append((t + holds[j][i], old))
            q = net[p.outputs[0]]
            meas.append(f".meas tran t_{tag}_{j} when v({q})={{vdd/2}} cross=LAST from={t - 0.2:.4f}n to={t + 0.7:.4f}n")
            meas.append(f".meas tran v_{tag}_{j} find v({q}) at={t + 0.7:.4f}n")
        lines.append(pwl(net["D"], dl, f"D_{tag}"))
    stop = len(cases) * SEG
    return "\n".join(header([p]) + lines + [tran(stop, CONSTRAINT_STEP)] + meas), cases


def constraint_bench(p, corner, tag="ds"):
    """{'setup_ps': {case: ps}, 'hold_ps': {case: ps}, 'ref_ps': {case: CLK->Q ps}}; None where
    nothing in the range passed.  Level 0 tests SEARCH_N offsets spread over the range (ends
    included), each next level SEARCH_N offsets inside the bracket (largest fail, smallest pass)."""
    vdd = spice.CORNERS[corner][1]
    cases = flop_cases(p)
    n = SEARCH_N
    rng = {"s": SETUP_RANGE, "h": HOLD_RANGE}
    state = {k: [{"lo": None, "hi": None, "dead": False} for _ in cases] for k in "sh"}
    ref = [None] * len(cases)
    for level in range(SEARCH_LEVELS):
        grids = {}
        for k in "sh":
            grids[k] = []
            for st in state[k]:
                if level == 0:
                    lo, hi = rng[k]
                    grids[k].append([lo + (hi - lo) * i / (n - 1) for i in range(n)])
                elif st["dead"]:
                    grids[k].append([rng[k][1]] * n)      # keeps the deck regular; results ignored
                else:
                    lo, hi = st["lo"], st["hi"]
                    grids[k].append([lo + (hi - lo) * i / (n + 1) for i in range(1, n + 1)])
        deck, _ = constraint_deck(p, grids["s"], grids["h"])
        r = spice.run(deck, corner, name=f"bench/{p.name}/{tag}_constraint{level}", strict=False)
        for j, (c, dd) in enumerate(cases):
            new = vdd if dd == "rise" else 0.0
            t = (j * SEG + TEST_AT) * 1e-9
            tr, vr = r.get(f"t_r_{j}"), r.get(f"v_r_{j}")
            if tr is None or vr is None or abs(vr - new) > 0.1 * vdd:
                raise BenchError(f"{p.name} {corner}: reference instance did not capture (CLK {c}, D {dd})")
            ref[j] = (tr - t) * 1e12
            for k in "sh":
                st = state[k][j]
                if st["dead"]:
                    continue
                for i, off in enumerate(grids[k][j]):
                    ti, vi = r.get(f"t_{k}{i}_{j}"), r.get(f"v_{k}{i}_{j}")
                    good = ti is not None and vi is not None and abs(vi - new) <= 0.1 * vdd \
                        and (ti - t) * 1e12 <= PUSHOUT * ref[j]
                    if good and (st["hi"] is None or off < st["hi"]):
                        st["hi"] = off
                    if not good and (st["hi"] is None or off < st["hi"]) and (st["lo"] is None or off > st["lo"]):
                        st["lo"] = off
                if st["hi"] is None:
                    st["dead"] = True
                elif st["lo"] is None or st["lo"] > st["hi"]:
                    st["lo"] = st["hi"] - (rng[k][1] - rng[k][0]) / (n - 1)
    names = [f"D {dd} / CLK {c}" for c, dd in cases]
    pick = lambda k: {nm: (None if st["hi"] is None else round(st["hi"] * 1000, 2)) for nm, st in zip(names, state[k])}
    return {"setup_ps": pick("s"), "hold_ps": pick("h"), "ref_ps": dict(zip(names, ref)),
            "resolution_ps": {"setup": search_step("s"), "hold": search_step("h")},
            "at_range_start": [f"{k} {nm}" for k in "sh" for nm, st in zip(names, state[k])
                               if st["hi"] is not None and st["hi"] <= rng[k][0] + 1e-9]}


def search_step(kind):
    """Final resolution (ps) of the setup ('s') or hold ('h') search."""
    lo, hi = SETUP_RANGE if kind == "s" else HOLD_RANGE
    return (hi - lo) / (SEARCH_N - 1) / (SEARCH_N + 1) ** (SEARCH_LEVELS - 1) * 1000


# ---- leakage: one instance per static state, long hold -------------------------------------------

def leak_states(p):
    if p.kind == "comb":
        return [dict(zip(p.inputs, v)) for v in itertools.product((0, 1), repeat=len(p.inputs))]
    if p.kind == "clock":
        return [{"CLK": 0}, {"CLK": 1}]
    return [{"CLK": c, "Q": q} for c in (0, 1) for q in (0, 1)]


def leak_deck(p, fault=None):
    lines, meas = [], []
    states = leak_states(p)
    t0, t1 = LEAK_NS * 0.9, LEAK_NS
    for s, st in enumerate(states):
        ls, net = instance(p, f"s{s}", {}, fault)
        lines += ls
        if p.kind == "flop":       # D = Q set early; a rise and a fall capture it; CLK ends at c
            lines.append(pwl(net["D"], [(0.0, st["Q"])], f"D_s{s}"))
            clk = [(0.0, 0), (2.0, 1), (4.0, 0)] + ([(6.0, 1)] if st["CLK"] else [])
            lines.append(pwl(net["CLK"], clk, f"CLK_s{s}"))
            meas.append(f".meas tran v_s{s} find v({net[p.outputs[0]]}) at={t1:.1f}n")
        else:
            lines += [pwl(net[q], [(0.0, st[q])], f"{q}_s{s}") for q in p.inputs]
        meas.append(f".meas tran i_s{s} avg i(vdut_s{s}) from={t0:.1f}n to={t1:.1f}n")
    return "\n".join(header([p]) + lines + [tran(t1, "1n", "200n")] + meas), states


def leak_bench(p, corner, fault=None, tag="ds"):
    deck, states = leak_deck(p, fault)
    r = spice.run(deck, corner, name=f"bench/{p.name}/{tag}_leak", strict=False)
    vdd = spice.CORNERS[corner][1]
    out = []
    for s, st in enumerate(states):
        row = {"state": st, "leak_nW": -vdd * r[f"i_s{s}"] * 1e9}
        if p.kind == "flop":
            row["q_v"] = r[f"v_s{s}"]
        out.append(row)
    return {"states": out, "leak_nW": sum(x["leak_nW"] for x in out) / len(out)}


# ---- energy per data bit at equal throughput ------------------------------------------------------

def bit_stream(activity, n=None, seed=5):
    """n (BITS) bits starting at 0 with exactly round(activity * n) changes, at seeded random positions."""
    n = n or BITS
    rng = random.Random(f"dovetick-bits-{activity}-{seed}")
    flips = set(rng.sample(range(1, n), round(activity * n)))
    bits, b = [], 0
    for i in range(n):
        b ^= i in flips
        bits.append(b)
    return bits


def bits_deck(parts, fault=None):
    """Every flop in `parts` on its own supply, CLK and D sources; the same D stream for all (one
    stream per activity, one after the other).  Double-edge flops clock at 1/(2 BIT_NS) (an edge per
    bit), single-edge ones at 1/BIT_NS (a rising edge per bit).  Two warm-up bits per stream."""
    streams, t, plan = [], 1.0, []
    for a in ACTIVITIES:
        bits = [0, 1] + bit_stream(a)       # warm-up: Q gets a defined value
        times = [t + BIT_NS * i for i in range(len(bits))]
        streams.append((a, bits, times))
        t = times[-1] + BIT_NS
    stop = t + 1.0
    lines, meas = [], []
    for n, p in enumerate(parts):
        tag = f"f{n}"
        ls, net = instance(p, tag, {}, fault)
        lines += ls
        clk, dl, lvl = [(0.0, 0)], [(0.0, 0)], 0
        for a, bits, times in streams:
            for b, te in zip(bits, times):
                dl.append((te - BIT_NS / 2, b))
                if p.edges == "both":       # an edge per bit
                    lvl ^= 1
                    clk.append((te, lvl))
                else:                       # a rising edge per bit, 50 % duty
                    clk += [(te, 1), (te + BIT_NS / 2, 0)]
        lines.append(pwl(net["CLK"], clk, f"CLK_{tag}"))
        lines.append(pwl(net["D"], dl, f"D_{tag}"))
        for s, (a, bits, times) in enumerate(streams):
            w0, w1 = times[2] - BIT_NS / 2 - 0.1, times[-1] + BIT_NS / 2 - 0.1
            meas.append(f".meas tran e_{tag}_{s} integ i(vdut_{tag}) from={w0:.4f}n to={w1:.4f}n")
            rises = [c for c in clk[1:] if w0 <= c[0] - RAMP < w1 and c[1] == 1]
            for m, (tc, _) in enumerate(rises):
                meas.append(f".meas tran qc_{tag}_{s}_{m} integ i(vCLK_{tag}) from={tc - RAMP:.4f}n to={tc + 0.8:.4f}n")
            drises = [i for i in range(3, len(bits)) if bits[i] and not bits[i - 1]]
            for i in drises:
                td = times[i] - BIT_NS / 2
                meas.append(f".meas tran qd_{tag}_{s}_{i} integ i(vD_{tag}) from={td - RAMP:.4f}n to={td + 0.8:.4f}n")
            for i in range(2, len(bits)):
                meas.append(f".meas tran v_{tag}_{s}_{i} find v({net[p.outputs[0]]}) at={times[i] + BIT_NS - 0.06:.4f}n")
            plan.append((n, s, a, bits, len(rises), len(drises)))
    return "\n".join(header(parts) + lines + [tran(stop)] + meas), plan


def bits_bench(parts, corner, fault=None, tag="ds"):
    deck, plan = bits_deck(parts, fault)
    r = spice.run(deck, corner, name=f"bench/bits/{tag}", strict=False, timeout=1800)
    vdd = spice.CORNERS[corner][1]
    out = []
    for n, s, a, bits, nrise, ndrise in plan:
        tag_ = f"f{n}"
        nb = len(bits) - 2
        supply = -vdd * r[f"e_{tag_}_{s}"]
        clk = -vdd * sum(r[f"qc_{tag_}_{s}_{m}"] for m in range(nrise))
        dpin = -vdd * sum(v for k, v in r.items() if k.startswith(f"qd_{tag_}_{s}_"))
        wrong = [i for i in range(2, len(bits))
                 if abs(r[f"v_{tag_}_{s}_{i}"] - bits[i] * vdd) > 0.2 * vdd]
        out.append({"cell": parts[n].name, "activity": a, "bits": nb, "clock_MHz": 1e3 / BIT_NS / (2 if parts[n].edges == "both" else 1),
                    "supply_fJ_bit": supply / nb * 1e15, "clk_pin_fJ_bit": clk / nb * 1e15,
                    "d_pin_fJ_bit": dpin / nb * 1e15,
                    "total_fJ_bit": (supply + clk + dpin) / nb * 1e15, "wrong_bits": len(wrong)})
    return out


# ---- checks on measured results -------------------------------------------------------------------

LOAD_MIN_FF, LOAD_MAX_FF = 6.0, 30.0   # 4 x sg13g2_inv_1 inputs (about 11.5 fF) plus Miller charge


def sanity(name, corner, res):
    """Problems in one cell's results, each starting with the name of the check it fails:
    delay     every arc has a positive delay (an output that never switched fails here)
    level     output ends within 10 % of the rail it should reach
    load      the charge into the load on an output rise is LOAD_MIN..LOAD_MAX fF x VDD (a cut load: 0)
    supply    the cell's own source gives at least 90 % of the load charge on an output rise
              (charge conservation; a cell on another supply fails) and its energy is positive
    rail      the cell's supply source sits at the corner's VDD (checked from the high output level:
              within 5 % of VDD)
    cap       input capacitances positive and below 50 fF
    leakage   positive, below 1 uW
    constraint  setup and hold found in the range for every case
    capture   the flop captured every bit of the energy-per-bit stream"""
    probs = []
    vdd = spice.CORNERS[corner][1]
    main = res.get("main") or {}
    for a in main.get("arcs", []):
        arc = f"{a['from']}->{a['to']} ({a.get('clk', '')}{a.get('out', '')})"
        if a["delay_ps"] is None or not a["delay_ps"] > 0:
            probs.append(f"delay: {arc} has no positive delay ({a['delay_ps']})")
        want = {"rise": vdd, "fall": 0.0}.get(a.get("out"))
        if want is not None and a.get("level_v") is not None and abs(a["level_v"] - want) > 0.1 * vdd:
            probs.append(f"level: {arc} ends at {a['level_v']:.3f} V, want {want:.2f} V")
        if want == vdd and a.get("level_v") is not None and abs(a["level_v"] - vdd) > 0.05 * vdd:
            probs.append(f"rail: {arc} high level {a['level_v']:.3f} V is not the corner's VDD {vdd:.2f} V")
        if a.get("out") == "rise" and a.get("load_fF") is not None:
            if not LOAD_MIN_FF <= a["load_fF"] <= LOAD_MAX_FF:
                probs.append(f"load: {arc} load took {a['load_fF']:.2f} fF x VDD, want {LOAD_MIN_FF}..{LOAD_MAX_FF}")
            e = a.get("energy_fJ")
            if e is not None and e < 0.9 * a["load_fF"] * vdd:
                probs.append(f"supply: {arc} cell supply gave {e:.2f} fJ, less than the load's "
                             f"{a['load_fF'] * vdd:.2f} fJ")
    if main:
        if not main.get("energy_fJ", 0) > 0:
            probs.append(f"supply: energy per transition {main.get('energy_fJ')} fJ is not positive")
        for pin, c in main.get("cap_fF", {}).items():
            if not 0 < c < 50:
                probs.append(f"cap: {pin} {c:.2f} fF")
    leak = res.get("leak")
    if leak and not all(0 < s["leak_nW"] < 1000 for s in leak["states"]):
        probs.append("leakage: " + ", ".join(f"{s['state']}: {s['leak_nW']:.3g} nW" for s in leak["states"]))
    cons = res.get("constraint")
    if cons:
        for k in ("setup_ps", "hold_ps"):
            for case, v in cons[k].items():
                if v is None:
                    probs.append(f"constraint: no {k[:-3]} in range for {case}")
        for x in cons.get("at_range_start", []):
            probs.append(f"constraint: {x} passed at the start of the search range (not bracketed)")
    return probs


# ---- the per-cell checks (were cells/*/bench_*.py) ------------------------------------------------

SEQ = [1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0]   # D at edge k; edge 0 rises, then alternate
LONG = {10: 20.0, 13: 20.0}   # phase after edge k lasts this long (ns): retention, CLK high / low
Q_GLITCH, HOLD_DIST = 0.10, 0.40
# per cell: internal nodes that hold state while the cell is idle (swing limit HOLD_DIST), by clock
# level of the idle phase; pulse nodes (peak >= 90 % VDD at each edge, <= 10 % VDD while idle)
HELD = {"dvt_deff_1": {1: "b1", 0: "a1"}, "dvt_epdeff_1": {1: "x", 0: "x"},
        "dvt_cbsip_1": {1: "qi", 0: "qi"}, "dvt_cbsip_2": {1: "qi", 0: "qi"}}
PULSE = {"dvt_epdeff_1": "p"}


def _inner(p, node):
    return f"xd.xmagic.{node}" if "extracted" in p.source else f"xd.{node}"


def truth_check(p, corner):
    """Every input combination (Gray code, then binary), 2 ns each, level at the end of the slot
    within 10 % of the rail; returns (lines, failures)."""
    n = len(p.inputs)
    binary = list(itertools.product((0, 1), repeat=n))
    gray = [tuple((g ^ (g >> 1)) >> (n - 1 - i) & 1 for i in range(n)) for g in range(2 ** n)]
    seq = gray + binary
    lines, net = instance(p, "d", {})
    for i, q in enumerate(p.inputs):
        lines.append(pwl(net[q], [(0.0, seq[0][i])] + [(k * HALF, s[i]) for k, s in enumerate(seq) if k], q))
    meas = [f".meas tran v_{o}_{k} find v({net[o]}) at={(k + 1) * HALF - 0.05:.4f}n"
            for k in range(len(seq)) for o in p.outputs]
    r = spice.run("\n".join(header([p]) + lines + [tran(len(seq) * HALF)] + meas), corner,
                  name=f"bench/{p.name}/check_truth")
    vdd = spice.CORNERS[corner][1]
    out, fails = [], []
    for k, s in enumerate(seq):
        row = []
        for o in p.outputs:
            want = logic(p.exprs()[o], dict(zip(p.inputs, s)))
            v = r[f"v_{o}_{k}".lower()]
            ok = abs(v - want * vdd) <= 0.1 * vdd
            if not ok:
                fails.append(f"slot {k} {s}: {o} {v:.3f} V, want {want}")
            row.append(f"{o}={v:.3f} V ({want}){'' if ok else ' FAIL'}")
        out.append(" ".join(f"{q}={b}" for q, b in zip(p.inputs, s)) + "  " + "  ".join(row))
    return out, fails


def sequence_check(p, corner):
    """Double-edge flop: SEQ captured on alternating edges, CLK->Q, and in the idle part of every
    phase (D moves mid-phase) Q glitch <= 10 % VDD and held-node swing <= 40 % VDD; two 20 ns
    phases (CLK high, CLK low) test retention."""
    te, t = [], 1.0
    for k in range(len(SEQ)):
        te.append(t)
        t += LONG.get(k, HALF)
    stop = t + HALF
    mid = [te[k] + (HALF / 2 if k in LONG else (te[k + 1] - te[k]) / 2) for k in range(len(te) - 1)]
    lines, net = instance(p, "d", {})
    lines.append(pwl(net["CLK"], [(0.0, 0)] + [(x, (k + 1) % 2) for k, x in enumerate(te)], "CLK"))
    lines.append(pwl(net["D"], [(0.0, SEQ[0])] + [(mid[k - 1], SEQ[k]) for k in range(1, len(SEQ))], "D"))
    q = net["Q"]
    meas = []
    held, pulse = HELD.get(p.name, {}), PULSE.get(p.name)
    for k, x in enumerate(te):
        nxt = te[k + 1] if k + 1 < len(te) else stop
        meas.append(f".meas tran q{k} find v({q}) at={nxt - 0.01:.4f}n")
        if k and SEQ[k] != SEQ[k - 1]:
            meas.append(f".meas tran tq{k} when v({q})={{vdd/2}} cross=1 td={x:.4f}n")
        if k + 1 < len(te):
            a, b = mid[k] - 0.03, nxt - 0.01
            meas += [f".meas tran qlo{k} min v({q}) from={a:.4f}n to={b:.4f}n",
                     f".meas tran qhi{k} max v({q}) from={a:.4f}n to={b:.4f}n"]
            node = held.get(1 if k % 2 == 0 else 0)
            if node:
                meas += [f".meas tran slo{k} min v({_inner(p, node)}) from={a:.4f}n to={b:.4f}n",
                         f".meas tran shi{k} max v({_inner(p, node)}) from={a:.4f}n to={b:.4f}n"]
            if pulse:
                meas.append(f".meas tran pidle{k} max v({_inner(p, pulse)}) from={a:.4f}n to={b:.4f}n")
        if pulse:
            meas.append(f".meas tran ppk{k} max v({_inner(p, pulse)}) from={x:.4f}n to={x + 0.5:.4f}n")
    r = spice.run("\n".join(header([p]) + lines + [tran(stop, "5p")] + meas), corner,
                  name=f"bench/{p.name}/check_sequence", strict=False)
    vdd = spice.CORNERS[corner][1]
    out, fails = [], []
    for k, x in enumerate(te):
        qv = r[f"q{k}"]
        good = qv is not None and abs(qv - SEQ[k] * vdd) < 0.1 * vdd
        if not good:
            fails.append(f"edge {k}: captured wrong value (Q {qv})")
        dly = "-"
        if f"tq{k}" in r:
            nxt = (te[k + 1] if k + 1 < len(te) else x + HALF) * 1e-9
            if r[f"tq{k}"] is None or r[f"tq{k}"] > nxt:
                fails.append(f"edge {k}: Q did not switch")
                dly = "none"
            else:
                dly = f"{(r[f'tq{k}'] - x * 1e-9) * 1e12:.0f} ps"
        idle = ""
        if k + 1 < len(te):
            dq = r[f"qhi{k}"] - r[f"qlo{k}"]
            idle = f"Q glitch {dq:.3f} V"
            if dq > Q_GLITCH * vdd:
                fails.append(f"phase after edge {k}: Q glitch {dq:.3f} V")
            if f"shi{k}" in r:
                ds = r[f"shi{k}"] - r[f"slo{k}"]
                idle += f", held node swing {ds:.3f} V"
                if ds > HOLD_DIST * vdd:
                    fails.append(f"phase after edge {k}: held node swings {ds:.3f} V")
            if pulse:
                pm = r[f"pidle{k}"]
                idle += f", {pulse} idle max {pm:.3f} V"
                if pm > 0.10 * vdd:
                    fails.append(f"phase after edge {k}: {pulse} reaches {pm:.3f} V while idle")
        if pulse:
            pk = r[f"ppk{k}"]
            idle += f", {pulse} peak {pk:.3f} V"
            if pk < 0.9 * vdd:
                fails.append(f"edge {k}: pulse peak only {pk:.3f} V")
        out.append(f"edge {k:2d} {'rise' if k % 2 == 0 else 'fall'} D={SEQ[k]} Q={qv:.3f} V "
                   f"{'pass' if good else 'FAIL'} CLK->Q {dly}  {idle}")
    return out, fails


def check(p, corner):
    if p.kind == "clock":
        raise BenchError(f"{p.name}: the clock cells' checks are python -m dovetick.clockcells")
    return {"comb": truth_check, "flop": sequence_check}[p.kind](p, corner)


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.bench", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--schematic", action="store_true", help="schematic netlist instead of the extraction")
    ap.add_argument("--set", action="append", default=[], metavar="DEV.w=UM",
                    help="change a device of the schematic (implies --schematic)")
    a = ap.parse_args(argv)
    try:
        cell = None
        if a.set:
            cell = load_cell(str(spice.ROOT / "cells" / a.cell))
            for s in a.set:
                m = re.fullmatch(r"(\w+)\.([wl])=([\d.]+)", s)
                dev = m and [d for d in cell.devices if d.name == m.group(1)]
                if not dev:
                    raise BenchError(f"--set {s}: want DEV.w=UM or DEV.l=UM with DEV one of "
                                     + " ".join(d.name for d in cell.devices))
                setattr(dev[0], m.group(2), float(m.group(3)))
        p = part(a.cell, a.schematic, cell)
        bad = 0
        for corner in a.corners.split(","):
            if corner not in spice.CORNERS:
                raise BenchError(f"unknown corner {corner!r}; have {', '.join(spice.CORNERS)}")
            lines, fails = check(p, corner)
            _, vdd, temp = spice.CORNERS[corner]
            print(f"== {p.name} {corner} {vdd:.2f} V {temp:g} C ({p.source}; {SLEW_TEXT}; load {LOAD_TEXT})")
            print("\n".join("  " + x for x in lines))
            for f in fails:
                print("  FAIL:", f)
            print(f"  {corner}: {'PASS' if not fails else 'FAIL'}")
            bad += bool(fails)
    except (BenchError, spice.SpiceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
