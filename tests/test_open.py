"""reports/open.md: the one list of figures not yet met (what, measured value, goal, issue, source);
.ci/run prints it.  Every bound the committed flow benchmark reports as not met must be on it."""
import re
from pathlib import Path

OPEN = Path("reports/open.md")
FLOWBENCH = Path("reports/flowbench.md")
COLUMNS = ["figure", "measured", "goal", "issue", "source"]


def rows():
    lines = [ln for ln in OPEN.read_text().splitlines() if ln.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    assert head == COLUMNS, f"{OPEN}: columns {head}, want {COLUMNS}"
    assert set(lines[1].replace("|", "").strip()) <= set("-: "), f"{OPEN}: second row must be the separator"
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[2:]]


def test_every_row_is_complete():
    for r in rows():
        assert len(r) == len(COLUMNS) and all(r), f"{OPEN}: incomplete row {r}"
        assert re.fullmatch(r"\d+", r[3]), f"{OPEN}: issue must be a number: {r}"
        assert Path(r[4].split()[0].strip("`")).exists(), f"{OPEN}: source {r[4]} is not a file of the repository"


def test_ci_prints_the_list():
    assert "reports/open.md" in Path(".ci/run").read_text()


def unlisted_flowbench_misses(text, listed):
    """The 'NOT met' bounds of a flow-benchmark report `text` with no row in `listed` (the open-list
    figures): a row names the design and figure (and 'adder map' for the run with the adder map on)."""
    missing = []
    for section in re.split(r"^## ", text, flags=re.M)[1:]:
        design = section.split()[0]
        for line in section.splitlines():
            if ", timing at ss:" in line and "NOT met" in line:
                if not any(design in f and "adder map" in f and "timing at ss" in f for f in listed):
                    missing.append(f"{design} with the adder map: timing at ss")
            if " against kit only:" not in line:
                continue
            adders = "adder map" in line.split(" against kit only:")[0]
            bounds = line.split(" against kit only:")[1].split(";")[0]     # the aim follows the ';'
            for part in bounds.split(","):
                if "NOT met" in part:
                    figure = "area" if "area" in part else "power" if "power" in part else "ss"
                    if not any(design in f and figure in f and (("adder map" in f) == adders) for f in listed):
                        missing.append(f"{design} {figure}{' with the adder map' if adders else ''}")
    return missing


def test_flowbench_misses_are_listed():
    """Each 'NOT met' bound of reports/flowbench.md has a row on reports/open.md."""
    listed = [r[0] for r in rows() if "flowbench" in r[4]]
    missing = unlisted_flowbench_misses(FLOWBENCH.read_text(), listed)
    assert not missing, f"{FLOWBENCH}: not met, but not on {OPEN}: {missing}"


def test_planted_flowbench_misses_are_caught():
    """Planted: the adder map's timing at ss turned to NOT met, and one listed row removed."""
    text = FLOWBENCH.read_text()
    listed = [r[0] for r in rows() if "flowbench" in r[4]]
    late = re.sub(r"(, timing at ss: worst setup slack \S+ ns >= 0) met\.", r"\1 NOT met.", text)
    assert late != text and unlisted_flowbench_misses(late, listed)
    rows_power = [f for f in listed if "power" in f and "adder map" in f]
    assert rows_power and unlisted_flowbench_misses(text, [f for f in listed if f != rows_power[0]])
