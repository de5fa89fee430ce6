"""The shipped ORFS drop-in configuration (views/orfs/dovetick.mk) and what synthesis makes with it."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from dovetick import flowbench, orfs, usage
from dovetick.build import cell_names

LIBS = sorted(Path("views/lib").glob("dovetick_*.lib"))
KIT_LIB = orfs.KIT_LIB["tt"]
SYNTH = Path("build/flowbench/synth.json")


def truth_tables(cell):
    """{output: tuple of values over every input combination} of a cell's Liberty functions
    (sequential outputs, whose function names an internal state, as their text)."""
    inputs = sorted(p for p, d in cell["pins"].items() if d == "input")
    out = {}
    for pin, fn in cell["functions"].items():
        # Liberty's ! binds tightest: 1^X keeps it above ^, and, or
        expr = fn.replace("!", " 1^").replace("&", " and ").replace("|", " or ")
        if set(re.findall(r"[A-Za-z_]\w*", expr)) - set(inputs) - {"and", "or"}:
            out[pin] = fn
            continue
        out[pin] = tuple(bool(eval(expr, {}, dict(zip(inputs, (k >> i & 1 for i in range(len(inputs)))))))
                         for k in range(2 ** len(inputs)))
    return out


def test_drop_in_dont_use_equals_liberty():
    """The config keeps synthesis off exactly the cells our Liberty marks dont_use (every corner)."""
    listed = set(flowbench.drop_in_dont_use())
    for lib in LIBS:
        marked = {c for c, v in orfs.liberty_cells(lib).items() if v["dont_use"]}
        assert marked == listed, f"{lib.name}: dont_use {sorted(marked)} but dovetick.mk lists {sorted(listed)}"


def test_every_cell_has_a_footprint_and_swaps_are_true_swaps():
    """Cells sharing a footprint (ours, or ours and the kit's) have the same pins and functions."""
    ours = orfs.liberty_cells(LIBS[0])
    kit = orfs.liberty_cells(KIT_LIB)
    assert set(ours) == set(cell_names())
    by_fp = {}
    for c, v in list(ours.items()) + list(kit.items()):
        if c in ours:
            assert v["footprint"] == usage.footprint(c), c
        by_fp.setdefault(v["footprint"], []).append((c, v))
    for fp, group in by_fp.items():
        if not any(c.startswith("dvt_") for c, _ in group):
            continue
        c0, v0 = group[0]
        for c, v in group[1:]:
            assert v["pins"] == v0["pins"], f"footprint {fp}: {c} pins {v['pins']} vs {c0} {v0['pins']}"
            assert truth_tables(v) == truth_tables(v0), f"footprint {fp}: {c} {v['functions']} vs {c0} {v0['functions']}"


def test_drop_in_names_files_that_make_builds():
    text = orfs.DROP_IN.read_text()
    for var in ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
                "ADDITIONAL_FAST_LIBS", "CDL_FILE", "ADDER_MAP_FILE", "UNSET_ABC9_BOX_CELLS"):
        assert re.search(rf"^export {var}\s", text, re.M), var
    root = orfs.ROOT
    for rel in re.findall(r"\$\(DOVETICK_(?:ROOT|LIB_DIR)\)/(\S+)", text):
        path = root / rel if not rel.startswith("dovetick_") else root / "views/lib" / rel
        assert path.exists(), f"views/orfs/dovetick.mk names {rel}, which `make` did not build"


def _synth():
    if not SYNTH.exists():
        pytest.fail(f"{SYNTH} missing: run `python -m dovetick.flowbench --synth-only` (make test does)")
    return json.loads(SYNTH.read_text())


@pytest.mark.parametrize("design", sorted(flowbench.DESIGNS))
def test_orfs_synthesis_with_the_drop_in(design):
    """ORFS's synthesis with the shipped configuration finishes (gcd takes the abc9 path) and maps
    Yosys's extracted adders onto our adder cells."""
    v = _synth()["verdicts"][design]
    assert v["ok"], "; ".join(v["why"])


