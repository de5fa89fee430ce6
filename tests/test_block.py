"""Fast checks of the block flow's own parts (the flow itself runs in `python -m dovetick.block`)."""
from pathlib import Path

from dovetick import block, orfs, pinaccess

ROW_CELLS = {"dvt_cbsip_1", "dvt_cbsip_2", "dvt_deff_1", "dvt_epdeff_1", "dvt_spgff_1", "dvt_xor2_1", "dvt_xnor2_1",
             "dvt_xor2pt_1", "dvt_xor3_1", "dvt_ha_1", "dvt_ha_2", "dvt_fa_1", "dvt_fa_2", "dvt_inv_1",
             "dvt_clkph_1", "dvt_dpg_1"}


def test_rtl_uses_every_row_cell():
    assert set(block.rtl_cells()) >= ROW_CELLS


def test_every_rtl_cell_has_a_verilog_model():
    models = Path(block.OUR_V).read_text()
    for c in block.rtl_cells():
        assert f"module {c} " in models or f"module {c}(" in models


def test_lib_scan(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) {\n  cell (a) {\n    area : 1;\n    ff (IQ, IQN) {\n      clocked_on : \"CLK\";\n"
                   "    }\n    dont_use : true;\n  }\n  cell (b) {\n    pin (Y) { direction : output; }\n  }\n}\n")
    cells = orfs.liberty_cells(lib)
    assert {c: (v["dont_use"], v["ff"]) for c, v in cells.items()} == {"a": (True, True), "b": (False, False)}
    assert cells["b"]["pins"] == {"Y": "output"}


def test_free_area_subtracts_obs():
    pin = [("Metal1", 0.0, 0.0, 1.0, 0.2)]
    obs = [("Metal2", 0.2, -0.1, 0.8, 0.3), ("Metal3", 0.0, 0.0, 1.0, 1.0)]
    assert sorted(pinaccess._free_area(pin, obs)) == [(0.0, 0.0, 0.2, 0.2), (0.8, 0.0, 1.0, 0.2)]


def test_place_orientations():
    master = {"w": 2.0, "h": 3.78}
    assert orfs.place(["i", "m", "R0", 10, 20, 12, 23.78], master, 0.1, 0.2, 0.3, 0.4) == (10.1, 20.2, 10.3, 20.4)
    assert orfs.place(["i", "m", "MX", 10, 20, 12, 23.78], master, 0.1, 0.2, 0.3, 0.4) == (10.1, 23.38, 10.3, 23.58)
    assert orfs.place(["i", "m", "MY", 10, 20, 12, 23.78], master, 0.1, 0.2, 0.3, 0.4) == (11.7, 20.2, 11.9, 20.4)


def test_drt_report_parse(tmp_path):
    rpt = tmp_path / "r.rpt"
    rpt.write_text("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.5, 2.5 ) - ( 1.7, 2.9 ) on Layer Metal1\n")
    assert pinaccess.parse_drt_report(rpt) == [{"rule": "Short", "srcs": "net1 net2", "box": (1.5, 2.5, 1.7, 2.9),
                                             "layer": "Metal1"}]


# ---- the block's own verdicts, from build/block/result.json (written by `make block-test`) ----
import json  # noqa: E402

import pytest  # noqa: E402

RESULT = Path("build/block/result.json")
STEPS = ["views", "dfflibmap", "flow", "synthesis keeps the RTL's dvt_ cells",
         "routed netlist keeps the RTL's dvt_ cells", "drc", "lvs",
         "sta tt", "sta ss", "sta ff", "gate-level sim"]


def _result():
    if not RESULT.exists():
        pytest.fail(f"{RESULT} missing: run `make block-test` (python -m dovetick.block)")
    return json.loads(RESULT.read_text())


@pytest.mark.parametrize("step", STEPS)
def test_block_step_passed(step):
    r = _result()
    assert r["passed"].get(step) is True, f"{step}: {json.dumps(r['verdicts'], indent=1)}"


def test_block_result_is_of_this_rtl_and_lef():
    """The verdicts must be newer than the RTL, the LEF and every cell's sticks they depend on."""
    t = RESULT.stat().st_mtime if RESULT.exists() else 0
    for src in [block.RTL, block.OUR_LEF, block.SDC, block.CONFIG, block.TB] + sorted(Path("cells").glob("*/*.sticks")):
        assert Path(src).stat().st_mtime <= t, f"{src} changed after the last block run: run `make block-test`"


def test_block_result_used_our_views():
    """A development run with another Liberty folder (--lib-dir) is no sign-off."""
    assert _result()["lib_dir"] == str(block.ROOT / "views/lib")
