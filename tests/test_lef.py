"""LEF views: the committed views/lef/ equals its regeneration byte for byte; a planted fault is
caught; OpenROAD reads the library with the kit's LEFs without a warning; the independent check
(dovetick/lefcheck.py) passes every committed LEF against its GDS, catches planted geometry faults
and reports malformed LEF as file:line:col."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from dovetick import lef, lefcheck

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


# -- the independent check: dovetick/lefcheck.py -------------------------------------------------

GDS = "build/gds"


def _lines(path):
    return path.read_text().splitlines(keepends=True)


def _rect_line(lines, pin=None, layer="Metal1", k=0):
    """Index of the k-th RECT on `layer` of PIN `pin` (pin=None: of the OBS)."""
    start = next(i for i, l in enumerate(lines) if l.strip() == (f"PIN {pin}" if pin else "OBS"))
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == (f"END {pin}" if pin else "END"))
    cur, found = None, []
    for i in range(start, end):
        w = lines[i].split()
        if w[:1] == ["LAYER"]:
            cur = w[1]
        elif w[:1] == ["RECT"] and cur == layer:
            found.append(i)
    return found[k]


def _set_rect(lines, i, vals):
    indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
    lines[i] = indent + "RECT " + " ".join(f"{v:.3f}".rstrip("0").rstrip(".") for v in vals) + " ;\n"


def _copy(tmp_path, cell):
    path = tmp_path / f"{cell}.lef"
    shutil.copy(f"{COMMITTED}/{cell}.lef", path)
    return path


@pytest.mark.parametrize("cell", lef.built_cells())
def test_lefcheck_committed_lef_matches_gds(cell):
    problems = lefcheck.check(f"{COMMITTED}/{cell}.lef", f"{GDS}/{cell}.gds", cell)
    assert problems == [], "\n".join(problems)


def test_lefcheck_pin_moved_off_its_shape(tmp_path):
    path = _copy(tmp_path, "dvt_xor2_1")
    lines = _lines(path)
    i = _rect_line(lines, pin="A")
    v = [float(x) for x in lines[i].split()[1:5]]
    _set_rect(lines, i, [v[0] + 0.48, v[1], v[2] + 0.48, v[3]])
    path.write_text("".join(lines))
    problems = lefcheck.check(str(path), f"{GDS}/dvt_xor2_1.gds", "dvt_xor2_1")
    assert any(p.startswith(f"{path}:{i + 1}: PIN A RECT") and "not inside" in p for p in problems), problems
    left = f"{path}: GDS Metal1 pin shape (8/2) of A at "    # the shape it left
    assert any(p.startswith(left) and p.endswith("not covered by PIN A Metal1") for p in problems), problems


@pytest.mark.parametrize("cell,layer", [("dvt_inv_1", "Metal1"), ("dvt_fa_1", "Metal1"),
                                        ("dvt_xor2_1", "Via1"), ("dvt_xor2_1", "Metal2")])
def test_lefcheck_obs_rect_deleted(tmp_path, cell, layer):
    path = _copy(tmp_path, cell)
    lines = _lines(path)
    del lines[_rect_line(lines, layer=layer, k=1)]
    path.write_text("".join(lines))
    problems = lefcheck.check(str(path), f"{GDS}/{cell}.gds", cell)
    assert any(p.startswith(f"{path}: GDS {layer} ") and "is not covered by" in p for p in problems), problems


def test_lefcheck_pin_rect_enlarged(tmp_path):
    path = _copy(tmp_path, "dvt_xor2_1")
    lines = _lines(path)
    i = _rect_line(lines, pin="X")
    v = [float(x) for x in lines[i].split()[1:5]]
    _set_rect(lines, i, [v[0] - 0.05, v[1] - 0.05, v[2] + 0.05, v[3] + 0.05])
    path.write_text("".join(lines))
    problems = lefcheck.check(str(path), f"{GDS}/dvt_xor2_1.gds", "dvt_xor2_1")
    assert [p for p in problems if p.startswith(f"{path}:{i + 1}: PIN X RECT") and "not inside" in p], problems


def test_lefcheck_obs_over_another_nets_pin(tmp_path):
    """An OBS Metal1 rectangle grown over the neighbouring pin shape of A (dvt_inv_1) blocks that pin."""
    path = _copy(tmp_path, "dvt_inv_1")
    lines = _lines(path)
    i = _rect_line(lines, layer="Metal1", k=0)
    v = [float(x) for x in lines[i].split()[1:5]]
    _set_rect(lines, i, [v[0], v[1], v[2], v[3] + 0.3])   # 0.18 0.22 0.34 1.45: into A at y 1.33
    path.write_text("".join(lines))
    problems = lefcheck.check(str(path), f"{GDS}/dvt_inv_1.gds", "dvt_inv_1")
    assert any(p.startswith(f"{path}:{i + 1}: OBS RECT") and "overlaps the pin shape of A" in p for p in problems), \
        problems


def test_lefcheck_pin_names_swapped(tmp_path):
    """PIN A <-> PIN B of dvt_xor2_1: the names stay a valid set, the rectangles lie on the wrong nets."""
    path = _copy(tmp_path, "dvt_xor2_1")
    swap = {"PIN A": "PIN B", "END A": "END B", "PIN B": "PIN A", "END B": "END A"}
    lines = [l.replace(l.strip(), swap[l.strip()]) if l.strip() in swap else l for l in _lines(path)]
    path.write_text("".join(lines))
    problems = lefcheck.check(str(path), f"{GDS}/dvt_xor2_1.gds", "dvt_xor2_1")
    for pin, other in (("A", "B"), ("B", "A")):
        assert any(re.match(rf"{re.escape(str(path))}:\d+: PIN {pin} RECT .* of net {pin}: .* on {other}'s", p)
                   for p in problems), problems


def test_lefcheck_rect_with_three_numbers(tmp_path):
    path = _copy(tmp_path, "dvt_inv_1")
    lines = _lines(path)
    i = _rect_line(lines, pin="Y")
    lines[i] = " ".join(lines[i].split()[:4]) + " ;\n"     # RECT x1 y1 x2 ;
    path.write_text("".join(lines))
    with pytest.raises(lefcheck.LefSyntaxError) as e:
        lefcheck.read_lef(str(path))
    col = lines[i].index(";") + 1
    assert str(e.value).startswith(f"{path}:{i + 1}:{col}: RECT needs 4 numbers"), str(e.value)
    assert lefcheck.check(str(path), f"{GDS}/dvt_inv_1.gds", "dvt_inv_1") == [str(e.value)]


def test_lefcheck_unterminated_macro(tmp_path):
    path = _copy(tmp_path, "dvt_inv_1")
    lines = _lines(path)
    k = lines.index("END dvt_inv_1\n")
    path.write_text("".join(lines[:k]))
    with pytest.raises(lefcheck.LefSyntaxError) as e:
        lefcheck.read_lef(str(path))
    msg = str(e.value)
    macro_line = lines.index("MACRO dvt_inv_1\n") + 1
    assert re.match(rf"{re.escape(str(path))}:\d+:\d+: end of file inside MACRO dvt_inv_1 "
                    rf"\(opened at line {macro_line}\): missing END dvt_inv_1", msg), msg


def test_lefcheck_cli_reports_malformed_lef_without_traceback(tmp_path):
    path = _copy(tmp_path, "dvt_inv_1")
    path.write_text(path.read_text().replace("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 3.78 ;"))
    p = subprocess.run([sys.executable, "-m", "dovetick.lefcheck", "--lef-dir", str(tmp_path), "dvt_inv_1"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr, p.stdout + p.stderr
    assert re.search(rf"{re.escape(str(path))}:\d+:\d+: expected BY", p.stdout), p.stdout
