"""Parasitic extraction of a cell's GDS with Magic, wrapped for ngspice benches.

    python -m dovetick.extract [--delay] [CELL...]   (all cells with a GDS; one process per cell;
                                                      --delay: FO4 delay schematic vs extracted)

For each cell, Magic reads build/gds/<cell>.gds, extracts devices and parasitic capacitance
(coupling included) and writes ngspice text into build/extract/<cell>/.  Magic's port order is
its own, so `<cell>.spice` there is a wrapper: `.subckt <cell>` with exactly the port order of
the schematic (build/spice/<cell>.spice, first line) around Magic's subcircuit renamed
`<cell>__magic`.  A bench swaps schematic for layout by including the other file.

Magic (8.3) makes a GDS text label a port only where it sits on a rectangular pin shape; the
polygon-shaped Metal1 pins of dvt_xor2_1 (A, B) come in as plain labels and would float.  The
script makes each schematic port's label a port (`port make`).  (`readspice` of the schematic
does that too, but it split an internal net of dvt_xnor2_1 into two, so it is not used.)

Devices: Magic writes `X.. d g s b sg13_lv_nmos ad= pd= as= ps= w= l=` (the kit's extract tech
declares them `msubcircuit`), the same model names and X-instance form as the schematic and the
kit's ngspice models (subckt params w l ng m as ad ps pd ...); no rewriting is needed.  `check`
makes sure of that (M cards or other model names are an error).

extract(cell, gds=None, schematic=None, out=None) -> dict with the wrapped netlist path,
device list and parasitic-cap total; damaged copies pass their own gds/out.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from . import tech
from .build import built_cells
from .tech import KIT, tool_env

BUILD = "build"
MAGICRC = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

TCL = """\
gds read {gds}
load {cell}
foreach p {{{ports}}} {{
    if {{[catch {{port $p index}} idx] || $idx eq ""}} {{
        if {{[catch {{goto $p; select clear; select area label; port make}} err]}} {{ puts "dovetick: no label $p: $err" }}
    }}
}}
extract do capacitance
extract do coupling
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {cell}__magic.spice
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def read_cards(path):
    """SPICE lines with '+' continuations joined, comments and `$ ...` tails dropped."""
    cards = []
    for line in open(path):
        line = line.split(" $ ")[0].split("$ **")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def subckt_ports(path, name=None):
    for card in read_cards(path):
        f = card.split()
        if f[0].lower() == ".subckt" and (name is None or f[1] == name):
            return f[1], f[2:]
    raise ExtractError(f"{path}: no .subckt {name or ''}")


