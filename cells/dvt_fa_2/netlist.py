"""Full adder, drive 2: S = A ^ B ^ CI, CO = A&B | CI&(A|B).

dvt_fa_1's carry and sum stages (mirror carry CON = !CO loading only the CO inverter; static XNOR and
the CI transmission-gate stage making Y = !S), with each output inverter as two parallel fingers of
dvt_fa_1's output devices: twice the drive on CO and S for the same core.
"""
from dovetick.netlist import CELLS, Cell, cell_module

CELL = Cell("dvt_fa_2", inputs=["A", "B", "CI"], outputs=["S", "CO"],
            function="S = A ^ B ^ CI; CO = A&B | A&CI | B&CI")

drive1 = cell_module(CELLS / "dvt_fa_1")   # the core and its sizes are dvt_fa_1's
drive1.carry(CELL)
drive1.sum_stage(CELL)
for f in ("a", "b"):
    CELL.inv("CO" + f, "CON", "CO", wn=drive1.WNO, wp=drive1.WPO, why=f"CO output inverter finger {f}: two fingers = drive 2")
    CELL.inv("S" + f, "Y", "S", wn=drive1.WNS, wp=drive1.WPS, why=f"S output inverter finger {f}: two fingers = drive 2")
