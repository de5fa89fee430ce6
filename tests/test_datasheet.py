"""Datasheets: the run's numbers are sane, our flops and the kit flop are present at every corner,
docs/datasheets.md is what the code writes from the run, and planted bench faults are caught by the
named checks of bench.sanity.  Needs `make datasheets` (build/datasheets/results.json)."""
import json
import os

import pytest

from dovetick import bench, datasheet, spice

RESULTS = datasheet.OUT / "results.json"
KIT_FLOP = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def res():
    if not RESULTS.exists():
        pytest.fail(f"{RESULTS} missing: run `make datasheets` first")
    return json.loads(RESULTS.read_text())


def test_run_clean(res):
    assert res["errors"] == []
    assert res["problems"] == []


def test_every_cell_has_a_pdf(res):
    for c in res["cells"]:
        pdf = datasheet.OUT / f"{c}.pdf"
        assert pdf.exists() and pdf.read_bytes()[:5] == b"%PDF-", c


def test_flops_beside_kit_flop_every_corner(res):
    flops = [c for c in res["cells"] if res["facts"][c]["kind"] == "flop"]
    assert flops and KIT_FLOP in res["parts"]
    for k in spice.MAIN_CORNERS:
        for c in flops + [KIT_FLOP]:
            n = datasheet.key_numbers(res["results"][c][k])
            assert n["delay_rise_ps"] > 0 and n["delay_fall_ps"] > 0, (c, k)
            assert n["setup_ps"] is not None and n["hold_ps"] is not None, (c, k)
            assert n["energy_fJ"] > 0 and n["leak_nW"] > 0, (c, k)
            assert 0 < n["cap_fF"]["CLK"] < 50 and 0 < n["cap_fF"]["D"] < 50, (c, k)
        cells = {x["cell"] for x in res["bits"][k]}
        assert KIT_FLOP in cells and set(flops) <= cells, k
        for x in res["bits"][k]:
            assert x["wrong_bits"] == 0 and x["total_fJ_bit"] > x["clk_pin_fJ_bit"] > 0, x


def test_corners_ordered(res):
    """ss slower than tt slower than ff, for every delay of every cell (a corner mix-up shows here)."""
    for c in res["parts"]:
        d = {k: datasheet.key_numbers(res["results"][c][k]) for k in spice.MAIN_CORNERS}
        for key in ("delay_rise_ps", "delay_fall_ps"):
            if d["tt"].get(key) is not None:
                assert d["ff"][key] < d["tt"][key] < d["ss"][key], (c, key, [d[k][key] for k in d])


def test_docs_equal_the_run(res):
    doc = datasheet.ROOT / "docs" / "datasheets.md"
    assert doc.read_text() == datasheet.markdown(res), \
        "docs/datasheets.md differs from this run: `make reports` copies build/datasheets/datasheets.md"


@pytest.mark.parametrize("fault, check", [("load-off", "load:"), ("supply-shared", "supply:"),
                                          ("supply-low", "rail:")])
def test_planted_fault_is_caught(fault, check):
    p = bench.part("sg13g2_xor2_1")
    good = bench.sanity(p.name, "tt", {"main": bench.comb_bench(p, "tt", tag="fault_none")})
    assert good == []
    bad = bench.sanity(p.name, "tt", {"main": bench.comb_bench(p, "tt", fault=fault, tag=f"fault_{fault}")})
    assert any(x.startswith(check) for x in bad), bad


def test_planted_fault_flop():
    p = bench.part(KIT_FLOP)
    bad = bench.sanity(p.name, "tt", {"main": bench.flop_bench(p, "tt", fault="load-off", tag="fault_load")})
    assert any(x.startswith("load:") for x in bad), bad


def test_bad_cell_name_is_a_clear_error():
    with pytest.raises(bench.BenchError, match="unknown cell"):
        bench.part("dvt_nosuch_1")