@pytest.mark.parametrize("fault", sorted(flowbench.PLANTED))
def test_synthesis_check_catches_planted_fault(fault):
    """Without each setting of the drop-in, the synthesis check fails (gcd's abc9 path stops; the
    adder design keeps the kit's adders)."""
    v = _synth()["verdicts"][f"planted: {fault}"]
    assert v["ok"], "; ".join(v["why"])


# A test design with full adders (a + b + c) and half adders (bit 0 of a + b), ORFS's synthesis steps
# up to the adder map (synth.tcl: synth fine, extract_fa, techmap with ADDER_MAP_FILE), and behavioural
# models of our adder cells for the proof.
_ADDERS_RTL = """module t(input [3:0] a, b, c, output [5:0] s, output [4:0] h);
  assign s = a + b + c;
  assign h = a + b;
endmodule
"""
_ADDER_MODELS = """module dvt_fa_1(input A, B, CI, output S, CO); assign S = A ^ B ^ CI; assign CO = A&B | A&CI | B&CI; endmodule
module dvt_ha_1(input A, B, output S, CO); assign S = A ^ B; assign CO = A & B; endmodule
"""


def _map_and_prove(map_file, tmp_path):
    """(cells of the mapped netlist, Yosys's exit code of the SAT proof mapped == RTL, its log)."""
    (tmp_path / "t.v").write_text(_ADDERS_RTL)
    (tmp_path / "models.v").write_text(_ADDER_MODELS)
    env = orfs.env()     # the tool environment of the flow (TMPDIR, TERM for Yosys's abc)
    mapped = subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog t.v; read_verilog -lib models.v; synth -top t -run :fine; "
         f"synth -top t -run fine:; opt -purge; extract_fa; techmap -map {map_file}; techmap; opt -fast -purge; "
         f"rename t gate; write_verilog -noattr gate.v; tee -o stat.txt stat"],
        cwd=tmp_path, env=env, capture_output=True, text=True)
    assert mapped.returncode == 0, mapped.stderr[-2000:]
    cells = dict((m.group(2), int(m.group(1))) for m in
                 re.finditer(r"^\s+(\d+)\s+(dvt_\w+)\s*$", (tmp_path / "stat.txt").read_text(), re.M))
    proof = subprocess.run(
        ["yosys", "-q", "-p", "read_verilog t.v; read_verilog gate.v models.v; flatten; "
         "miter -equiv -flatten -make_outputs t gate miter; hierarchy -top miter; "
         "sat -verify -prove trigger 0 miter"], cwd=tmp_path, env=env, capture_output=True, text=True)
    return cells, proof.returncode, proof.stdout[-2000:] + proof.stderr[-2000:]


def test_adder_map_is_equivalent(tmp_path):
    """The shipped adder map puts the full adders on dvt_fa_1 (half adders stay logic), and the mapped
    netlist equals the RTL (SAT proof over every input)."""
    cells, rc, log = _map_and_prove(orfs.ROOT / "views/orfs/dovetick_adders.v", tmp_path)
    assert cells.get("dvt_fa_1", 0) >= 8, cells
    assert rc == 0, log


def test_adder_map_proof_catches_a_wrong_map(tmp_path):
    """Planted fault: the full adder's S and CO exchanged in a copy of the map; the proof must fail."""
    text = (orfs.ROOT / "views/orfs/dovetick_adders.v").read_text()
    bad = text.replace(".S(Y[i]), .CO(X[i]));", ".S(X[i]), .CO(Y[i]));", 1)
    assert bad != text, "the planted fault no longer applies to views/orfs/dovetick_adders.v"
    (tmp_path / "bad_map.v").write_text(bad)
    _, rc, _ = _map_and_prove(tmp_path / "bad_map.v", tmp_path)
    assert rc != 0
