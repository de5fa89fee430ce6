"""Our adder and XOR cells against the kit cells synthesis would use (dovetick/versus.py, issue 12):
the datasheet run has every mapped cell at every corner with both kit sides, the mappings compute
their cells' functions, a miswired mapping and a slower cell are caught, and every verdict not met
is on reports/open.md.  Needs `make datasheets` (build/datasheets/results.json)."""
import copy
import json

import pytest
from test_open import rows

from dovetick import bench, datasheet, spice, versus

RESULTS = datasheet.OUT / "results.json"


@pytest.fixture(scope="module")
def vs():
    if not RESULTS.exists():
        pytest.fail(f"{RESULTS} missing: run `make datasheets` first")
    return json.loads(RESULTS.read_text())["versus"]


def test_every_mapped_cell_every_corner_both_kit_sides(vs):
    cells = [c for c in versus.CELLS if c in datasheet.our_cells()]
    assert cells and sorted(vs["cells"]) == sorted(cells)
    assert vs["ramp_ns"] * 0.6 == pytest.approx(0.1)      # 0.1 ns 20-80 %
    for c in cells:
        key = versus.CELLS[c]
        for k in spice.MAIN_CORNERS:
            runs = [vs["ours"][c][k], vs["sch"][key][k], vs["ext"][key][k]]
            assert [bench.sanity(c, k, {"main": r}) for r in runs] == [[], [], []], (c, k)
            g = [versus.groups(r) for r in runs]
            assert list(g[0]) == list(g[1]) == list(g[2]), (c, k)
            assert all(v > 0 for x in g for d in x.values() for v in d.values()), (c, k)
            assert all(0 < v < 50 for r in runs for v in r["cap_fF"].values()), (c, k)


def test_verdict_rows_of_the_issue(vs):
    got = {(r["cell"], r["figure"]) for r in vs["verdicts"]}
    want = {(c, f) for c, fs in versus.VERDICTS.items() if c in vs["cells"] for f in fs}
    assert got == want and vs["verdicts"] == versus.verdicts(vs)


@pytest.mark.parametrize("key", sorted(versus.MAPS))
def test_mapping_computes_the_function(key):
    """Both kit sides of the mapping pass the truth table; each mapped cell has the mapping's function."""
    m = versus.MAPS[key]
    for c in [c for c, k in versus.CELLS.items() if k == key and c in datasheet.our_cells()]:
        p = bench.part(c)
        assert (p.inputs, p.outputs) == (m["inputs"], m["outputs"]), c
        assert versus.same_function(m["inputs"], p.function, m["function"]), c
    for side in ("sch", "ext"):
        lines, fails = bench.truth_check(versus.composite(key, side), "tt")
        assert fails == [], (key, side, lines)


def test_miswired_mapping_is_caught():
    """The full adder's inner nand2 with CI where A should be: CO = CI & (A | B), not the majority."""
    cells = [(k, dict(pins, A="CI") if pins.get("Y") == "n2" else pins) for k, pins in versus.MAPS["fa"]["cells"]]
    assert cells != versus.MAPS["fa"]["cells"]
    _, fails = bench.truth_check(versus.composite("fa", "sch", cells), "tt")
    assert any(" CO " in f for f in fails), fails


def test_slower_cell_flips_the_verdict(vs):
    """With our runs replaced by the kit extracted ones every delay row is met; one transition of a
    row's arcs 1 ps slower at one corner makes that row NOT met; area one step over (the kit's, or the issue's cap) is NOT met."""
    fake = copy.deepcopy(vs)
    for c, f in fake["cells"].items():
        fake["ours"][c] = copy.deepcopy(fake["ext"][f["map"]])
    base = versus.verdicts(fake)
    delay = [r for r in base if r["figure"] != "area"]
    assert delay and all(r["met"] for r in delay)
    for r in delay:
        for k in versus.VERDICT_CORNERS:
            slow = copy.deepcopy(fake)
            arcs = [a for a in slow["ours"][r["cell"]][k]["arcs"] if f"{a['from']}->{a['to']}" in r["groups"]]
            max(arcs, key=lambda a: a["delay_ps"])["delay_ps"] += 1.0
            row = [x for x in versus.verdicts(slow) if (x["cell"], x["figure"]) == (r["cell"], r["figure"])][0]
            assert not row["met"], (r["cell"], r["figure"], k)
    for r in [r for r in base if r["figure"] == "area"]:
        big = copy.deepcopy(fake)
        big["cells"][r["cell"]]["area_um2"] = r["ext"][0] + (0 if r["cell"] in versus.SMALLER else 0.01)
        row = [x for x in versus.verdicts(big) if (x["cell"], x["figure"]) == (r["cell"], "area")][0]
        assert not row["met"], r["cell"]
    for cell, cap in versus.AREA_CAP.items():
        for area, met in ((cap, True), (cap + 0.01, False)):
            sized = copy.deepcopy(fake)
            sized["cells"][cell]["area_um2"] = area
            row = [x for x in versus.verdicts(sized) if (x["cell"], x["figure"]) == (cell, "area")][0]
            assert row["met"] is met, (cell, area)


def test_misses_are_on_the_open_list(vs):
    """Each verdict row not met has a row on reports/open.md naming the cell and figure (issue 12,
    source docs/datasheets.md)."""
    listed = [r for r in rows() if r[3] == "12" and "datasheets.md" in r[4]]
    for v in versus.verdicts(vs):
        if not v["met"]:
            name = f"{v['cell']} {v['figure']}"
            assert any(name in r[0] for r in listed), f"{name} not met, but not on reports/open.md"
