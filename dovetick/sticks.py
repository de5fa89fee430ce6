"""Stick-diagram text format: parsing, checks and connectivity.  See docs/sticks.md.

A sticks file holds a header (cell, width, pin), a grid whose first and last rows
are the VDD and VSS rails, and labels.  This module knows nothing of geometry:
it turns the text into a checked grid, the nets it draws and the transistors it
draws.  Every error names file:line:column.
"""
import re

# Layers each grid character stands for.
# gate classes: the digits and the capital letters other than N and P (contacted diffusion)
GATE_CHARS = set("123456789ABCDEFGHIJKLMOQRSTUVWXYZ")
ACTIV_CHARS = set("npNP") | GATE_CHARS
POLY_CHARS = set("|#+") | GATE_CHARS
M1_CHARS = set("NP#-+=")
CONT_DIFF = set("NP")
CONT_POLY = set("#")
KNOWN = set(".=") | ACTIV_CHARS | POLY_CHARS | M1_CHARS
# The optional Metal2 overlay ('m2' block, same shape as the grid): '-' wire, 'v' Via1 down to Metal1.
M2_CHARS = set("-v")
M2_KNOWN = set(".") | M2_CHARS


class SticksError(Exception):
    """A fault in a sticks file, with its place: file:line:col: what is wrong."""

    def __init__(self, path, line, col, msg):
        self.path, self.line, self.col, self.msg = path, line, col, msg
        super().__init__(f"{path}:{line}:{col}: {msg}")

    def __reduce__(self):
        # picklable, so an error raised in a process-pool worker reaches the parent as itself
        return (SticksError, (self.path, self.line, self.col, self.msg))


class Sticks:
    """A parsed, checked sticks file."""

    def __init__(self, path):
        self.path = path
        self.cell = None
        self.widths = {}      # digit -> (w_nm, l_nm)
        self.pins = []
        self.pin_pos = {}     # pin -> (line, col) of its name on the pin line
        self.rows = []        # grid rows (strings), rows[0] = VDD rail, rows[-1] = VSS rail
        self.row_line = []    # file line number of each grid row
        self.m2rows = []      # Metal2 overlay rows ('' if none), same shape as rows
        self.m2_line = []
        self.labels = []      # (name, r, c, line)
        self.grid_col0 = 1    # file column of grid column 0

    # -- helpers ---------------------------------------------------------------
    def err(self, r, c, msg):
        """Error at grid row r, grid column c."""
        return SticksError(self.path, self.row_line[r], c + self.grid_col0, msg)

    def ch(self, r, c):
        if 0 <= r < len(self.rows) and 0 <= c < len(self.rows[0]):
            return self.rows[r][c]
        return "."

    def m2(self, r, c):
        if 0 <= r < len(self.m2rows) and 0 <= c < len(self.m2rows[0]):
            return self.m2rows[r][c]
        return "."

    @property
    def nrows(self):
        return len(self.rows)

    @property
    def ncols(self):
        return len(self.rows[0])

    def cells(self):
        for r in range(self.nrows):
            for c in range(self.ncols):
                yield r, c, self.rows[r][c]

    def diff_type(self, r, c):
        """'n' or 'p' for a diffusion/gate cell (gates take their island's type)."""
        return self.island_type[self.island[(r, c)]]


def _num(path, lineno, col, text):
    try:
        v = float(text)
    except ValueError:
        raise SticksError(path, lineno, col, f"'{text}' is not a number in um")
    nm = int(round(v * 1000))
    if nm % 5:
        raise SticksError(path, lineno, col, f"{text} um is off the 5 nm grid")
    return nm


