"""Pin access at our cells: the per-cell audit (each cell alone in the platform's track grid, OpenROAD's
pin_access) and the router's findings at cell pins in a routed block (GRT/DRT warnings, DRT's DRC report).

    python -m dovetick.block --audit-only [CELL...]     runs the audit (slow: minutes per cell)
"""
import hashlib
import json
import os
import re
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .orfs import BUILD, FLOW_HOME, OUR_LEF, PLATFORM, fmt_rect, run

AUDIT_DIR = BUILD / "block" / "pin_access"


def macro_hashes(path):
    """{macro: sha1 of its MACRO ... END text} of a LEF: an audit result is current while it matches."""
    text = Path(path).read_text()
    return {m.group(1): hashlib.sha1(m.group(0).encode()).hexdigest()[:16]
            for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1$", text, re.M | re.S)}


def lef_macros(path):
    return set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(), re.M)) if Path(path).exists() else set()


PA_SCRIPT = r"""
import sys, odb
from openroad import Design, Tech
P = sys.argv[1]
tech = Tech()
tech.readLef(P + "/lef/sg13g2_tech.lef")
tech.readLef(P + "/lef/sg13g2_stdcell.lef")
tech.readLef(sys.argv[2])
d = Design(tech)
db = tech.getDB()
chip = odb.dbChip.create(db, db.getTech())
blk = odb.dbBlock_create(chip, "pa")
cell, flip = sys.argv[3], sys.argv[4] == "MY"
PX = [int(v) for v in sys.argv[5].split(",")] if len(sys.argv) > 5 else list(range(7))
site = [l.findSite("CoreSite") for l in db.getLibs() if l.findSite("CoreSite")][0]
SW, RH = site.getWidth(), site.getHeight()
NX, NY = 7, 8      # Metal2 pitch 0.42 against the 0.48 site: 7 sites; Metal1 pitch 0.48 against 3.78 rows: 8 rows
m = db.findMaster(cell)
slot = -(-(m.getWidth() // SW + 8) // NX) * NX   # a multiple of 7 sites: px alone sets the phase
W = (NX * slot + 10) * SW
blk.setDieArea(odb.Rect(0, 0, W, (NY + 2) * RH))
for r in range(NY + 2):
    odb.dbRow_create(blk, f"row{r}", site, 0, r * RH, "MX" if r % 2 else "R0", "HORIZONTAL", W // SW, SW)
n = 0
for px in PX:
    for r in range(1, NY + 1):
        inst = odb.dbInst_create(blk, m, f"{cell}__x{px}_r{r}")
        o = "MX" if r % 2 else "R0"
        if flip:
            o = {"R0": "MY", "MX": "R180"}[o]
        inst.setOrient(o)
        inst.setLocation((px * slot + 5 + px) * SW, r * RH)
        inst.setPlacementStatus("PLACED")
        for it in inst.getITerms():
            if it.getMTerm().getSigType() in ("POWER", "GROUND"):
                continue
            net = odb.dbNet_create(blk, f"n{n}")
            n += 1
            it.connect(net)
for line in open(P + "/make_tracks.tcl"):
    if line.strip():
        d.evalTclString(line.strip())
d.evalTclString("set_routing_layers -signal Metal2-Metal5")
d.evalTclString("pin_access")
"""


def lef_geometry(path):
    """{macro: {'pins': {pin: [(layer, x0, y0, x1, y1)]}, 'obs': [(layer, ...)]}} from a LEF."""
    out, cur, pin, layer, in_obs = {}, None, None, None, False
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = out.setdefault(t[1], {"pins": {}, "obs": []})
        elif t[0] == "PIN" and cur is not None:
            pin, in_obs = t[1], False
            cur["pins"][pin] = []
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and cur is not None:
            r = (layer,) + tuple(float(v) for v in t[1:5])
            (cur["obs"] if in_obs else cur["pins"][pin]).append(r)
        elif t[0] == "END" and len(t) > 1 and cur is not None and t[1] == pin:
            pin = None
    return out