def devices(path):
    """[(model, w_nm, l_nm, (d, g, s, b))] of the X/M cards in a netlist (any subckt)."""
    out = []
    for card in read_cards(path):
        f = card.split()
        if f[0][0].lower() not in "xm" or len(f) < 6:
            continue
        pos = [t for t in f[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in f[1:] if "=" in t)
        model = pos[-1]
        if model not in MODELS:
            continue
        w, l = si(params["w"]), si(params["l"])
        m = int(si(params.get("m", "1")))
        out.append((model, round(w * 1e9), round(l * 1e9), tuple(pos[:4]), f[0][0].upper(), m))
    return out


def caps_ff(path):
    """[(a, b, fF)] of the C cards."""
    out = []
    for card in read_cards(path):
        f = card.split()
        if f[0][0].lower() == "c":
            out.append((f[1], f[2], si(f[3]) * 1e15))
    return out


def run_magic(cell, gds, schematic, out):
    os.makedirs(out, exist_ok=True)
    tcl = os.path.join(out, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(TCL.format(gds=os.path.abspath(gds), cell=cell, ports=" ".join(subckt_ports(schematic, cell)[1])))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                          cwd=out, env=tool_env(), capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    with open(os.path.join(out, "magic.log"), "w") as f:
        f.write(log)
    raw = os.path.join(out, f"{cell}__magic.spice")
    if proc.returncode != 0 or not os.path.exists(raw):
        raise ExtractError(f"magic failed on {gds} (rc {proc.returncode}), see {out}/magic.log")
    return raw


def wrap(cell, raw, schematic, out_path):
    """Rename Magic's subckt to <cell>__magic and put a <cell> subckt with schematic port order around it."""
    _, sch_ports = subckt_ports(schematic, cell)
    _, mag_ports = subckt_ports(raw, cell)
    missing = [p for p in sch_ports if p not in mag_ports]
    extra = [p for p in mag_ports if p not in sch_ports]
    if missing or extra:
        raise ExtractError(f"{cell}: Magic ports {mag_ports} vs schematic {sch_ports}: "
                           f"missing {missing} extra {extra}")
    body = open(raw).read()
    body = re.sub(rf"^\.subckt {re.escape(cell)} ", f".subckt {cell}__magic ", body, count=1, flags=re.M | re.I)
    with open(out_path, "w") as f:
        f.write(f"* {cell}: Magic extraction (devices + parasitic C) wrapped to the schematic port order\n")
        f.write(body.rstrip() + "\n\n")
        f.write(f".subckt {cell} {' '.join(sch_ports)}\n")
        f.write(f"Xmagic {' '.join(mag_ports)} {cell}__magic\n")
        f.write(".ends\n")
    return out_path


def check(cell, extracted, schematic):
    """Same devices (model, w, l, count) as the schematic, X cards only; returns a list of problems."""
    problems = []
    ext, sch = devices(extracted), devices(schematic)
    if any(d[4] != "X" for d in ext):
        problems.append("Magic wrote M cards; the kit models are subcircuits (X)")
    def key(ds):
        # parallel devices (same model, L, gate and source/drain nets) count as one of their summed
        # width: a 1.10 um transistor may be drawn as two 0.55 um fingers
        merged = {}
        for model, w, l, (d, g, s, _b), _kind, m in ds:
            k = (model, l, g, frozenset((d, s)))
            merged[k] = merged.get(k, 0) + w * m
        return sorted((k[0], w, k[1]) for k, w in merged.items())
    if key(ext) != key(sch):
        problems.append(f"devices differ: extracted {key(ext)} schematic {key(sch)}")
    nets = lambda ds: {n for d in ds for n in d[3]}  # noqa: E731
    if len(nets(ext)) != len(nets(sch)):
        problems.append(f"{len(nets(ext))} device nets extracted, {len(nets(sch))} in the schematic "
                        "(an open or a short; run LVS)")
    models = {[t for t in c.split() if "=" not in t][-1] for c in read_cards(extracted) if c[0] in "xXmM"}
    unknown = models - set(MODELS) - {f"{cell}__magic"}
    if unknown:
        problems.append(f"unknown device models: {sorted(unknown)}")
    return problems


def extract(cell, gds=None, schematic=None, out=None):
    t0 = time.time()
    gds = gds or f"{BUILD}/gds/{cell}.gds"
    schematic = schematic or f"{BUILD}/spice/{cell}.spice"
    out = out or f"{BUILD}/extract/{cell}"
    if not os.path.exists(gds):
        raise ExtractError(f"{cell}: no GDS at {gds}")
    if os.path.isdir(out):
        shutil.rmtree(out)
    raw = run_magic(cell, gds, schematic, out)
    path = wrap(cell, raw, schematic, os.path.join(out, f"{cell}.spice"))
    caps = caps_ff(path)
    return {"cell": cell, "spice": path, "devices": len(devices(path)),
            "cap_ff": sum(c for _, _, c in caps), "n_caps": len(caps),
            "problems": check(cell, path, schematic), "seconds": time.time() - t0}


DELAY_BENCH = """\
.include {stdcell}
.include {netlist}
vin in 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0)
xdrv a_n in VDD VSS sg13g2_inv_1
xdrv2 a a_n VDD VSS sg13g2_inv_1
{ties}
xdut {ports} {cell}
xl1 l1 {out} VDD VSS sg13g2_inv_1
xl2 l2 {out} VDD VSS sg13g2_inv_1
xl3 l3 {out} VDD VSS sg13g2_inv_1
xl4 l4 {out} VDD VSS sg13g2_inv_1
.tran 1p 5n
.meas tran tr TRIG v(a) VAL={{vdd/2}} RISE=1 TARG v({out}) VAL={{vdd/2}} CROSS=1
.meas tran tf TRIG v(a) VAL={{vdd/2}} FALL=1 TARG v({out}) VAL={{vdd/2}} CROSS=2
"""


def logic(expr, values):
    """Evaluate a Liberty-style function ('!(A ^ B)', '&', '|', '^', '!') on 0/1 values."""
    return eval(expr.replace("!", "~"), {"__builtins__": {}}, dict(values)) & 1


def delay(cell, netlist, corner="tt", tag="sch"):
    """Delay (ps) first input -> first output, other inputs held at a sensitising value,
    driven through two kit inv_1 and loaded with four (about FO4).  Needs cell.function 'Y = expr'."""
    import itertools
    from . import spice
    from .netlist import load_cell
    c = load_cell(f"cells/{cell}")
    out, expr = [t.strip() for t in c.function.split(";")[0].split("=", 1)]
    first, others = c.inputs[0], c.inputs[1:]
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        if logic(expr, {**env, first: 0}) != logic(expr, {**env, first: 1}):
            break
    else:
        raise ExtractError(f"{cell}: {first} never controls {out}")
    ties = "\n".join(f"v{p} {p} 0 {{vdd * {v}}}" for p, v in env.items())
    ports = " ".join({first: "a"}.get(p, p) for p in c.ports)
    body = DELAY_BENCH.format(stdcell=spice.STDCELL_SPICE, netlist=os.path.abspath(netlist), ties=ties,
                              ports=ports, cell=cell, out=out)
    r = spice.run(body, corner, name=f"extract_delay/{cell}/{tag}")
    return {k: v * 1e12 for k, v in r.items()}


def _delay_job(args):
    cell, corner = args
    sch = delay(cell, f"{BUILD}/spice/{cell}.spice", corner, "sch")
    ext = delay(cell, f"{BUILD}/extract/{cell}/{cell}.spice", corner, "ext")
    return cell, corner, sch, ext


def _job(cell):
    try:
        return extract(cell)
    except ExtractError as e:
        return {"cell": cell, "error": str(e)}


def main(argv):
    t0 = time.time()
    delays = "--delay" in argv        # also compare FO4 delays, schematic against extracted
    argv = [a for a in argv if a != "--delay"]
    names = argv or built_cells()
    bad = 0
    with ProcessPoolExecutor(max_workers=min(len(names), tech.cores())) as pool:
        for r in pool.map(_job, names):
            if "error" in r:
                print(f"{r['cell']}: ERROR {r['error']}", file=sys.stderr)
                bad += 1
                continue
            state = "ok" if not r["problems"] else "MISMATCH " + "; ".join(r["problems"])
            bad += bool(r["problems"])
            print(f"{r['cell']}: {r['devices']} transistors, {r['n_caps']} caps, "
                  f"{r['cap_ff']:.2f} fF total, {r['seconds']:.1f} s -> {r['spice']} [{state}]")
    from .netlist import load_cell
    comb = [c for c in names if "CLK" not in load_cell(f"cells/{c}").inputs
            and os.path.exists(f"{BUILD}/extract/{c}/{c}.spice")]
    jobs = [(c, k) for c in comb for k in ("tt", "ss", "ff")] if delays else []
    with ProcessPoolExecutor(max_workers=min(len(jobs) or 1, tech.cores())) as pool:
        for cell, corner, sch, ext in pool.map(_delay_job, jobs):
            print(f"{cell} {corner}: FO4 delay rise/fall schematic {sch['tr']:.1f}/{sch['tf']:.1f} ps, "
                  f"extracted {ext['tr']:.1f}/{ext['tf']:.1f} ps "
                  f"(+{100 * (ext['tr'] / sch['tr'] - 1):.0f} %/+{100 * (ext['tf'] / sch['tf'] - 1):.0f} %)")
    print(f"wall {time.time() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
