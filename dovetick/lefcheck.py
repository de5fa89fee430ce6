"""An independent check of a cell's LEF abstract against its GDS.

    python -m dovetick.lefcheck [--lef-dir views/lef] [--gds-dir build/gds] [CELL...]
        (all cells of cells/ that have a LEF or a GDS by default; one line per cell, each problem
        indented under it; exit code 1 if any cell has a problem)

It shares no geometry code with the LEF writer (dovetick/lef.py): it reads the LEF text with a
reader of its own and the GDS with klayout.db, and finds the nets with KLayout's own extractor
(LayoutToNetlist).  What it holds, per cell (`check(lef_path, gds_path, cell_name)` returns the
list of problems, empty = clean):
  - the LEF parses: our subset (VERSION, BUSBITCHARS, DIVIDERCHAR, MACRO with CLASS, ORIGIN,
    FOREIGN, SIZE, SYMMETRY, SITE, PIN with DIRECTION, USE, SHAPE, ANTENNA*, PORT with LAYER and
    RECT, OBS with LAYER and RECT, END).  Bad input is one problem "file:line:col: what is wrong";
  - ORIGIN 0 0, SIZE = the prBoundary (189/4) box, which starts at 0,0;
  - the PIN names = the texts on Metal1 text (8/25) that name a port of the schematic
    (cells/<cell>/netlist.py: inputs, outputs, VDD, VSS), and every port has such a text;
  - each PIN rectangle lies inside the GDS shapes of the net carrying the text of the pin's name:
    on Metal1 inside that net's Metal1 pin shapes (8/2), on Metal2 / Via1 inside its Metal2 (10/0)
    / Via1 (19/0);
  - every GDS Metal1 pin shape (8/2) is covered by the PIN rectangles of its net's name; all GDS
    Metal1 by the PIN and OBS Metal1 rectangles together; no OBS Metal1 rectangle overlaps a pin
    shape of a net whose metal the rectangle is not; the Via1 / Metal2 of nets without a port
    text is covered by OBS Via1 / Metal2 (and that of port nets by the pin's or OBS rectangles).
Nets: Metal1 (8/0 with its pin shapes 8/2), Via1 to Metal1 and Metal2, Cont (6/0) to Metal1, to
GatPoly (5/0) and to source/drain (Activ 1/0 minus GatPoly); texts 8/25 attached to Metal1.  A
pin's Metal1 pieces may join only through Metal2 or through poly/diffusion in this library.
Every problem about a LEF rectangle names the LEF file and line (file:line: ...).
"""
import argparse
import os
import re
import sys
import time
from decimal import Decimal

import klayout.db as db

PRB = (189, 4)
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
M1, M1_PIN, M1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, M2 = (19, 0), (10, 0)
LAYERS = ("Metal1", "Via1", "Metal2")   # the LEF layers our cells draw
MAX_LISTED = 5                          # uncovered GDS pieces listed per kind before "... and N more"


# ----------------------------------------------------------------------------------------------
# LEF reader (our subset)

class LefSyntaxError(Exception):
    def __init__(self, path, line, col, what):
        super().__init__(f"{path}:{line}:{col}: {what}")
        self.path, self.line, self.col, self.what = path, line, col, what


class Tok:
    __slots__ = ("text", "line", "col", "quoted")

    def __init__(self, text, line, col, quoted=False):
        self.text, self.line, self.col, self.quoted = text, line, col, quoted


class Rect:
    """One RECT: layer name, corners in um (Decimal, as written), its line."""

    def __init__(self, layer, vals, line, col):
        self.layer, self.vals, self.line, self.col = layer, vals, line, col

    def text(self):
        return " ".join(str(v) for v in self.vals)


class Pin:
    def __init__(self, name, line):
        self.name, self.line, self.rects = name, line, []


class Macro:
    def __init__(self, name, line):
        self.name, self.line = name, line
        self.size = self.origin = self.foreign = None   # (values..., line)
        self.pins = []                                   # [Pin] in file order
        self.obs = []                                    # [Rect]


NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)\Z")


def tokens(path, text):
    """Whitespace-separated tokens with their line and column (1-based); ';' is always a token of
    its own; "..." is one token; '#' starts a comment to the end of the line."""
    out = []
    for ln, line in enumerate(text.split("\n"), 1):
        i, n = 0, len(line)
        while i < n:
            c = line[i]
            if c in " \t\r\f\v":
                i += 1
            elif c == "#":
                break
            elif c == ";":
                out.append(Tok(";", ln, i + 1))
                i += 1
            elif c == '"':
                j = line.find('"', i + 1)
                if j < 0:
                    raise LefSyntaxError(path, ln, i + 1, "string not closed on its line (missing '\"')")
                out.append(Tok(line[i + 1:j], ln, i + 1, quoted=True))
                i = j + 1
            else:
                j = i
                while j < n and line[j] not in " \t\r\f\v;#\"":
                    j += 1
                out.append(Tok(line[i:j], ln, i + 1))
                i = j
    lines = text.split("\n")
    out.append(Tok(None, len(lines), len(lines[-1]) + 1))   # end of file
    return out


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.toks = tokens(path, text)
        self.k = 0

    def peek(self):
        return self.toks[self.k]

    def next(self):
        t = self.toks[self.k]
        if t.text is not None:
            self.k += 1
        return t

    def fail(self, tok, what):
        raise LefSyntaxError(self.path, tok.line, tok.col, what)

    @staticmethod
    def show(tok):
        return "end of file" if tok.text is None else f"{tok.text!r}"

    def word(self, what):
        t = self.next()
        if t.text is None or (t.text == ";" and not t.quoted):
            self.fail(t, f"expected {what}, found {self.show(t)}")
        return t

    def semicolon(self, after):
        t = self.next()
        if t.text != ";" or t.quoted:
            self.fail(t, f"expected ';' to end {after}, found {self.show(t)}")

    def number(self, what):
        t = self.next()
        if t.text is None or t.quoted or not NUMBER.match(t.text):
            self.fail(t, f"expected {what} (a number), found {self.show(t)}")
        return Decimal(t.text)

    def skip_statement(self, kw):
        """KEYWORD anything ;  (for statements whose values this check does not use)"""
        while True:
            t = self.next()
            if t.text is None:
                self.fail(t, f"end of file inside {kw.text} (line {kw.line}): missing ';'")
            if t.text == ";" and not t.quoted:
                return

    def close(self, opener, kind, name):
        """END <name> of a MACRO or PIN."""
        t = self.next()
        if t.text is None:
            self.fail(t, f"end of file inside {kind} {name} (opened at line {opener.line}): missing END {name}")
        if t.text != name:
            self.fail(t, f"END {t.text} does not close {kind} {name} (opened at line {opener.line})")

    def read(self):
        macros = []
        while True:
            t = self.next()
            if t.text is None:
                return macros
            kw = t.text.upper()
            if kw == "VERSION":
                self.number("a LEF version")
                self.semicolon("VERSION")
            elif kw in ("BUSBITCHARS", "DIVIDERCHAR"):
                self.word(f"the {kw} string")
                self.semicolon(kw)
            elif kw == "MACRO":
                macros.append(self.macro(t))
            elif kw == "END":
                e = self.next()
                if e.text is None or e.text.upper() != "LIBRARY":
                    self.fail(e, f"expected END LIBRARY, found END {'' if e.text is None else e.text}".rstrip())
                rest = self.peek()
                if rest.text is not None:
                    self.fail(rest, f"{self.show(rest)} after END LIBRARY")
                return macros
            else:
                self.fail(t, f"unexpected {t.text!r} (this reader knows VERSION, BUSBITCHARS, DIVIDERCHAR, "
                             f"MACRO and END LIBRARY at the top level)")

    def macro(self, opener):
        name = self.word("a macro name after MACRO").text
        m = Macro(name, opener.line)
        while True:
            t = self.next()
            if t.text is None:
                self.fail(t, f"end of file inside MACRO {name} (opened at line {opener.line}): missing END {name}")
            kw = t.text.upper()
            if kw == "END":
                self.close(opener, "MACRO", name)
                return m
            if kw in ("CLASS", "SYMMETRY", "SITE", "EEQ", "LEQ", "SOURCE", "POWER", "PROPERTY"):
                self.skip_statement(t)
            elif kw == "ORIGIN":
                if m.origin:
                    self.fail(t, f"second ORIGIN in MACRO {name} (first at line {m.origin[2]})")
                m.origin = (self.number("ORIGIN x"), self.number("ORIGIN y"), t.line)
                self.semicolon("ORIGIN")
            elif kw == "FOREIGN":
                fname = self.word("a cell name after FOREIGN").text
                pt = None
                if self.peek().text != ";":
                    pt = (self.number("FOREIGN x"), self.number("FOREIGN y"))
                    if self.peek().text != ";":
                        self.word("an orientation")
                self.semicolon("FOREIGN")
                m.foreign = (fname, pt, t.line)
            elif kw == "SIZE":
                if m.size:
                    self.fail(t, f"second SIZE in MACRO {name} (first at line {m.size[2]})")
                w = self.number("SIZE width")
                by = self.next()
                if by.text is None or by.text.upper() != "BY":
                    self.fail(by, f"expected BY in SIZE <width> BY <height>, found {self.show(by)}")
                m.size = (w, self.number("SIZE height"), t.line)
                self.semicolon("SIZE")
            elif kw == "PIN":
                m.pins.append(self.pin(t))
            elif kw == "OBS":
                m.obs += self.geometry(t, "OBS")
            else:
                self.fail(t, f"unexpected {t.text!r} in MACRO {name}")

    def pin(self, opener):
        name = self.word("a pin name after PIN").text
        p = Pin(name, opener.line)
        while True:
            t = self.next()
            if t.text is None:
                self.fail(t, f"end of file inside PIN {name} (opened at line {opener.line}): missing END {name}")
            kw = t.text.upper()
            if kw == "END":
                self.close(opener, "PIN", name)
                return p
            if kw in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
                      "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
                      "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR", "MUSTJOIN",
                      "PROPERTY", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "TAPERRULE"):
                self.skip_statement(t)
            elif kw == "PORT":
                p.rects += self.geometry(t, f"PORT of PIN {name}")
            else:
                self.fail(t, f"unexpected {t.text!r} in PIN {name}")

    def geometry(self, opener, where):
        """LAYER/RECT statements up to END (of a PORT or OBS)."""
        out, layer = [], None
        while True:
            t = self.next()
            if t.text is None:
                self.fail(t, f"end of file inside {where} (opened at line {opener.line}): missing END")
            kw = t.text.upper()
            if kw == "END":
                return out
            if kw == "LAYER":
                layer = self.word("a layer name after LAYER").text
                while self.peek().text not in (";", None):   # SPACING / DESIGNRULEWIDTH values
                    self.next()
                self.semicolon("LAYER")
            elif kw == "RECT":
                if layer is None:
                    self.fail(t, f"RECT before any LAYER in {where}")
                nxt = self.peek()
                if nxt.text is not None and nxt.text.upper() == "MASK":
                    self.fail(nxt, "RECT MASK is not in this reader's subset")
                vals = []
                for what in ("x1", "y1", "x2", "y2"):
                    nt = self.peek()
                    if nt.text == ";" and not nt.quoted:
                        self.fail(nt, f"RECT needs 4 numbers (x1 y1 x2 y2), found {len(vals)} before ';'")
                    vals.append(self.number(f"RECT {what}"))
                end = self.peek()
                if end.text is not None and NUMBER.match(end.text):
                    self.fail(end, "RECT has more than 4 numbers (x1 y1 x2 y2)")
                self.semicolon("RECT")
                if vals[0] == vals[2] or vals[1] == vals[3]:
                    self.fail(t, f"RECT {' '.join(map(str, vals))} has no area")
                out.append(Rect(layer, vals, t.line, t.col))
            else:
                self.fail(t, f"unexpected {t.text!r} in {where} (expected LAYER, RECT or END)")


