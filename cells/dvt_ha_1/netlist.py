"""Half adder, drive 1: S = A ^ B, CO = A & B, both outputs restored by inverters.

CON = NAND2(A, B).  XN = OAI21: !((A + B) . CON) = A xnor B, since (A + B) . !(A . B)
is A xor B.  Output inverters give CO = !CON and S = !XN.  14 devices; every stack is
two high.  The NAND and OAI share the core size; the inverters sit in their own
diffusion islands (a shared contact between gates of two heights would break Gat.d).
"""
from dovetick.netlist import Cell

CELL = Cell("dvt_ha_1", inputs=["A", "B"], outputs=["S", "CO"], function="S = A ^ B; CO = A & B")

WP, WN = 0.84, 0.55    # core: NAND2 drives two gates, OAI21 one inverter
WPO, WNO = 1.00, 0.74  # output inverters, drive 1 (kit inv_1 nMOS 0.74; pMOS held to 1.0 by the row)


def core(cell):
    """NAND2 + OAI21 (the same for every drive)."""
    cell.nmos("NN1", "R", "B", "VSS", WN, why="NAND2 pull-down, rail side of the 2-stack")
    cell.nmos("NN2", "CON", "A", "R", WN, why="NAND2 pull-down, output side")
    cell.pmos("PN1", "CON", "B", "VDD", WP, why="NAND2 pull-up, B leg")
    cell.pmos("PN2", "VDD", "A", "CON", WP, why="NAND2 pull-up, A leg")
    cell.nmos("NO1", "W", "A", "VSS", WN, why="OAI21 pull-down: A leg of A||B")
    cell.nmos("NO2", "VSS", "B", "W", WN, why="OAI21 pull-down: B leg of A||B")
    cell.nmos("NO3", "W", "CON", "XN", WN, why="OAI21 pull-down: CON in series with A||B")
    cell.pmos("PO1", "VDD", "A", "Q", WP, why="OAI21 pull-up: A.B series pair, rail side")
    cell.pmos("PO2", "Q", "B", "XN", WP, why="OAI21 pull-up: A.B series pair, output side")
    cell.pmos("PO3", "XN", "CON", "VDD", WP, why="OAI21 pull-up: CON leg")


core(CELL)
CELL.inv("CO", "CON", "CO", wn=WNO, wp=WPO, why="CO output inverter, drive 1")
CELL.inv("S", "XN", "S", wn=WNO, wp=WPO, why="S output inverter, drive 1")
