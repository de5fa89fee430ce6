"""Setup, hold and min_pulse_width of the double-edge flops: a pass/fail search per table point
on one instance, in one ngspice session per point (spice.Session: the models loaded once, one
transient per tested value, the tested source's PWL altered between them).

The criterion is dovetick/characterise.py's: a fast CLK edge (INIT_FULL) sets Q to the value the
tested edge must replace; a tested value passes when Q ends at the captured value and the
CLK(50 %) -> Q(50 %, last crossing) delay is at most PUSHOUT x the reference's, the same point
with D (or the pulse width) half a clock phase from the edge (simulated once per point, first).
Setup = smallest D-before-CLK time (50 %-50 %) that passes (negative: D after CLK); hold =
smallest D-after-CLK time of the next D change that passes; min_pulse_width = smallest CLK pulse
(50 %-50 %) that passes.  The value written is the passing end of a bracket (largest failing,
smallest passing tested value) at most RES_NS wide.

Search (search_point): the first value is the seed predicted from the solved neighbours of the
table (or STEP_UNSEEDED below the range's pass end without one); steps of STEP_SEEDED (doubling)
away from it until a failing value lies below a passing one; then each round estimates the
crossing of CLK->Q / reference with PUSHOUT by linear interpolation between the bracket's ends
and tests the estimate -+ RES_NS * 0.45, so that a good estimate closes the bracket in one round
(one bisection step instead while the failing end did not capture, or after two rounds that moved
the same end only).  Then the values above the boundary must pass: unless one already tested
passes clearly (CLK->Q at most CLEAR x the reference), a walk up in VERIFY_STEP steps looks for one;
a failing value on the way means the pass region found lies below a failing one, and the search
goes on above it (the value written is the bottom of the pass region that reaches the range's top,
as far as the tests see).
Each point's timeline is fixed (the longest its range needs), so every tested value of a point
runs the same deck.  A point's search is deterministic and depends only on its seed, so a point
can be searched again alone (dovetick.libcheck does) and gives the same value.
"""
from . import spice
from .characterise import (CONSTRAINT_LOAD, CONSTRAINT_OPTIONS, CONSTRAINT_TMAX_NS, INIT_FULL, INIT_SETTLE,
                           MPW_D_FULL, PUSHOUT, Q_SETTLE, flop_period, instance, ns, ports, pwl_pairs,
                           ramp_points)

RES_NS = 0.003             # the value is the passing end of a bracket at most 3 ps wide
STEP_SEEDED = 0.02         # first step from a seed (ns), doubling while the side does not change
STEP_UNSEEDED = 0.2        # first step without a seed
MAX_SIMS = 48              # transients per point at most (else an error)
CLEAR = 1.08               # a passing value with CLK->Q at most 8 % over the reference is clear of the criterion
VERIFY_STEP = 0.2          # ns: the walk above a found boundary until a value passes clearly


class CaptureError(RuntimeError):
    """The reference (D half a phase before the edge) did not capture."""