def read_lef(path):
    """{macro name: Macro} of a LEF file of our subset; raises LefSyntaxError (file:line:col) or
    OSError."""
    with open(path, "rb") as f:
        data = f.read()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        head = data[:e.start]
        line = head.count(b"\n") + 1
        col = len(head) - (head.rfind(b"\n") + 1) + 1
        raise LefSyntaxError(path, line, col, f"byte 0x{data[e.start]:02x} is not UTF-8 text") from None
    macros = {}
    for m in Reader(path, text).read():
        if m.name in macros:
            raise LefSyntaxError(path, m.line, 1, f"MACRO {m.name} again (first at line {macros[m.name].line})")
        macros[m.name] = m
    return macros


# ----------------------------------------------------------------------------------------------
# GDS side

def _um(v, dbu):
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def _area(a, dbu):
    return f"{a * dbu * dbu:.6f}".rstrip("0").rstrip(".")


def _box_text(b, dbu):
    return f"{_um(b.left, dbu)},{_um(b.bottom, dbu)}-{_um(b.right, dbu)},{_um(b.top, dbu)}"


class Gds:
    """The cell flattened, its layers as regions, its nets from KLayout's LayoutToNetlist."""

    def __init__(self, path, cell_name):
        self.ly = ly = db.Layout()
        ly.read(path)
        top = ly.cell(cell_name)
        if top is None:
            raise ValueError(f"{path}: no cell {cell_name}")
        top.flatten(True)
        self.top, self.dbu = top, ly.dbu
        self.idx = {ld: ly.layer(*ld) for ld in (PRB, ACTIV, POLY, CONT, M1, M1_PIN, M1_TEXT, VIA1, M2)}
        self.region = {ld: db.Region(top.begin_shapes_rec(self.idx[ld])).merged()
                       for ld in (PRB, M1, M1_PIN, VIA1, M2)}
        self.texts = []   # (string, x, y)
        for s in top.shapes(self.idx[M1_TEXT]).each():
            if s.is_text():
                self.texts.append((s.text.string, s.text.x, s.text.y))
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        self.l2n = l2n
        lay = {name: l2n.make_layer(self.idx[ld], name) for name, ld in
               (("Metal1", M1), ("Metal1.pin", M1_PIN), ("Via1", VIA1), ("Metal2", M2), ("Cont", CONT),
                ("GatPoly", POLY), ("Activ", ACTIV))}
        sd = lay["Activ"] - lay["GatPoly"]
        l2n.register(sd, "SourceDrain")
        text = l2n.make_text_layer(self.idx[M1_TEXT], "Metal1.text")
        for name in ("Metal1", "Metal1.pin", "Via1", "Metal2", "Cont", "GatPoly"):
            l2n.connect(lay[name])
        l2n.connect(sd)
        for a, b in (("Metal1", "Metal1.pin"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Cont", "Metal1"),
                     ("Cont", "GatPoly")):
            l2n.connect(lay[a], lay[b])
        l2n.connect(lay["Cont"], sd)
        l2n.connect(lay["Metal1"], text)
        l2n.extract_netlist()
        self.lay = lay
        self.circuit = l2n.netlist().circuit_by_name(cell_name)

    def net_at(self, x, y):
        """The net of the Metal1 (or Metal1 pin shape) under a point, or None."""
        for layer in ("Metal1", "Metal1.pin"):
            net = self.l2n.probe_net(self.lay[layer], db.Point(x, y))
            if net is not None:
                return net
        return None

    def of_net(self, net, layer):
        """Region of one net's shapes on one of our layers (merged)."""
        return self.l2n.shapes_of_net(net, self.lay[layer], True).merged()


# ----------------------------------------------------------------------------------------------
# the check

def ports_of(cell_name):
    from .netlist import load_cell
    cell = load_cell(f"cells/{cell_name}")
    return list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]


