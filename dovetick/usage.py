"""How tools may use each cell: its Liberty `cell_footprint` (cells with one footprint are true swaps:
same function, same pin names) and whether synthesis and sizing must leave it alone (`dont_use`),
with the reason.  Read by the Liberty writer (dovetick/libwrite.py) and the datasheets; the
drop-in ORFS configuration views/orfs/dovetick.mk lists the same dont_use cells (tests/test_orfs.py
holds the two equal).

Footprints of swaps with kit cells are the kit's own names (libs.ref/sg13g2_stdcell Liberty 0.1.4:
xor2, xnor2, inv).  ORFS's ihp-sg13g2 platform ships an older copy of that Liberty (0.1.3) whose
footprints are named otherwise (xor2_1, IN): in a flow on the platform's Liberty our cells swap only
with each other.
"""

FOOTPRINT = {
    "dvt_cbsip_1": "dvt_cbsip", "dvt_cbsip_2": "dvt_cbsip",
    "dvt_deff_1": "dvt_deff", "dvt_epdeff_1": "dvt_epdeff", "dvt_spgff_1": "dvt_spgff",
    "dvt_clkph_1": "dvt_clkph", "dvt_dpg_1": "dvt_dpg",
    "dvt_fa_1": "dvt_fa", "dvt_fa_2": "dvt_fa", "dvt_ha_1": "dvt_ha", "dvt_ha_2": "dvt_ha",
    "dvt_inv_1": "inv", "dvt_xnor2_1": "xnor2", "dvt_xor2_1": "xor2", "dvt_xor2pt_1": "xor2",
    "dvt_xor3_1": "dvt_xor3",
}

_FLOP = "a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it"

# cell -> why synthesis (ABC, dfflibmap) and sizing must not pick it
DONT_USE = {
    "dvt_cbsip_1": _FLOP, "dvt_cbsip_2": _FLOP, "dvt_deff_1": _FLOP, "dvt_epdeff_1": _FLOP,
    "dvt_spgff_1": _FLOP + " (a reference design, not for use)",
    "dvt_clkph_1": "a clock-phase cell for clock trees; instantiate it",
    "dvt_dpg_1": "a pulse generator: P is a pulse after each CLK edge, not a Boolean function; instantiate it",
    "dvt_inv_1": "no better than sg13g2_inv_1, which synthesis uses instead: same area, slower, more input C",
    "dvt_xor2_1": "no slower than sg13g2_xor2_1 in the cell bench at the same area, but with it free for "
                  "synthesis the flow benchmark's gcd came out 1.026x area and 1.044x tt power against kit only "
                  "(ABC took 134, timing repair kept 27; reports/flowbench_xor_free.md): more input C on B",
    "dvt_xnor2_1": "no better than sg13g2_xnor2_1, which synthesis uses instead: same area, slower worst arc, "
                   "more input C",
    "dvt_xor2pt_1": "its pass-transistor output falls slowly; ABC takes it for its small area and timing repair "
                    "then has to buffer or replace it",
    "dvt_xor3_1": "faster than two sg13g2_xor2_1 in 0.81x their area, but with it free for synthesis the "
                  "flow benchmark's arith came out 0.978x area yet 1.019x tt power against kit only (51 placed; "
                  "reports/flowbench_xor_free.md): more input C",
}


def footprint(cell):
    if cell not in FOOTPRINT:
        raise ValueError(f"{cell} has no footprint: add it to FOOTPRINT in dovetick/usage.py")
    return FOOTPRINT[cell]


def dont_use(cell):
    """The reason synthesis must not pick the cell, or None."""
    return DONT_USE.get(cell)
