"""OpenROAD-flow-scripts on the ihp-sg13g2 platform: running a design's flow and reading what it left.

Used by dovetick/block.py (our block) and dovetick/flowbench.py (kit-only against kit + Dovetick).
Every tool call runs with PDK=ihp-sg13g2 and TMPDIR=/tmp (Yosys's abc hangs with a long TMPDIR).
"""
import json
import os
import re
import subprocess
import time
from collections import Counter, defaultdict
from pathlib import Path

from .spice import MAIN_CORNERS

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PLATFORM = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref/sg13g2_stdcell"
KIT_LIB = {"tt": STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
           "ss": STDCELL / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": STDCELL / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
KIT_V = [STDCELL / "verilog/sg13g2_stdcell.v", STDCELL / "verilog/sg13g2_udp.v"]
OUR_V = ROOT / "views/dovetick.v"
OUR_LEF = ROOT / "views/lef/dovetick.lef"
OUR_CDL = BUILD / "library/dovetick.cdl"      # every cell of ours (dovetick/build.py)
OUR_LIB_DIR = ROOT / "views/lib"
DROP_IN = ROOT / "views/orfs/dovetick.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNERS = MAIN_CORNERS


class FlowError(RuntimeError):
    pass


def env():
    e = dict(os.environ)
    e.update(PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), TMPDIR="/tmp", NO_COLOR="1")
    e.setdefault("TERM", "xterm")
    return e


def run(cmd, log, cwd=None, timeout=7200, check=True):
    """Run cmd, keep stdout+stderr in log; return (rc, text, seconds)."""
    t0 = time.monotonic()
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=env(), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(p.stdout)
    dt = time.monotonic() - t0
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-25:])
        raise FlowError(f"{cmd[0]} exited {p.returncode} (log {log}):\n{tail}")
    return p.returncode, p.stdout, dt


def our_libs(corner, lib_dir=OUR_LIB_DIR):
    """Our .lib of `corner` in lib_dir ([] if missing): the exact name, since dovetick_tt_*.lib also
    matches the kit's 1.50 V typical corner."""
    from .libwrite import lib_name
    path = Path(lib_dir) / f"{lib_name(corner)}.lib"
    return [path] if path.exists() else []


def liberty_cells(path):
    """{cell: {"dont_use", "ff", "footprint", "pins": {pin: direction}, "functions": {pin: function}}}
    of a Liberty file (a plain text scan that follows the brace depth)."""
    cells, cur, pin, depth = {}, None, None, 0
    for line in Path(path).read_text().splitlines():
        m = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if m and depth == 1:
            cur = cells[m.group(1)] = {"dont_use": False, "ff": False, "footprint": None, "pins": {}, "functions": {}}
        elif cur is not None and depth == 2:
            m = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if m:
                pin = m.group(1)
                _pin_attributes(line[m.end():], cur, pin)      # a pin group written on one line
            cur["dont_use"] |= bool(re.match(r"\s*dont_use\s*:\s*true", line))
            cur["ff"] |= bool(re.match(r"\s*ff\s*\(", line))
            m = re.match(r'\s*cell_footprint\s*:\s*"?([^";]+)"?\s*;', line)
            cur["footprint"] = m.group(1) if m else cur["footprint"]
        elif cur is not None and pin and depth == 3:
            _pin_attributes(line, cur, pin)
        depth += line.count("{") - line.count("}")
        if depth <= 2:
            pin = None
        if depth <= 1:
            cur = None
    return cells


def _pin_attributes(text, cell, pin):
    m = re.search(r'\bdirection\s*:\s*"?(\w+)"?\s*;', text)
    if m:
        cell["pins"][pin] = m.group(1)
    m = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', text)
    if m:
        cell["functions"][pin] = m.group(1)


class Paths:
    """Where ORFS puts one design's results, logs and reports under a WORK_HOME."""

    def __init__(self, work, design):
        self.work = Path(work).resolve()
        self.design = design
        base = f"{PLATFORM}/{design}/base"
        self.results = self.work / "results" / base
        self.logs = self.work / "logs" / base
        self.reports = self.work / "reports" / base
        self.synth_v = self.results / "1_2_yosys.v"
        self.final_odb = self.results / "6_final.odb"
        self.final_gds = self.results / "6_final.gds"
        self.final_v = self.results / "6_final.v"
        self.final_sdc = self.results / "6_final.sdc"
        self.final_spef = self.results / "6_final.spef"


