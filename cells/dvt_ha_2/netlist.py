"""Half adder, drive 2: S = A ^ B, CO = A & B, both outputs restored by inverters.

CON = NAND2(A, B).  XN = OAI21: !((A + B) . CON) = A xnor B, since (A + B) . !(A . B)
is A xor B.  Output inverters give CO = !CON and S = !XN, each two
parallel fingers of dvt_ha_1's inverter (drive 2); the core is dvt_ha_1's.  18 devices; every stack is
two high.  The NAND and OAI share the core size; the inverters sit in their own
diffusion islands (a shared contact between gates of two heights would break Gat.d).
"""
from dovetick.netlist import CELLS, Cell, cell_module

CELL = Cell("dvt_ha_2", inputs=["A", "B"], outputs=["S", "CO"], function="S = A ^ B; CO = A & B")

WPO, WNO = 1.00, 0.74  # per output finger; two fingers = drive 2 (kit inv_2: 2 x 0.74 / 2 x 1.12)

cell_module(CELLS / "dvt_ha_1").core(CELL)   # the core and its sizes are dvt_ha_1's
for f in ("a", "b"):
    CELL.inv("CO" + f, "CON", "CO", wn=WNO, wp=WPO, why=f"CO output inverter finger {f}: two fingers = drive 2")
    CELL.inv("S" + f, "XN", "S", wn=WNO, wp=WPO, why=f"S output inverter finger {f}: two fingers = drive 2")
