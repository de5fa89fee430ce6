"""Damaged copies and the fourth planted fault (results of dovetick.damage, run by make test): each
is caught by the check named here, on that check's own verdict, and every control passes."""
import json
import os

import pytest

from dovetick import damage

RESULTS = "build/damage.json"
RESIM = "re-simulation of the damaged point (dovetick.libcheck)"
LVS, FUNCTION = "kit LVS", "function (extracted, tt)"
# damage -> the checks that must fail for it
CAUGHT_BY = {
    "spacing_m1": ["kit DRC"],
    "contact_gds": [LVS],
    "contact_sticks": ["stick compiler"],
    "inputs_swapped": [FUNCTION, LVS],
    "inner_cut": [LVS, FUNCTION],
    "lef_pin_moved": ["LEF against GDS (dovetick.lefcheck)"],
    "lib_halved": ["Liberty regeneration from the measurements", RESIM],
    "lib_halved_raw": [RESIM],
    "xor3_swap_ac": [LVS],
    "xor3_swap_bc": [LVS],
}


@pytest.fixture(scope="module")
def results():
    if not os.path.exists(RESULTS):
        pytest.fail(f"{RESULTS} missing: make test runs python -m dovetick.damage")
    with open(RESULTS) as f:
        return {r["damage"]: r for r in json.load(f)["results"]}


def test_every_damage_is_listed_here():
    assert sorted(CAUGHT_BY) == sorted(damage.DAMAGES)


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_damage_is_caught_by_its_check(results, name):
    r = results.get(name)
    assert r is not None, f"{name} was not run"
    assert not r.get("error"), r.get("error")
    verdicts = {c["check"]: c for c in r["checks"]}
    for check in CAUGHT_BY[name]:
        c = verdicts.get(check)
        assert c is not None, f"{name}: check {check!r} did not run ({sorted(verdicts)})"
        assert not c.get("error"), f"{name}: {check} could not run: {c['error']}"
        assert c["failed"], f"{name}: {check} passed the damaged copy: {c['detail']}"
    assert r["caught"]
    for c in r["checks"]:
        if c["role"] == damage.CONTROL:
            assert not c["failed"] and not c.get("error"), f"{name}: control {c['check']} failed: {c}"


def test_spacing_damage_is_the_rule_it_cuts(results):
    """The DRC verdict is the Metal1 space rule, not some side effect of the edit."""
    c = next(c for c in results["spacing_m1"]["checks"] if c["check"] == "kit DRC")
    assert "'M1.b'" in c["detail"], c["detail"]


def test_committed_report_lists_every_damage():
    text = open("reports/damage.md").read()
    for name in damage.DAMAGES:
        assert f"| {name} |" in text, f"reports/damage.md has no row for {name}: make test, then make reports"
    assert "NOT CAUGHT" not in text and "CONTROL FAILED" not in text