def run_flow(config, paths, cores, taskset=None, target="finish", variables=()):
    """make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config WORK_HOME=... NUM_CORES=cores [VAR=value ...] target."""
    paths.work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={paths.work}",
           f"NUM_CORES={cores}", *variables, target]
    if taskset:
        cmd = ["taskset", "-c", taskset] + cmd
    print(f"[orfs] {' '.join(str(c) for c in cmd)}", flush=True)
    rc, out, secs = run(cmd, paths.work / f"flow_{target}.log", cwd=paths.work, check=False)
    return rc, secs, out


def flow_errors(out):
    return [ln.strip() for ln in out.splitlines() if re.search(r"^(ERROR|\[ERROR|Error)", ln.strip())][:20]


def step_times(paths):
    """Per-step elapsed seconds from the ORFS logs (their 'Elapsed time' lines)."""
    times = {}
    for log in sorted(paths.logs.glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text(errors="replace"))
        if m:
            h, mi, s = m[-1]
            times[log.stem] = (int(h or 0) * 3600 + int(mi) * 60 + float(s))
    return times


def netlist_cells(path):
    """{master: count} of the kit's and our cells instantiated in a gate-level Verilog netlist."""
    return Counter(re.findall(r"^\s*((?:sg13g2|dvt)_\w+)\s+\S+\s*\(", Path(path).read_text(), re.M))


def synth_cells(paths):
    v = paths.results / "1_synth.v"
    return netlist_cells(v if v.exists() else paths.synth_v)


def metrics(paths):
    """ORFS's final metrics (logs/.../6_report.json), {} if the flow did not get there."""
    f = paths.logs / "6_report.json"
    return json.loads(f.read_text()) if f.exists() else {}


def finish_power(paths):
    """{orfs corner: total W} from the final report's report_power (one block per corner)."""
    f = paths.reports / "6_finish.rpt"
    out, corner = {}, None
    if not f.exists():
        return out
    for line in f.read_text(errors="replace").splitlines():
        m = re.match(r"Corner: (\S+)", line)
        if m:
            corner = m.group(1)
        m = re.match(r"Total\s+\S+\s+\S+\s+\S+\s+(\S+)", line)
        if m and corner and corner not in out:
            out[corner] = float(m.group(1))
    return out


# ------------------------------------------------------------------ the routed database

DB_DUMP = r'''
import json, sys
from openroad import Design, Tech
tech = Tech()
d = Design(tech)
d.readDb(sys.argv[1])
blk = d.getBlock()
dbu = blk.getDbUnitsPerMicron()
out = {"dbu": dbu, "insts": [], "core": None, "die": None, "masters": {}}
c = blk.getCoreArea(); out["core"] = [c.xMin()/dbu, c.yMin()/dbu, c.xMax()/dbu, c.yMax()/dbu]
b = blk.getDieArea(); out["die"] = [b.xMin()/dbu, b.yMin()/dbu, b.xMax()/dbu, b.yMax()/dbu]
for inst in blk.getInsts():
    m = inst.getMaster()
    bb = inst.getBBox()
    out["insts"].append([inst.getName(), m.getName(), inst.getOrient(),
                         bb.xMin()/dbu, bb.yMin()/dbu, bb.xMax()/dbu, bb.yMax()/dbu])
    if m.getName() not in out["masters"]:
        pins = {}
        for mt in m.getMTerms():
            shapes = []
            for mp in mt.getMPins():
                for g in mp.getGeometry():
                    if g.getTechLayer() is None: continue
                    shapes.append([g.getTechLayer().getName(), g.xMin()/dbu, g.yMin()/dbu, g.xMax()/dbu, g.yMax()/dbu])
            pins[mt.getName()] = shapes
        out["masters"][m.getName()] = {"w": m.getWidth()/dbu, "h": m.getHeight()/dbu,
                                       "area": m.getWidth()*m.getHeight()/dbu/dbu,
                                       "type": str(m.getType()), "pins": pins}
json.dump(out, open(sys.argv[2], "w"))
'''