class Point:
    """One table point: its deck (one instance), the timeline, and the tested source's PWL."""

    def __init__(self, cell_name, corner, view, kind, cedge, ddir, d_full, c_full, hi):
        _, self.vdd, _ = spice.CORNERS[corner]
        vdd = self.vdd
        self.kind, self.corner = kind, corner
        half = flop_period(max(d_full, c_full)) / 2          # the reference's distance from the edge
        self.half = half
        tA = 0.1 + INIT_FULL / 2
        settle = Q_SETTLE[corner.split("_")[0]]
        h = vdd / 2
        self.d_full, self.c_full = d_full, c_full
        if kind == "mpw":
            up = cedge == "rise"
            self.c0 = 0.0 if up else vdd
            self.cap = 1 if up else 0
            t_d = tA + INIT_FULL / 2 + INIT_SETTLE + d_full / 2
            self.t_edge = t_d + half                           # first pulse edge 50 %
            self.stop = self.t_edge + max(half, hi) + c_full / 2 + settle
            dat = [(0.0, (1 - self.cap) * vdd)]
            ramp_points(dat, t_d, d_full, (1 - self.cap) * vdd, self.cap * vdd)
            self.clk_init = [(0.0, vdd - self.c0)]
            ramp_points(self.clk_init, tA, INIT_FULL, vdd - self.c0, self.c0)
            clk, self.source = self.clk_points(half), "vclk_0"
            trig = f"v(clk_0) VAL={h} {'RISE' if up else 'FALL'}=1 TD={ns(self.t_edge - c_full)}"
            t_vi = t_d - d_full / 2
        else:
            up = cedge == "rise"
            self.c_start = vdd if up else 0.0                  # the init edge is opposite to the tested one
            v = 1 if ddir == "rise" else 0
            self.cap = v if kind == "setup" else 1 - v         # hold: the captured value is the one D leaves
            self.t_edge = tA + INIT_FULL / 2 + INIT_SETTLE + half + d_full / 2
            last = c_full / 2 if kind == "setup" else max(c_full / 2, hi + d_full / 2)
            self.stop = self.t_edge + last + settle
            clk = [(0.0, self.c_start)]
            ramp_points(clk, tA, INIT_FULL, self.c_start, vdd - self.c_start)
            ramp_points(clk, self.t_edge, c_full, vdd - self.c_start, self.c_start)
            dat, self.source = self.d_points(None), "vd_0"
            trig = f"v(clk_0) VAL={h} {'RISE' if up else 'FALL'}=1 TD={ns(self.t_edge - c_full)}"
            t_vi = self.t_edge - half - d_full / 2
        plist = ports(view, cell_name)
        self.body = "\n".join([f".include {view}", instance(cell_name, plist, 0), f"vdd_0 vdd_0 0 {vdd}",
                               f"vclk_0 clk_0 0 PWL({pwl_pairs(clk)})", f"vd_0 d_0 0 PWL({pwl_pairs(dat)})",
                               f"cl_0 q_0 0 {CONSTRAINT_LOAD}p", CONSTRAINT_OPTIONS])
        tmax = CONSTRAINT_TMAX_NS
        self.commands = [f"tran {ns(tmax)} {ns(self.stop + 2 * tmax)} 0 {ns(tmax)}",
                         f"meas tran d TRIG {trig} TARG v(q_0) VAL={h} CROSS=LAST TD={ns(self.t_edge - c_full)}",
                         f"meas tran vi FIND v(q_0) AT={ns(t_vi)}",
                         f"meas tran vend FIND v(q_0) AT={ns(self.stop)}"]

    def d_points(self, x):
        """D for a setup/hold test value x (None: the reference)."""
        vdd, cap, t1 = self.vdd, self.cap, self.t_edge
        dat = [(0.0, (1 - cap) * vdd)]
        if self.kind == "setup":
            ramp_points(dat, t1 - (self.half if x is None else x), self.d_full, (1 - cap) * vdd, cap * vdd)
        else:
            ramp_points(dat, t1 - self.half, self.d_full, (1 - cap) * vdd, cap * vdd)
            if x is not None:
                ramp_points(dat, t1 + x, self.d_full, cap * vdd, (1 - cap) * vdd)
        return dat

    def clk_points(self, w):
        """CLK with a pulse of width w (50 %-50 %) at t_edge; a triangle when w < c_full."""
        c0, vdd, a, c_full = self.c0, self.vdd, self.t_edge, self.c_full
        clk = list(self.clk_init) + [(a - c_full / 2, c0)]
        if w >= c_full:
            clk += [(a + c_full / 2, vdd - c0), (a + w - c_full / 2, vdd - c0), (a + w + c_full / 2, c0)]
        else:
            peak = 0.5 + w / (2 * c_full)
            clk += [(a + w / 2, c0 + (vdd - 2 * c0) * peak), (a + w + c_full / 2, c0)]
        return clk

    def points_for(self, x):
        if self.kind == "mpw":
            return self.clk_points(self.half if x is None else x)
        return self.d_points(x)