def _free_area(pin_rects, obs):
    """Parts of the pin's Metal1 not under any Metal2/Via1 OBS of the cell (rectangle subtraction)."""
    free = [r[1:] for r in pin_rects if r[0] == "Metal1"]
    for o in obs:
        if o[0] not in ("Metal2", "Via1"):
            continue
        ox0, oy0, ox1, oy1 = o[1:]
        nxt = []
        for x0, y0, x1, y1 in free:
            if ox1 <= x0 or ox0 >= x1 or oy1 <= y0 or oy0 >= y1:
                nxt.append((x0, y0, x1, y1))
                continue
            if y0 < oy0: nxt.append((x0, y0, x1, oy0))
            if oy1 < y1: nxt.append((x0, oy1, x1, y1))
            if x0 < ox0: nxt.append((x0, max(y0, oy0), ox0, min(y1, oy1)))
            if ox1 < x1: nxt.append((ox1, max(y0, oy0), x1, min(y1, oy1)))
        free = nxt
    return [tuple(round(v, 3) for v in r) for r in free if r[2] - r[0] > 1e-6 and r[3] - r[1] > 1e-6]


def pin_access_audit(cells, jobs=None):
    """Each cell alone at 7 x-phases x 8 rows (R0/MX rows, and again MY/R180) in the platform's track
    grid: which signal pins have no access point (DRT-0073), where, and what covers them."""
    d = AUDIT_DIR
    d.mkdir(parents=True, exist_ok=True)
    script = d / "pa.py"
    script.write_text(PA_SCRIPT)
    geo = lef_geometry(OUR_LEF)
    plat = FLOW_HOME / "platforms" / PLATFORM

    def one(job):
        cell, flip, px = job
        log = d / f"{cell}_{flip}_x{px}.log"
        rc, out, secs = run(["openroad", "-python", "-exit", "-no_splash", script, plat, OUR_LEF, cell, flip,
                             str(px)], log, check=False, timeout=3600)
        fails = re.findall(r"No access point for \S+__x(\d)_r(\d)/(\S+) \(", out)
        return cell, flip, rc, fails, secs

    # one openroad per cell, orientation and x phase (8 rows each): the biggest cells take minutes
    jobs_list = [(c, f, px) for c in sorted(cells) for f in ("R0", "MY") for px in range(7)]
    res = {}
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as ex:
        for cell, flip, rc, fails, secs in ex.map(one, jobs_list):
            r = res.setdefault(cell, {"pins": {}, "rc": {}, "seconds": 0.0})
            r["rc"][flip] = max(rc, r["rc"].get(flip, 0))
            r["seconds"] += secs
            for px, row, pin in fails:
                r["pins"].setdefault(pin, []).append((flip, int(px), int(row)))
    hashes = macro_hashes(OUR_LEF)
    for cell, r in res.items():
        r["lef"] = hashes.get(cell)
        g = geo.get(cell, {"pins": {}, "obs": []})
        r["free_m1"] = {pin: _free_area(g["pins"].get(pin, []), g["obs"]) for pin in r["pins"]}
        r["pin_m1"] = {pin: [x[1:] for x in g["pins"].get(pin, []) if x[0] == "Metal1"] for pin in r["pins"]}
    # merged with the earlier results of other cells (each entry carries its macro's hash)
    old = json.loads((d / "audit.json").read_text()) if (d / "audit.json").exists() else {}
    old.update(res)
    (d / "audit.json").write_text(json.dumps(old, indent=1))
    return res


def current_audit(cells):
    """The audit entries still of the current LEF (macro hash equal), and those of cells not audited."""
    path = AUDIT_DIR / "audit.json"
    old = json.loads(path.read_text()) if path.exists() else {}
    hashes = macro_hashes(OUR_LEF)
    cur = {c: r for c, r in old.items() if r.get("lef") and r["lef"] == hashes.get(c)}
    return cur, sorted(set(cells) - set(cur))