def check(lef_path, gds_path, cell_name, ports=None):
    """Problems of lef_path's MACRO cell_name against gds_path (top cell cell_name); [] = clean.
    ports: the schematic's port names (default: from cells/<cell_name>/netlist.py)."""
    try:
        macros = read_lef(lef_path)
    except LefSyntaxError as e:
        return [str(e)]
    except OSError as e:
        return [f"{lef_path}: cannot read: {e.strerror or e}"]
    m = macros.get(cell_name)
    if m is None:
        return [f"{lef_path}: no MACRO {cell_name} (found {', '.join(sorted(macros)) or 'none'})"]
    if not os.path.isfile(gds_path):
        return [f"{gds_path}: no such GDS"]
    try:
        g = Gds(gds_path, cell_name)
    except (ValueError, RuntimeError) as e:
        return [f"{gds_path}: {e}"]
    if ports is None:
        try:
            ports = ports_of(cell_name)
        except (OSError, AttributeError, ImportError, SyntaxError) as e:
            return [f"cells/{cell_name}/netlist.py: cannot read the ports: {e}"]
    problems = []
    L = lef_path
    dbu = g.dbu
    scale = Decimal(1) / Decimal(repr(dbu))

    def to_dbu(v):
        d = v * scale
        return int(d) if d == d.to_integral_value() else None

    # -- frame: ORIGIN, SIZE, FOREIGN
    if m.origin is None:
        problems.append(f"{L}:{m.line}: MACRO {cell_name} has no ORIGIN (expected ORIGIN 0 0)")
    elif m.origin[:2] != (0, 0):
        problems.append(f"{L}:{m.origin[2]}: ORIGIN {m.origin[0]} {m.origin[1]}, expected 0 0")
    if m.foreign is not None and (m.foreign[0] != cell_name or (m.foreign[1] not in (None, (0, 0)))):
        problems.append(f"{L}:{m.foreign[2]}: FOREIGN {m.foreign[0]} {m.foreign[1] or ''}, expected {cell_name} 0 0")
    prb = g.region[PRB]
    if prb.count() != 1 or not prb.is_box():
        problems.append(f"{gds_path}: prBoundary (189/4) is not one box ({prb.count()} polygons)")
    else:
        bb = prb.bbox()
        if (bb.left, bb.bottom) != (0, 0):
            problems.append(f"{gds_path}: prBoundary starts at {_um(bb.left, dbu)},{_um(bb.bottom, dbu)}, not 0,0")
        if m.size is None:
            problems.append(f"{L}:{m.line}: MACRO {cell_name} has no SIZE")
        elif (to_dbu(m.size[0]), to_dbu(m.size[1])) != (bb.width(), bb.height()):
            problems.append(f"{L}:{m.size[2]}: SIZE {m.size[0]} BY {m.size[1]}, but the prBoundary is "
                            f"{_um(bb.width(), dbu)} by {_um(bb.height(), dbu)}")

    # -- port texts and their nets
    port_set = set(ports)
    text_at, text_net = {}, {}
    for s, x, y in g.texts:
        if s not in port_set:
            continue    # internal net names for LVS
        if s in text_at:
            problems.append(f"{gds_path}: port text {s} twice (at {_um(x, dbu)},{_um(y, dbu)} and "
                            f"{_um(text_at[s][0], dbu)},{_um(text_at[s][1], dbu)})")
            continue
        text_at[s] = (x, y)
        net = g.net_at(x, y)
        if net is None:
            problems.append(f"{gds_path}: port text {s} at {_um(x, dbu)},{_um(y, dbu)} is not on Metal1")
        else:
            text_net[s] = net
    by_net = {}
    for s, net in text_net.items():
        by_net.setdefault(net.cluster_id, []).append(s)
    for names in by_net.values():
        if len(names) > 1:
            problems.append(f"{gds_path}: port texts {', '.join(sorted(names))} are on one net (a short)")
    for p in ports:
        if p not in text_at:
            problems.append(f"{gds_path}: schematic port {p} has no text on Metal1 text (8/25)")

    # -- pin names
    seen = {}
    for p in m.pins:
        if p.name in seen:
            problems.append(f"{L}:{p.line}: PIN {p.name} again (first at line {seen[p.name].line})")
        else:
            seen[p.name] = p
    for name in sorted(set(seen) - set(text_at)):
        problems.append(f"{L}:{seen[name].line}: PIN {name} has no port text of that name in the GDS "
                        f"(port texts: {', '.join(sorted(text_at))})")
    for name in sorted(set(text_at) - set(seen)):
        problems.append(f"{L}: no PIN {name}, but the GDS has port text {name}")

    # -- per-net GDS shapes of the port nets
    net_shapes = {}
    for s, net in text_net.items():
        net_shapes[s] = {"Metal1": g.of_net(net, "Metal1") + g.of_net(net, "Metal1.pin"),
                         "pin": g.of_net(net, "Metal1.pin"), "Via1": g.of_net(net, "Via1"),
                         "Metal2": g.of_net(net, "Metal2")}
        net_shapes[s]["Metal1"] = net_shapes[s]["Metal1"].merged()
    where_of = {"Metal1": "Metal1 pin shapes (8/2)", "Via1": "Via1 (19/0)", "Metal2": "Metal2 (10/0)"}
    target_of = {"Metal1": "pin", "Via1": "Via1", "Metal2": "Metal2"}

    def box_of(r):
        vals = [to_dbu(v) for v in r.vals]
        if None in vals:
            problems.append(f"{L}:{r.line}: RECT {r.text()} is off the {_um(1, dbu)} um database grid")
            return None
        x1, y1, x2, y2 = vals
        return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def owners(reg, kind):
        """Port names whose GDS `kind` shapes the region overlaps (for the message)."""
        return sorted(s for s, sh in net_shapes.items() if not (sh[kind] & reg).is_empty())

    # -- every PIN rectangle on its own net's shapes
    lef_pin = {layer: {} for layer in LAYERS}    # layer -> pin name -> Region
    lef_obs = {layer: db.Region() for layer in LAYERS}
    for p in m.pins:
        for r in p.rects:
            if r.layer not in LAYERS:
                problems.append(f"{L}:{r.line}: PIN {p.name} RECT on layer {r.layer}: our cells draw pins only on "
                                f"{', '.join(LAYERS)}")
                continue
            box = box_of(r)
            if box is None:
                continue
            lef_pin[r.layer].setdefault(p.name, db.Region()).insert(box)
            if p.name not in net_shapes or p is not seen.get(p.name):
                continue    # reported above: no net to hold it against
            target = net_shapes[p.name][target_of[r.layer]]
            out = db.Region(box) - target
            if not out.is_empty():
                kind = target_of[r.layer]
                others = [o for o in owners(db.Region(box), kind) if o != p.name]
                on = f"; it lies on {'/'.join(others)}'s" if others else ""
                problems.append(f"{L}:{r.line}: PIN {p.name} RECT {r.text()} ({r.layer}) is not inside the GDS "
                                f"{where_of[r.layer]} of net {p.name}: {_area(out.area(), dbu)} um2 outside at "
                                f"{_box_text(out.bbox(), dbu)}{on}")
    for r in m.obs:
        if r.layer not in LAYERS:
            problems.append(f"{L}:{r.line}: OBS RECT on layer {r.layer}: our cells draw only {', '.join(LAYERS)}")
            continue
        box = box_of(r)
        if box is None:
            continue
        lef_obs[r.layer].insert(box)
        if r.layer == "Metal1":
            reg = db.Region(box)
            for s, sh in net_shapes.items():
                if not (sh["pin"] & reg).is_empty() and not (reg - sh["Metal1"]).is_empty():
                    problems.append(f"{L}:{r.line}: OBS RECT {r.text()} (Metal1) overlaps the pin shape of {s} at "
                                    f"{_box_text((sh['pin'] & reg).bbox(), dbu)} and is not {s}'s own metal")

    def uncovered(region, cover, what, by):
        left = (region - cover).merged()
        pieces = list(left.each())
        for poly in pieces[:MAX_LISTED]:
            problems.append(f"{L}: {what} at {_box_text(poly.bbox(), dbu)} ({gds_path}) is not covered by {by}")
        if len(pieces) > MAX_LISTED:
            problems.append(f"{L}: {what}: {len(pieces) - MAX_LISTED} more pieces not covered by {by}")

    def union(d):
        out = db.Region()
        for reg in d.values():
            out += reg
        return out.merged()

    # -- coverage
    all_pin_m1 = db.Region()
    for s, sh in net_shapes.items():
        all_pin_m1 += sh["pin"]
        uncovered(sh["pin"], lef_pin["Metal1"].get(s, db.Region()), f"GDS Metal1 pin shape (8/2) of {s}",
                  f"PIN {s} Metal1")
    stray = (g.region[M1_PIN] - all_pin_m1).merged()
    for poly in list(stray.each())[:MAX_LISTED]:
        problems.append(f"{gds_path}: Metal1 pin shape (8/2) at {_box_text(poly.bbox(), dbu)} is on no port's net")
    off_m1 = (g.region[M1_PIN] - g.region[M1]).merged()
    if not off_m1.is_empty():
        problems.append(f"{gds_path}: Metal1 pin shape (8/2) at {_box_text(off_m1.bbox(), dbu)} is not on Metal1 (8/0)")
    all_m1 = (g.region[M1] + g.region[M1_PIN]).merged()
    uncovered(all_m1, union(lef_pin["Metal1"]) + lef_obs["Metal1"], "GDS Metal1", "PIN or OBS Metal1")
    for layer, ld in (("Via1", VIA1), ("Metal2", M2)):
        port = db.Region()
        for s, sh in net_shapes.items():
            port += sh[layer]
            uncovered(sh[layer], lef_pin[layer].get(s, db.Region()) + lef_obs[layer], f"GDS {layer} of port net {s}",
                      f"PIN {s} or OBS {layer}")
        uncovered(g.region[ld] - port, lef_obs[layer], f"GDS {layer} of an internal net", f"OBS {layer}")
    return problems