class Search:
    """A Session on one Point: test(x) -> (passes, CLK->Q / reference or None)."""

    def __init__(self, point, name):
        self.p, self.name = point, name
        self.sims, self.tested, self.ref = 0, {}, None
        self.session = spice.Session(point.body, point.corner, name, op_recovery=True)

    def _sim(self, x):
        self.sims += 1
        if self.sims > MAX_SIMS:
            raise RuntimeError(f"{self.name} {self.p.corner}: no {RES_NS * 1000:g} ps bracket after {MAX_SIMS} "
                               f"transients: {sorted(self.tested.items())}")
        alter = f"alter @{self.p.source}[pwl] = [ {pwl_pairs(self.p.points_for(x))} ]"
        r = self.session.run([alter] + self.p.commands)
        vdd, cap = self.p.vdd, self.p.cap
        if r["vi"] is None or abs(r["vi"] - (1 - cap) * vdd) > 0.1 * vdd:
            raise RuntimeError(f"{self.name} {self.p.corner}: Q={r['vi']} V after the init edge, expected "
                               f"{1 - cap} (value {x}; see build/sim/{self.name})")
        captured = r["d"] is not None and r["vend"] is not None and abs(r["vend"] - cap * vdd) < 0.1 * vdd
        return captured, r["d"]

    def reference(self):
        captured, d = self._sim(None)
        if not captured:
            raise CaptureError(f"{self.name} {self.p.corner}: the reference did not capture (see build/sim/{self.name})")
        if self.p.t_edge + PUSHOUT * d * 1e9 + 0.5 > self.p.stop:
            raise RuntimeError(f"{self.name} {self.p.corner}: the run stops less than 0.5 ns after the latest "
                               f"passing Q edge ({PUSHOUT:g} x {d * 1e9:.3f} ns): raise Q_SETTLE")
        self.ref = d
        return d

    def test(self, x):
        captured, d = self._sim(x)
        ratio = d / self.ref if captured else None
        self.tested[round(x, 7)] = (captured and d <= PUSHOUT * self.ref, ratio)
        return self.tested[round(x, 7)]

    def close(self):
        self.session.close()


def search_point(s, lo, hi, seed, hard_lo=None):
    """Smallest passing value of the Search s within [lo, hi] (down to hard_lo if everything
    passes at lo) such that every larger value up to hi passes too, as far as the walk above it
    sees: {"value", "ref_clkq", "sims", "tested"}."""
    s.reference()
    x = min(max(seed if seed is not None else hi - STEP_UNSEEDED, lo), hi)
    step = STEP_SEEDED if seed is not None else STEP_UNSEEDED
    s.test(x)
    while True:
        # bracket: walk from the values tested towards the boundary, doubling the step
        while True:
            fail_x, pass_x = _bracket(s.tested)
            if fail_x is not None and pass_x is not None:
                break
            if pass_x is None:                           # the largest value fails: go up
                top = max(s.tested)
                if top >= hi - 1e-9:
                    raise RuntimeError(f"{s.name} {s.p.corner}: largest value {hi:.3f} ns fails: widen the range")
                s.test(min(hi, top + step))
            else:                                        # everything passes: go down
                bottom = min(s.tested)
                if bottom <= lo + 1e-9:
                    if hard_lo is None or hard_lo >= lo - 1e-9:
                        raise RuntimeError(f"{s.name} {s.p.corner}: smallest value {lo:.3f} ns passes: widen the range")
                    lo = hard_lo                         # (hold: D may return before the edge)
                s.test(max(lo, bottom - step))
            step *= 2
        pass_x = _refine(s)
        if _verified_above(s, pass_x, hi):
            break
        step = STEP_SEEDED
    # 7 significant digits, as the measurements keep it: the next points' seeds come from this value,
    # so a point searched again alone from the committed neighbours (librechar) starts the same
    return {"value": float(f"{pass_x:.7g}"), "ref_clkq": s.ref * 1e9, "sims": s.sims,
            "tested": [[v, ok, None if r is None else round(r, 5)] for v, (ok, r) in sorted(s.tested.items())]}


def _refine(s):
    """Narrow the bracket to RES_NS: the bottom of the pass region that reaches the largest tested
    value."""
    moved = []
    while True:
        fail_x, pass_x = _bracket(s.tested)
        gap = pass_x - fail_x
        if gap <= RES_NS + 1e-12:
            return pass_x
        rf, rp = s.tested[fail_x][1], s.tested[pass_x][1]
        if rf is not None and rf > rp and not (len(moved) >= 2 and moved[-1] == moved[-2] != "both"):
            # interpolate CLK->Q / reference to PUSHOUT; test either side of the estimate
            est = fail_x + gap * (rf - PUSHOUT) / (rf - rp)
            tries = [est - RES_NS * 0.45, est + RES_NS * 0.45]
        else:                                            # no estimate (the failing end did not capture)
            tries = [(fail_x + pass_x) / 2]
        for v in tries:
            s.test(min(max(v, fail_x + gap * 0.05), pass_x - gap * 0.05))
        f2, p2 = _bracket(s.tested)
        moved.append("both" if (f2 > fail_x and p2 < pass_x) else ("fail" if f2 > fail_x else "pass"))