def db_dump(odb, out_json):
    """Instances, masters and their pins of an OpenROAD database, as JSON (out_json)."""
    out_json = Path(out_json)
    script = out_json.parent / "db_dump.py"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(DB_DUMP)
    run(["openroad", "-python", "-exit", "-no_splash", script, odb, out_json], out_json.with_suffix(".log"))
    return json.loads(out_json.read_text())


def db_summary(db):
    """Instance counts and areas per master, core area, cell area without fillers, our share."""
    counts, areas = Counter(), Counter()
    for ins in db["insts"]:
        m = db["masters"][ins[1]]
        counts[ins[1]] += 1
        areas[ins[1]] += m["area"]
    core = db["core"]
    core_area = (core[2] - core[0]) * (core[3] - core[1])
    phys = lambda m: m.startswith("sg13g2_fill") or m.startswith("sg13g2_decap")
    cell_area = sum(a for m, a in areas.items() if not phys(m))
    dvt = [m for m in counts if m.startswith("dvt_")]
    return {"counts": sorted(((m, counts[m], areas[m]) for m in counts), key=lambda t: (not t[0].startswith("dvt_"), t[0])),
            "core": core, "die": db["die"], "core_area": core_area, "cell_area": cell_area,
            "dvt_area": sum(areas[m] for m in dvt), "dvt_count": sum(counts[m] for m in dvt)}


def place(inst, master, x0, y0, x1, y1):
    """Cell-local rect -> absolute, for an instance [name, master, orient, bx0, by0, bx1, by1]."""
    _, _, o, bx0, by0, bx1, by1 = inst
    w, h = master["w"], master["h"]
    if o in ("MX", "R180"):
        y0, y1 = h - y1, h - y0
    if o in ("MY", "R180"):
        x0, x1 = w - x1, w - x0
    if o not in ("R0", "MX", "MY", "R180"):
        raise FlowError(f"orientation {o} not handled")
    return (round(bx0 + x0, 4), round(by0 + y0, 4), round(bx0 + x1, 4), round(by0 + y1, 4))


class Locator:
    """Which instance and pin lie under a point/box of the routed block."""

    def __init__(self, db):
        self.db = db
        self.rows = defaultdict(list)
        for i in db["insts"]:
            self.rows[round(i[4], 3)].append(i)

    def insts_at(self, x0, y0, x1, y1, margin=0.0):
        hits = []
        for ins in self.db["insts"]:
            if ins[3] - margin <= x1 and ins[5] + margin >= x0 and ins[4] - margin <= y1 and ins[6] + margin >= y0:
                hits.append(ins)
        return hits

    def pins_near(self, ins, x0, y0, x1, y1, margin=0.3):
        m = self.db["masters"][ins[1]]
        out = []
        for pin, shapes in m["pins"].items():
            for layer, a, b, c, d in shapes:
                r = place(ins, m, a, b, c, d)
                if r[0] - margin <= x1 and r[2] + margin >= x0 and r[1] - margin <= y1 and r[3] + margin >= y0:
                    out.append((pin, layer, r))
        return out

    def pin_rects(self, inst_name, pin):
        for ins in self.db["insts"]:
            if ins[0] == inst_name:
                m = self.db["masters"][ins[1]]
                return ins, [(l, place(ins, m, a, b, c, d)) for l, a, b, c, d in m["pins"].get(pin, [])]
        return None, []

    def describe(self, x0, y0, x1, y1):
        parts = []
        for ins in self.insts_at(x0, y0, x1, y1):
            if ins[1].startswith("sg13g2_fill"):
                continue
            pins = sorted({p for p, _, _ in self.pins_near(ins, x0, y0, x1, y1)})
            parts.append(f"{ins[0]} ({ins[1]} {ins[2]} @ {ins[3]:.2f},{ins[4]:.2f})"
                         + (f" pins {','.join(pins)}" if pins else ""))
        return "; ".join(parts) or "no cell (routing/fill only)"


def fmt_rect(r):
    return f"({r[0]:.3f}, {r[1]:.3f})-({r[2]:.3f}, {r[3]:.3f})"
