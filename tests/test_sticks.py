"""The stick compiler on small grids in tests/cases: one good cell and every error it must name."""
import os

import pytest

from dovetick.compile import compile_file
from dovetick.sticks import SticksError, parse

CASES = os.path.join(os.path.dirname(__file__), "cases")

# case file -> (line, col, words the message must hold)
ERRORS = {
    "unknown_char": (11, 4, "unknown character 'x'"),
    "ragged": (12, 5, "ragged grid"),
    "poly_no_width": (8, 3, "poly '|' over or touching diffusion with no width"),
    "gate_no_width": (7, 3, "gate '2' has no width"),
    "label_on_nothing": (18, 7, "is on nothing"),
    "net_named_twice": (18, 7, "net A is labelled twice"),
    "two_names_one_net": (19, 7, "names net Y again"),
    "gate_no_contact": (14, 3, "gate has no contact on its right side"),
    "rail_broken": (16, 1, "must be all '='"),
    "too_tall": (8, 1, "does not fit"),
    "off_grid_width": (3, 9, "off the 5 nm grid"),
    "pin_without_label": (4, 7, "pin A has no label"),
    "series_widths": (13, 4, "series gates '1' and '2' have different widths"),
    "gate_floating": (8, 3, "gate '2' is floating: its poly reaches no poly contact"),
}


@pytest.mark.parametrize("case", sorted(ERRORS))
def test_error_names_place_and_writes_nothing(case, tmp_path):
    line, col, words = ERRORS[case]
    path = os.path.join(CASES, case + ".sticks")
    with pytest.raises(SticksError) as err:
        compile_file(path, str(tmp_path))
    e = err.value
    assert (e.line, e.col) == (line, col), str(e)
    assert words in e.msg, str(e)
    assert str(e).startswith(f"{path}:{line}:{col}: ")
    assert os.listdir(tmp_path) == []


def test_missing_file_is_an_error_not_a_traceback(tmp_path):
    with pytest.raises(SticksError, match="cannot read"):
        compile_file(os.path.join(CASES, "no_such.sticks"), str(tmp_path))


def test_good_inverter_compiles_on_grid(tmp_path):
    import klayout.db as kdb
    res = compile_file(os.path.join(CASES, "ok_inv.sticks"), str(tmp_path))
    assert res.width % 480 == 0
    assert len(res.devices) == 2
    layout = kdb.Layout()
    layout.read(str(tmp_path / "case_inv.gds"))
    top = layout.top_cell()
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_box() or shape.is_polygon():
                for p in shape.polygon.each_point_hull():
                    assert p.x % 5 == 0 and p.y % 5 == 0, (layout.get_info(li), p)
    # pins: A and Y on 8/2 with text on 8/25, rails too
    texts = {s.text_string for s in top.shapes(layout.layer(8, 25)).each() if s.is_text()}
    assert texts == {"A", "Y", "VDD", "VSS"}


def test_sticks_nets_come_from_the_grid():
    st = parse(os.path.join(CASES, "ok_inv.sticks"))
    from dovetick.sticks import transistors
    devs = {(kind, gate, frozenset((d, s)), w) for _n, kind, d, gate, s, w, _l, _r, _c in transistors(st)}
    assert devs == {("p", "A", frozenset(("VDD", "Y")), 1120), ("n", "A", frozenset(("VSS", "Y")), 740)}


@pytest.mark.parametrize("case", sorted(f[:-7] for f in os.listdir(CASES) if f.startswith("ok_") and f.endswith(".sticks")))
def test_good_cases_are_drc_clean_in_the_kit_deck(case, tmp_path):
    """Small grids that once broke a rule (ok_mixed_widths: a contact shared by gates of two widths,
    Gat.d beside the narrow gate's end cap) compile to geometry the kit's DRC passes."""
    from dovetick.verify import drc
    res = compile_file(os.path.join(CASES, case + ".sticks"), str(tmp_path))
    count, rules = drc(str(tmp_path / f"{res.st.cell}.gds"), res.st.cell, str(tmp_path / "drc"))
    assert count == 0, rules


def test_error_survives_a_process_pool():
    """A SticksError raised in a worker process reaches the parent with its place (it used to break
    the pool: Exception pickling re-called __init__ with the message alone)."""
    import pickle
    e = pickle.loads(pickle.dumps(SticksError("x.sticks", 7, 3, "unknown character 'Q'")))
    assert isinstance(e, SticksError) and (e.path, e.line, e.col) == ("x.sticks", 7, 3)
    assert str(e) == "x.sticks:7:3: unknown character 'Q'"