def parse(path, text=None):
    """Read and check a sticks file; returns a Sticks or raises SticksError."""
    if text is None:
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise SticksError(path, 0, 0, f"cannot read the sticks file: {e.strerror}")
    st = Sticks(path)
    in_grid = False
    block, block_lines = st.rows, st.row_line
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0] if not in_grid else raw
        if in_grid:
            stripped = raw.rstrip()
            if stripped.strip() == "" or stripped.split()[0] in ("label", "end", "m2", "grid"):
                in_grid = False
                line = raw.split(" #", 1)[0]
            else:
                body = stripped.lstrip()
                col0 = len(stripped) - len(body) + 1
                if (st.rows and col0 != st.grid_col0) or (not st.rows and block is st.m2rows):
                    raise SticksError(path, lineno, col0, "grid row does not start in the same column as the first")
                st.grid_col0 = col0
                block.append(body)
                block_lines.append(lineno)
                continue
        words = line.split()
        if not words:
            continue
        key = words[0]
        col = line.index(key) + 1
        if key == "cell":
            if len(words) != 2:
                raise SticksError(path, lineno, col, "expected: cell NAME")
            st.cell = words[1]
        elif key == "width":
            # width CLASS W_um [L_um]
            if len(words) not in (3, 4) or words[1] not in GATE_CHARS:
                raise SticksError(path, lineno, col, "expected: width CLASS W_um [L_um], CLASS a digit "
                                                     "or a capital letter other than N and P")
            w = _num(path, lineno, line.index(words[2]) + 1, words[2])
            l = _num(path, lineno, line.rindex(words[3]) + 1, words[3]) if len(words) == 4 else 130
            st.widths[words[1]] = (w, l)
        elif key == "pin":
            for w in words[1:]:
                st.pins.append(w)
                st.pin_pos[w] = (lineno, line.index(w, col + 3) + 1)
        elif key == "grid":
            in_grid = True
            block, block_lines = st.rows, st.row_line
        elif key == "m2":
            in_grid = True
            block, block_lines = st.m2rows, st.m2_line
        elif key == "label":
            if len(words) != 4:
                raise SticksError(path, lineno, col, "expected: label NET ROW COL (grid row and column, from 1)")
            try:
                r, c = int(words[2]) - 1, int(words[3]) - 1
            except ValueError:
                raise SticksError(path, lineno, col, "label ROW and COL must be whole numbers")
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", words[1]):
                raise SticksError(path, lineno, col, f"'{words[1]}' is not a net name")
            st.labels.append((words[1], r, c, (lineno, line.index(words[1], col + 5) + 1)))
        elif key == "end":
            break
        else:
            raise SticksError(path, lineno, col, f"unknown keyword '{key}'")
    if st.cell is None:
        raise SticksError(path, 1, 1, "no 'cell NAME' line")
    if not st.rows:
        raise SticksError(path, 1, 1, "no grid")
    _check_grid(st)
    _check_m2(st)
    _find_islands(st)
    _find_nets(st)
    _apply_labels(st)
    _check_gates_contacted(st)
    return st


def _check_grid(st):
    width = len(st.rows[0])
    for r, row in enumerate(st.rows):
        if len(row) != width:
            raise st.err(r, min(len(row), width), f"ragged grid: row has {len(row)} columns, the first has {width}")
        for c, ch in enumerate(row):
            if ch not in KNOWN:
                raise st.err(r, c, f"unknown character '{ch}'")
    for r in (0, st.nrows - 1):
        if set(st.rows[r]) != {"="}:
            raise st.err(r, 0, "first and last grid rows are the VDD and VSS rails and must be all '='")
    for r in range(1, st.nrows - 1):
        for c, ch in enumerate(st.rows[r]):
            if ch == "=":
                raise st.err(r, c, "'=' is only for the rail rows")
            left, right = st.ch(r, c - 1), st.ch(r, c + 1)
            if ch in GATE_CHARS:
                if ch not in st.widths:
                    raise st.err(r, c, f"gate '{ch}' has no width: add 'width {ch} W_um'")
                for side, nb in (("left", left), ("right", right)):
                    if nb not in ACTIV_CHARS or nb in GATE_CHARS:
                        raise st.err(r, c, f"gate '{ch}' needs diffusion on its {side}, found '{nb}'")
            elif ch in POLY_CHARS and (left in ACTIV_CHARS or right in ACTIV_CHARS):
                raise st.err(r, c, f"poly '{ch}' over or touching diffusion with no width: write the gate as a width digit")
            if (ch in "np" and left in st.widths and right in st.widths
                    and st.widths[left][0] != st.widths[right][0]):
                # diffusion shared by two series gates of different widths leaves the wider gate's
                # extra width with a source/drain shorter than Act.c
                raise st.err(r, c, f"series gates '{left}' and '{right}' have different widths: "
                                   "put a contact between them or give them one width")
            if ch in ACTIV_CHARS:
                for dr in (-1, 1):
                    if st.ch(r + dr, c) in ACTIV_CHARS:
                        raise st.err(r, c, "diffusion rows must not touch vertically; leave a row between them")


