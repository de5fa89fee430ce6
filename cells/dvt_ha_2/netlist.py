"""Half adder, drive 2: S = A ^ B, CO = A & B, both outputs restored by inverters.

dvt_ha_1's core (input inverters AN = !A and BN = !B, the TG mux XN = A ? B : BN = A xnor B,
GB = NAND2(A, B)) with each output inverter as two parallel fingers of the kit inv_2's
size (2 x 0.74 / 2 x 1.12): S = !XN, CO = !GB.  20 devices.
"""
from dovetick.netlist import CELLS, Cell, cell_module

CELL = Cell("dvt_ha_2", inputs=["A", "B"], outputs=["S", "CO"], function="S = A ^ B; CO = A & B")

WNO, WPO = 0.74, 1.12  # per output finger; two fingers = drive 2 (kit inv_2: 2 x 0.74 / 2 x 1.12)

cell_module(CELLS / "dvt_ha_1").core(CELL)   # the core and its sizes are dvt_ha_1's
for f in ("a", "b"):
    CELL.inv("S" + f, "XN", "S", wn=WNO, wp=WPO, why=f"S output inverter finger {f}: two fingers = drive 2 (kit inv_2)")
    CELL.inv("CO" + f, "GB", "CO", wn=WNO, wp=WPO, why=f"CO output inverter finger {f}: two fingers = drive 2 (kit inv_2)")