# ----------------------------------------------------------------------------------------------

def default_cells(lef_dir, gds_dir):
    from .build import cell_names
    return [c for c in cell_names() if os.path.isfile(f"{lef_dir}/{c}.lef") or os.path.isfile(f"{gds_dir}/{c}.gds")]


def main(argv):
    ap = argparse.ArgumentParser(prog="python -m dovetick.lefcheck",
                                 description="check each cell's LEF abstract against its GDS")
    ap.add_argument("--lef-dir", default="views/lef")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("cells", nargs="*", metavar="CELL")
    a = ap.parse_args(argv)
    cells = a.cells or default_cells(a.lef_dir, a.gds_dir)
    if not cells:
        print(f"lefcheck: no cells (nothing in {a.lef_dir} or {a.gds_dir})")
        return 1
    t0 = time.perf_counter()
    from . import netlist   # noqa: F401  (imports Hdl21 once, so that no cell's time carries it)
    print(f"lefcheck: start-up {time.perf_counter() - t0:.2f} s")
    bad = 0
    for c in cells:
        t0 = time.perf_counter()
        problems = check(f"{a.lef_dir}/{c}.lef", f"{a.gds_dir}/{c}.gds", c)
        dt = time.perf_counter() - t0
        if problems:
            bad += 1
            print(f"{c}: {len(problems)} problem{'s' if len(problems) > 1 else ''} ({dt:.2f} s)")
            for p in problems:
                print(f"    {p}")
        else:
            print(f"{c}: clean ({dt:.2f} s)")
    print(f"lefcheck: {len(cells) - bad} of {len(cells)} cells clean")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