def _check_m2(st):
    if not st.m2rows:
        st.m2rows = ["." * st.ncols] * st.nrows
        return
    if len(st.m2rows) != st.nrows:
        raise SticksError(st.path, st.m2_line[0], st.grid_col0,
                          f"the m2 overlay has {len(st.m2rows)} rows, the grid {st.nrows}")
    for r, row in enumerate(st.m2rows):
        line = st.m2_line[r]
        if len(row) != st.ncols:
            raise SticksError(st.path, line, st.grid_col0 + min(len(row), st.ncols),
                              f"ragged m2 overlay: row has {len(row)} columns, the grid {st.ncols}")
        for c, ch in enumerate(row):
            col = st.grid_col0 + c
            if ch not in M2_KNOWN:
                raise SticksError(st.path, line, col, f"unknown m2 character '{ch}'")
            if ch != "." and r in (0, st.nrows - 1):
                raise SticksError(st.path, line, col, "no Metal2 on the rail rows")
            if ch == "v" and st.rows[r][c] not in M1_CHARS:
                raise SticksError(st.path, line, col, "Via1 'v' needs Metal1 under it in the grid")


def _find_islands(st):
    """Diffusion islands: runs of diffusion/gate cells in one row."""
    st.island, st.island_type, st.island_cells = {}, [], []
    for r in range(1, st.nrows - 1):
        c = 0
        while c < st.ncols:
            if st.rows[r][c] in ACTIV_CHARS:
                c0 = c
                while c < st.ncols and st.rows[r][c] in ACTIV_CHARS:
                    c += 1
                run = st.rows[r][c0:c]
                types = {ch.lower() for ch in run if ch not in GATE_CHARS}
                if len(types) != 1:
                    raise st.err(r, c0, "a diffusion island mixes n and p")
                k = len(st.island_type)
                st.island_type.append(types.pop())
                st.island_cells.append([(r, cc) for cc in range(c0, c)])
                for cc in range(c0, c):
                    st.island[(r, cc)] = k
                # every gate must reach a contact on both sides through its island
                for cc in range(c0, c):
                    if run[cc - c0] in GATE_CHARS:
                        for side, step in (("left", -1), ("right", 1)):
                            x = cc + step
                            while c0 <= x < c and run[x - c0] not in CONT_DIFF:
                                x += step
                            if not (c0 <= x < c):
                                raise st.err(r, cc, f"gate has no contact on its {side} side")
            else:
                c += 1


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a, b):
        self.p[self.find(a)] = self.find(b)


def conducts(ch, layer):
    return ch in {"activ": ACTIV_CHARS - GATE_CHARS, "poly": POLY_CHARS, "m1": M1_CHARS}[layer]


def _find_nets(st):
    """Electrical nets from the grid alone: same-layer neighbours join, contacts join layers,
    a gate joins nothing (its poly is one net, the diffusion either side are two others)."""
    uf = _UF()
    last = st.nrows - 1
    for r, c, ch in st.cells():
        for layer in ("activ", "poly", "m1"):
            if not conducts(ch, layer) and not (layer == "poly" and ch in GATE_CHARS):
                continue
            node = (layer, r, c)
            uf.find(node)
            for dr, dc in ((0, 1), (1, 0)):
                nb = st.ch(r + dr, c + dc)
                if layer == "activ":
                    ok = dr == 0 and conducts(nb, "activ") and ch not in GATE_CHARS
                elif layer == "poly":
                    # gate poly joins poly above/below only; its sides are diffusion
                    ok = (nb in POLY_CHARS) and not (dr == 0 and (ch in GATE_CHARS or nb in GATE_CHARS))
                else:
                    ok = conducts(nb, "m1") and not (ch == "=" and nb == "=" and dr)
                if ok and 0 <= r + dr <= last:
                    uf.union(node, (layer, r + dr, c + dc))
        m2 = st.m2(r, c)
        if m2 in M2_CHARS:
            uf.find(("m2", r, c))
            for dr, dc in ((0, 1), (1, 0)):
                if st.m2(r + dr, c + dc) in M2_CHARS:
                    uf.union(("m2", r, c), ("m2", r + dr, c + dc))
            if m2 == "v":
                uf.union(("m2", r, c), ("m1", r, c))
        if ch in CONT_DIFF:
            uf.union(("activ", r, c), ("m1", r, c))
        if ch in CONT_POLY:
            uf.union(("poly", r, c), ("m1", r, c))
    # rails: every '=' cell of a rail row is one net
    for r, name in ((0, "VDD"), (last, "VSS")):
        for c in range(st.ncols):
            uf.union(("m1", r, c), ("rail", name))
    st._uf = uf
    st.net_of = lambda node: uf.find(node)
    st.names = {uf.find(("rail", "VDD")): "VDD", uf.find(("rail", "VSS")): "VSS"}
    if uf.find(("rail", "VDD")) == uf.find(("rail", "VSS")):
        raise st.err(0, 0, "VDD and VSS are shorted in the sticks")


