"""No cell equals, or is a traced copy of, a kit cell (dovetick.kitxor, recorded by dovetick.check in
build/kitxor.json), and planted copies of the kit's sg13g2_inv_1 that the comparison must catch."""
import json
import os

import pytest

from dovetick import tech
from dovetick.build import cell_names

JSON = "build/kitxor.json"


@pytest.fixture(scope="module")
def results():
    if not os.path.exists(JSON):
        pytest.fail(f"{JSON} missing: run `make check` (make test does) or `python -m dovetick.kitxor --json {JSON}`")
    with open(JSON) as f:
        return {r["cell"]: r for r in json.load(f)}


@pytest.mark.parametrize("cell", cell_names())
def test_no_kit_cell_equal_or_near(cell, results):
    """Compared against every kit cell of its width (cells whose width the kit lacks, such as
    dvt_fa_1 at 20 sites, have nothing to compare: the kit LEF must confirm it), none equal, none
    within 10 % XOR in any orientation."""
    from dovetick.check import kit_sizes
    assert cell in results, f"{cell} not in {JSON}"
    r = results[cell]
    kit_same = sorted(k for k, (w, _) in kit_sizes().items() if round(w * 1000) == r["width_nm"])
    assert r["kit_same_width"] == kit_same
    assert [p["kit"] for p in r["pairs"]] == kit_same
    assert all(len(p["orientations"]) == 4 for p in r["pairs"])
    bad = [(p["kit"], p["best"], round(p["fractions"]["total"], 4), p["verdict"])
           for p in r["pairs"] if p["verdict"] != "distinct"]
    assert not bad, bad
    assert r["verdict"] == ("distinct" if kit_same else "no kit cell of this width")


def planted(tmp_path, trans=None):
    """The kit's sg13g2_inv_1 under the name dvt_inv_1 in a GDS of its own, transformed by trans."""
    import klayout.db as kdb
    kit = kdb.Layout()
    kit.read(tech.KIT_GDS)
    out = kdb.Layout()
    out.dbu = kit.dbu
    cell = out.create_cell("dvt_inv_1")
    cell.copy_tree(kit.cell("sg13g2_inv_1"))
    if trans is not None:
        for li in out.layer_indexes():
            if li != out.find_layer(189, 4):      # the box stays where a cell's box is
                cell.shapes(li).transform(trans)
    path = tmp_path / "dvt_inv_1.gds"
    out.write(str(path))
    return str(path)


def test_kit_inverter_comes_out_equal(tmp_path):
    from dovetick.kitxor import compare
    r = compare(planted(tmp_path), "dvt_inv_1", tech.KIT_GDS, "sg13g2_inv_1")
    assert r["verdict"] == "equal"
    assert r["best"] == "R0"
    assert all(r["orientations"]["R0"][n]["xor_um2"] == 0 for n in ("Activ", "GatPoly", "Metal1"))
    assert r["orientations"]["R0"]["total"]["union_um2"] > 1


def test_mirrored_kit_inverter_comes_out_equal(tmp_path):
    """Mirrored about the cell's vertical centre line (MY): not equal as placed, equal in MY."""
    import klayout.db as kdb
    from dovetick.check import kit_sizes
    from dovetick.kitxor import compare
    width = round(kit_sizes()["sg13g2_inv_1"][0] * 1000)
    r = compare(planted(tmp_path, kdb.Trans(kdb.Trans.M90, width, 0)), "dvt_inv_1", tech.KIT_GDS, "sg13g2_inv_1")
    assert r["orientations"]["R0"]["total"]["xor_um2"] > 0     # the inverter is not symmetric
    assert r["verdict"] == "equal"
    assert r["best"] == "MY"


def test_shifted_kit_inverter_comes_out_near_copy(tmp_path):
    import klayout.db as kdb
    from dovetick.kitxor import NEAR, compare
    r = compare(planted(tmp_path, kdb.Trans(10, 0)), "dvt_inv_1", tech.KIT_GDS, "sg13g2_inv_1")
    assert r["verdict"] == "near copy"
    assert 0 < r["fractions"]["total"] < NEAR
