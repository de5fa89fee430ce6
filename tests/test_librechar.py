"""The seeded sample of the library characterised again in CI (results of python -m dovetick.librechar,
make test): it covers every cell and task kind at the three main corners, at least 20 % of the points,
and every number equals the committed one after the writer's rounding."""
import json
import math
import os

import pytest

from dovetick import characterise as C
from dovetick import librechar
from dovetick.build import cell_names

PATH = "build/librechar.json"


def results():
    if not os.path.exists(PATH):
        pytest.fail(f"{PATH} missing: make test runs python -m dovetick.librechar")
    with open(PATH) as f:
        return json.load(f)


def test_sample_covers_every_cell_kind_and_corner():
    r = results()
    assert r["fraction"] >= 0.2 and r["corners"] == ["tt", "ss", "ff"]
    views = {n: (f"build/spice/{n}.spice", "") for n in cell_names()}
    grids = {c: C.kit_grid(c) for c in r["corners"]}
    want = {(t[2], t[1], t[0]) for t in C.task_list(cell_names(), r["corners"], views, grids)}
    got = {(x["cell"], x["corner"], x["kind"]) for x in r["results"]}
    assert want == got, sorted(want ^ got)[:10]


def test_sample_is_at_least_a_fifth_of_every_group():
    r = results()
    views = {n: (f"build/spice/{n}.spice", "") for n in cell_names()}
    grids = {c: C.kit_grid(c) for c in r["corners"]}
    total, sampled = {}, {}
    for t in C.task_list(cell_names(), r["corners"], views, grids):
        kind, corner, name = t[0], t[1], t[2]
        n = (len(grids[corner]["mslews"]) if kind == "mpw" else len(grids[corner]["cslews"]) ** 2) \
            if kind in librechar.TABLE_KINDS else 1
        total[(name, corner, kind)] = total.get((name, corner, kind), 0) + n
    for x in r["results"]:
        k = (x["cell"], x["corner"], x["kind"])
        sampled[k] = sampled.get(k, 0) + 1
    short = {k: (sampled.get(k, 0), n) for k, n in total.items() if sampled.get(k, 0) < math.ceil(0.2 * n) - 1e-9
             and k[2] not in librechar.TABLE_KINDS}
    short.update({k: (sampled.get(k, 0), n) for k, n in total.items() if k[2] in librechar.TABLE_KINDS
                  and sampled.get(k, 0) < 0.2 * n})
    assert not short, short


def test_every_sampled_number_equals_the_committed_one():
    r = results()
    bad = [(x["cell"], x["corner"], x["label"], x.get("error") or x["diffs"][:3]) for x in r["results"]
           if x.get("error") or x.get("diffs")]
    assert not bad, bad[:10]
    assert r["numbers"] > 0 and r["equal"] == r["numbers"]


def test_comparison_catches_a_consistent_damage():
    """Planted fault: a sampled CLK->Q delay halved in a copy of the committed measurements (as a
    damage in the measurements and the .lib alike would be) must come out as a difference."""
    r = results()
    x = next(x for x in r["results"] if x["kind"] == "clkq" and not x.get("error"))
    raw = librechar.committed(x["corner"])
    entry = librechar.committed_entry(raw, x)
    damaged = json.loads(json.dumps(entry))
    damaged["d"]["rising_edge/rise/3"] *= 0.5
    n, eq4, eq7, diffs = librechar.compare(entry, damaged)
    assert n > 0 and len(diffs) == 1 and "rising_edge/rise/3" in diffs[0], diffs
    n, eq4, eq7, diffs = librechar.compare(entry, entry)
    assert not diffs and eq4 == n