def _layer_at(st, r, c):
    ch = st.ch(r, c)
    if st.m2(r, c) in M2_CHARS and ch not in M1_CHARS:
        return "m2"
    for layer in ("m1", "poly", "activ"):
        if conducts(ch, layer) or (layer == "poly" and ch in GATE_CHARS):
            return layer
    return None


def _apply_labels(st):
    for name, r, c, (line, col) in st.labels:
        if not (0 <= r < st.nrows and 0 <= c < st.ncols):
            raise SticksError(st.path, line, col, f"label {name} at row {r + 1} col {c + 1} is outside the grid")
        layer = _layer_at(st, r, c)
        if layer is None:
            raise SticksError(st.path, line, col,
                              f"label {name} at row {r + 1} col {c + 1} is on nothing ('{st.ch(r, c)}')")
        if layer == "poly" and st.ch(r, c) in GATE_CHARS:
            raise SticksError(st.path, line, col, f"label {name} sits on a gate; label the poly or metal beside it")
        net = st.net_of((layer, r, c))
        old = st.names.get(net)
        if old is not None and old != name:
            raise SticksError(st.path, line, col, f"label {name} names net {old} again: the two are shorted")
        for other, nm in st.names.items():
            if nm == name and other != net:
                raise SticksError(st.path, line, col,
                                  f"net {name} is labelled twice, on shapes that are not connected")
        st.names[net] = name
    labelled = {name: (r, c, pos) for name, r, c, pos in st.labels}
    for p in st.pins:
        if p not in labelled:
            raise SticksError(st.path, *st.pin_pos[p], f"pin {p} has no label")
        r, c, (line, col) = labelled[p]
        if not conducts(st.ch(r, c), "m1"):
            raise SticksError(st.path, line, col, f"pin {p} must be labelled on Metal1")


def _check_gates_contacted(st):
    """Every gate's poly must reach a poly contact '#': poly alone joins nothing but other gates,
    so a gate whose poly net holds no contact is floating (an open a compiler can see, not only LVS)."""
    contacted = {st.net_of(("poly", r, c)) for r, c, ch in st.cells() if ch in CONT_POLY}
    for r, c, ch in st.cells():
        if ch in GATE_CHARS and st.net_of(("poly", r, c)) not in contacted:
            raise st.err(r, c, f"gate '{ch}' is floating: its poly reaches no poly contact '#'")


def net_name(st, node):
    """Name of the net holding node; unlabelled nets get a name from their first cell."""
    root = st.net_of(node)
    if root in st.names:
        return st.names[root]
    return "n_%d_%d" % (root[1] + 1, root[2] + 1)


def transistors(st):
    """Devices the sticks draw: (name, 'n'|'p', drain, gate, source, w_nm, l_nm, r, c)."""
    out = []
    for r, c, ch in st.cells():
        if ch in GATE_CHARS:
            kind = st.diff_type(r, c)
            w, l = st.widths[ch]
            left = net_name(st, ("activ", r, c - 1))
            right = net_name(st, ("activ", r, c + 1))
            gate = net_name(st, ("poly", r, c))
            out.append((f"M{len(out)}", kind, left, gate, right, w, l, r, c))
    return out
