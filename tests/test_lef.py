"""LEF views: the committed views/lef/ equals its regeneration byte for byte; a planted fault is
caught; OpenROAD reads the library with the kit's LEFs without a warning."""
import os
import shutil

from dovetick import lef

COMMITTED = "views/lef"


def test_lef_regenerates_byte_equal():
    diffs = lef.compare(lef.built_cells())
    assert not diffs, "\n".join(diffs)


def test_planted_pin_move_is_caught(tmp_path):
    """A committed LEF with one pin rectangle moved by 5 nm must fail the regeneration check."""
    planted = tmp_path / "lef"
    shutil.copytree(COMMITTED, planted)
    path = planted / "dvt_inv_1.lef"
    lines = path.read_text().splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if l.strip() == "PIN A")
    k = next(i for i in range(k, len(lines)) if lines[i].strip().startswith("RECT"))
    v = lines[k].split()
    v[1] = f"{float(v[1]) + 0.005:.3f}".rstrip("0")
    lines[k] = "        " + " ".join(v) + "\n"
    path.write_text("".join(lines))
    diffs = lef.compare(lef.built_cells(), committed=str(planted))
    assert len(diffs) == 1 and "dvt_inv_1.lef line" in diffs[0], diffs


def test_every_cell_has_a_macro():
    names = lef.built_cells()
    text = open(f"{COMMITTED}/dovetick.lef").read()
    for n in names:
        assert f"MACRO {n}\n" in text
        assert os.path.exists(f"{COMMITTED}/{n}.lef")


def test_macro_header_and_power_pins():
    text = open(f"{COMMITTED}/dvt_inv_1.lef").read()
    for s in ("CLASS CORE ;", "SITE CoreSite ;", "SYMMETRY X Y ;", "SIZE 1.44 BY 3.78 ;"):
        assert s in text
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text


def test_openroad_reads_library_without_warnings():
    ok, log = lef.check_openroad(lef.built_cells())
    assert ok, log


def test_metal2_on_the_rail_band_is_refused(tmp_path):
    """A cell whose Metal2 lies where the power grid drops its rail vias gets no abstract."""
    import pytest
    from dovetick.compile import compile_file
    compile_file("tests/cases/lef_m2_on_rail.sticks", str(tmp_path))
    with pytest.raises(lef.LefError, match="Metal2 at .* rail's centre line"):
        lef.abstract("case_m2_on_rail", gds=str(tmp_path / "case_m2_on_rail.gds"))