def _verified_above(s, pass_x, hi):
    """True when the values above pass_x pass: some tested value above it passes clearly (CLK->Q at
    most CLEAR x the reference) with no failure between, else a walk up in VERIFY_STEP steps finds
    one (or reaches hi).  False when the walk meets a failing value (a pass region below a failing
    one: where CLK->Q stays within a few % of the criterion over a wide range, e.g. dvt_deff_1 hold
    at ff with slow CLK); the search then goes on above it."""
    if any(ok and r <= CLEAR for x, (ok, r) in s.tested.items() if x > pass_x):
        return True
    x = max(v for v in s.tested if v >= pass_x and all(s.tested[u][0] for u in s.tested if pass_x <= u <= v))
    while x < hi - 1e-9:
        x = min(hi, x + VERIFY_STEP)
        ok, r = s.test(x)
        if not ok:
            return False
        if r <= CLEAR:
            return True
    return True


def _bracket(tested):
    """(largest failing value below the pass region that reaches the largest tested value, the
    bottom of that region); (largest value, None) when it fails, (None, bottom) when all pass."""
    xs = sorted(tested)
    if not tested[xs[-1]][0]:
        return xs[-1], None
    j = len(xs) - 1
    while j > 0 and tested[xs[j - 1]][0]:
        j -= 1
    return (xs[j - 1] if j > 0 else None), xs[j]


def constraint_range(kind, d_full, c_full):
    """(lo, hi, hard_lo) in ns: the range a point's search starts in and the limit below lo it may
    still move to.  Setup: D 50 % before CLK 50 %; hold: the next D change after CLK (down to where
    it would overlap the reference's D ramp, half a phase before the edge); min pulse width."""
    if kind == "mpw":
        return 0.005, 2.0 + c_full, 0.005
    if kind == "setup":
        lo = -(2.0 + c_full / 2)
        return lo, 1.5 + d_full / 2 + c_full / 2, lo
    half = flop_period(max(d_full, c_full)) / 2
    return -(1.0 + d_full / 2), 2.5 + d_full / 2 + c_full / 2, -half + d_full + 0.05


def predict(solved, di, ci, slews):
    """Seed of point (di, ci) from solved points: the plane through three neighbours, else a line
    along the row or column (linear in the transition), else the one neighbour; None without a
    solved neighbour."""
    v = lambda a, b: solved.get(f"{a}|{b}", {}).get("value")
    if v(di, ci - 1) is not None and v(di - 1, ci) is not None and v(di - 1, ci - 1) is not None:
        return v(di, ci - 1) + v(di - 1, ci) - v(di - 1, ci - 1)
    for (a1, b1), (a2, b2), s0, s1, s2 in (((di, ci - 1), (di, ci - 2), slews[ci], slews[ci - 1], slews[ci - 2] if ci > 1 else 0),
                                          ((di - 1, ci), (di - 2, ci), slews[di], slews[di - 1], slews[di - 2] if di > 1 else 0)):
        if v(a1, b1) is not None and v(a2, b2) is not None:
            return v(a1, b1) + (v(a1, b1) - v(a2, b2)) * (s0 - s1) / (s1 - s2)
        if v(a1, b1) is not None:
            return v(a1, b1)
    return None


def solve_point(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, seed, tag):
    """One point's search in its own session (build/sim/liberty/<cell>/<tag>)."""
    lo, hi, hard_lo = constraint_range(kind, d_full, c_full)
    s = Search(Point(cell_name, corner, view, kind, cedge, ddir, d_full, c_full, hi), f"liberty/{cell_name}/{tag}")
    try:
        return search_point(s, lo, hi, seed, hard_lo)
    finally:
        s.close()


