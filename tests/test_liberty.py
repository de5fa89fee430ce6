"""The committed Liberty files (results of python -m dovetick.libcheck, make test)."""
import json
import os

import pytest

from dovetick.build import cell_names
from dovetick.characterise import KIT_LIB

PATH = "build/libcheck.json"
CORNERS = tuple(KIT_LIB)       # tt, ss, ff and the kit's three 1.50 V corners


def results():
    if not os.path.exists(PATH):
        pytest.fail(f"{PATH} missing: make test runs python -m dovetick.libcheck")
    with open(PATH) as f:
        r = json.load(f)
    assert "error" not in r, r["error"]
    return r


def test_every_cell_in_every_corner():
    r = results()
    assert sorted(r["cells_in_libs"]) == sorted(CORNERS)
    for c in CORNERS:
        assert r["cells_in_libs"][c] == sorted(cell_names()), c


@pytest.mark.parametrize("corner", CORNERS)
def test_regenerated_text_equal(corner):
    r = results()["regen_text"][corner]
    assert r["equal"], r["diffs"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", cell_names())
def test_one_arc_resimulated(cell, corner):
    [r] = [x for x in results()["resim"] if x["cell"] == cell and x["corner"] == corner] or [None]
    assert r is not None, f"{cell} {corner} not re-simulated"
    assert "error" not in r, r.get("error")
    assert r["ok"], f"{cell} {corner} {r['arc']}: simulated {r['sim']} ns, table {r['table']} ns ({r['rel']:+.1%})"


def test_sta_reads_without_warnings():
    s = results()["sta"]
    assert s["linked"], s["log"]
    assert s["read_warnings"] == [], s["read_warnings"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_sta_times_both_edges(corner, edge):
    p = results()["sta"]["paths"].get(f"{corner}_{edge}")
    assert p is not None and p["arrival"] is not None, f"no {edge}-launched path at {corner}"
    assert p["launch_edge"] == edge, p


def test_sta_path_uses_every_combinational_cell():
    r = results()
    p = r["sta"]["paths"]["tt_rise"]
    from dovetick.characterise import cell_kind
    from dovetick.netlist import load_cell
    combs = [n for n in cell_names() if cell_kind(n, load_cell(f"cells/{n}")) == "comb"]
    missing = [n for n in combs if n not in p["cells"]]
    assert not missing, missing


def test_planted_fault_detected():
    f = results()["fault"]
    assert abs(f["new"] / f["old"] - 1.2) < 0.01, f
    assert f["regen_detects"] and f["resim_detects"], f