def describe_audit(res):
    lines = []
    for cell in sorted(res):
        r = res[cell]
        for pin, fails in sorted(r["pins"].items()):
            parts = []
            for flip, label in (("R0", "R0/MX rows"), ("MY", "MY/R180 rows")):
                by = defaultdict(set)
                for f, px, row in fails:
                    if f == flip:
                        by[row].add(round(((5 + px) % 7) * 0.48, 2))
                if not by:
                    parts.append(f"{label}: 0/56")
                    continue
                groups = defaultdict(list)
                for row, ph in by.items():
                    groups[tuple(sorted(ph))].append(round((row % 8) * 3.78, 2))
                desc = []
                for ph, rows in sorted(groups.items(), key=lambda t: -len(t[0])):
                    xs = "all x" if len(ph) == 7 else "x mod 3.36 in {" + ", ".join(f"{v:.2f}" for v in ph) + "}"
                    desc.append(f"{xs} at row y mod 30.24 in {{{', '.join(f'{v:.2f}' for v in sorted(rows))}}}")
                parts.append(f"{label}: {sum(len(v) for v in by.values())}/56 ({'; '.join(desc)})")
            free = [x for x in r["free_m1"].get(pin, []) if x[2] - x[0] >= 0.1 and x[3] - x[1] >= 0.1]
            lines.append(f"{cell} pin {pin}: no access point (DRT-0073) in {len(fails)} of 112 placements — "
                         + "; ".join(parts) + ". Pin Metal1 "
                         + ", ".join(fmt_rect(x) for x in r["pin_m1"].get(pin, [])) + "; "
                         + (f"Metal1 of the pin (>= 0.1 um each way) not under the cell's own Metal2/Via1 OBS: "
                            f"{', '.join(fmt_rect(x) for x in free)}" if free else
                            "none of it (>= 0.1 um each way) is clear of the cell's own Metal2/Via1 OBS, so no Via1 can land"))
        bad_rc = {k: v for k, v in r["rc"].items() if v != 0}
        if bad_rc:
            lines.append(f"{cell}: pin_access run exited {bad_rc} (see build/block/pin_access/{cell}_*.log)")
    return lines


# ------------------------------------------------------------------ router findings

def router_findings(paths, loc):
    """WARNING/ERROR lines of GRT/DRT mentioning instances, with pin shapes; DRT's DRC report."""
    found = []
    for name in ("5_1_grt.log", "5_2_route.log", "5_3_fillcell.log", "6_1_fill.log", "6_report.log"):
        log = paths.logs / name
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if not re.search(r"\[(WARNING|ERROR) (DRT|GRT)-\d+\]", line):
                continue
            if re.search(r"DRT-0349", line):  # tech LEF58_ENCLOSURE note, not about cells
                continue
            item = {"log": name, "line": line.strip()}
            m = re.search(r"for (\S+)/(\S+) \((\w+)\)", line) or re.search(r"(\S+)/(\S+) \((\w+)\)", line)
            if m:
                inst = m.group(1).replace("\\", "")
                ins, rects = loc.pin_rects(inst, m.group(2))
                if ins:
                    item.update(inst=inst, master=ins[1], orient=ins[2], origin=[ins[3], ins[4]], pin=m.group(2),
                                pin_rects=rects)
            found.append(item)
    drc_rpt = paths.reports / "5_route_drc.rpt"
    markers = parse_drt_report(drc_rpt) if drc_rpt.exists() else []
    for mk in markers:
        mk["where"] = loc.describe(*mk["box"])
    return found, markers


def parse_drt_report(path):
    """TritonRoute DRC report: 'violation type: X' / 'srcs: ...' / 'bbox = ( x, y ) - ( x, y ) on Layer L'."""
    out, cur = [], None
    for line in Path(path).read_text(errors="replace").splitlines():
        m = re.match(r"\s*violation type:\s*(.*)", line)
        if m:
            cur = {"rule": m.group(1).strip(), "srcs": "", "box": None, "layer": ""}
            out.append(cur)
            continue
        if cur is None:
            continue
        m = re.match(r"\s*srcs:\s*(.*)", line)
        if m:
            cur["srcs"] = m.group(1).strip()
        m = re.search(r"bbox = \(\s*([-\d.]+),\s*([-\d.]+)\s*\) - \(\s*([-\d.]+),\s*([-\d.]+)\s*\) on Layer (\S+)", line)
        if m:
            cur["box"] = tuple(float(m.group(i)) for i in range(1, 5))
            cur["layer"] = m.group(5)
    return [o for o in out if o["box"]]