def clock_works(cell_name, corner, view, edges, c_full, owner):
    """True when the flop captures a 1 and a 0 (D settled half a phase before) on each CLK edge of
    `edges` with CLK transition c_full; else the reason.  (dvt_spgff_1 evaluates in a window a few
    gate delays long after each edge: a slow edge closes it, and precharge alone then looks like
    capturing a 0.)  `owner` (the calling task) names the run directory."""
    for cedge in edges:
        for ddir in ("rise", "fall"):
            lo, hi, _ = constraint_range("setup", INIT_FULL, c_full)
            p = Point(cell_name, corner, view, "setup", cedge, ddir, INIT_FULL, c_full, hi)
            s = Search(p, f"liberty/{cell_name}/{owner}_works_{cedge}_{ddir}_c{c_full:.4f}")
            try:
                s.reference()
            except CaptureError as e:
                return str(e)
            finally:
                s.close()
    return True


def table_point(cell_name, corner, view, kind, cedge, ddir, grid, di, ci, solved, works):
    """One point of a setup/hold table (di: D transition, ci: CLK transition) or of a
    min_pulse_width table (di = 0, ci: CLK transition), searched with the seed its solved
    neighbours in `solved` give.  `works` holds clock_works' answer per CLK transition (filled
    here; one table asks once per transition).  A CLK transition at which clock_works fails gets {"value": None,
    "why": ...} (libwrite.flop_region cuts the tables there).  min_pulse_width: a width that passes
    down to the smallest, constraint_range's 0.005 ns, is written as 0.005 ns with "bound": the flop
    takes a pulse that only just crosses 50 % (its clock input switches before 50 % on that edge),
    so 5 ps, measured to pass, bounds the 50 %-50 % minimum from above."""
    if kind == "mpw":
        d_full, c_full, slews = MPW_D_FULL, grid["mslews"][ci] / 0.6, grid["mslews"]
        if ci not in works:
            works[ci] = clock_works(cell_name, corner, view, ("rise", "fall"), c_full, f"mpw_{cedge}")
        tag = f"mpw_{cedge}_c{ci}"
    else:
        d_full, c_full, slews = grid["cslews"][di] / 0.6, grid["cslews"][ci] / 0.6, grid["cslews"]
        if ci not in works:
            # (the point in the run directory's name: librechar searches points of one table at once)
            works[ci] = clock_works(cell_name, corner, view, (cedge,), c_full, f"{kind}_{cedge}_{ddir}_d{di}")
        tag = f"{kind}_{cedge}_{ddir}_d{di}_c{ci}"
    if works[ci] is not True:
        return {"value": None, "why": works[ci]}
    lo, hi, _ = constraint_range(kind, d_full, c_full)
    try:
        return solve_point(cell_name, corner, view, kind, cedge, ddir, d_full, c_full,
                           predict(solved, di, ci, slews), tag)
    except RuntimeError as e:
        if f"largest value {hi:.3f} ns fails" in str(e):
            # every tested value pushes CLK->Q out more than 10 % (dvt_cbsip_1 at ff_hv with a 2.5 ns CLK
            # transition): no constraint at this CLK transition; the tables stop below it, as where
            # the clock does not work (libwrite.flop_region), and CLK max_transition says so
            return {"value": None, "why": str(e)}
        if kind != "mpw" or f"smallest value {lo:.3f} ns passes" not in str(e):
            raise
        return {"value": lo, "bound": str(e)}


def constraint_table_task(cell_name, corner, view, kind, cedge, ddir, grid):
    """Every point of one setup or hold table (4 D x 4 CLK transitions), in order, each seeded
    from the points solved before it."""
    out, works = {}, {}
    n = len(grid["cslews"])
    for di, ci in [(di, ci) for di in range(n) for ci in range(n)]:
        out[f"{di}|{ci}"] = table_point(cell_name, corner, view, kind, cedge, ddir, grid, di, ci, out, works)
    return out


def mpw_table_task(cell_name, corner, view, cedge, grid):
    """min_pulse_width of one pulse polarity per CLK transition (table_point)."""
    out, works = {}, {}
    for ci in range(len(grid["mslews"])):
        out[f"0|{ci}"] = table_point(cell_name, corner, view, "mpw", cedge, None, grid, 0, ci, out, works)
    return out
