"""2-input XOR, restored-mux style, drive 1: X = A ^ B.

Two input inverters make AN = !A (N0/P0) and BN = !B (N1/P1).  A transmission-gate mux makes
XN = A ? B : BN = A xnor B: the TG N2/P2 (gates A/AN) passes B when A = 1, the TG N3/P3 (gates
AN/A) passes BN when A = 0.  The output inverter N4/P4 restores the level: X = !XN.  Every
mux input is a driven node (B from outside, BN from the B inverter), unlike the older TG-pair
core, whose pass devices were fed from A and AN.  A only drives gates; B drives two gates and the
B-side TG's diffusion (its driver also charges XN through that TG when A = 1).

The slowest arcs are B falling with A = 0 (P1 charges BN, P3 passes it to XN, N4 pulls X down)
and A falling with B = 1 (P0 raises AN, N3 opens and BN pulls XN low, P4 pulls X up).  With the
layout's wiring on XN those two set the worst delay; the sizes below are the ones that measured
best on the extracted cell within what the 3.78 um row holds (the channel between the diffusion
rows carries three routing levels, which caps the pMOS of the mux at 0.84 um and of the B
inverter at 1.06 um (its contact strip sits above B's gate pad and Via1), and the output nMOS at 0.74 um).
"""
from dovetick.netlist import Cell

CELL = Cell("dvt_xor2_1", inputs=["A", "B"], outputs=["X"], function="X = A ^ B")
CELL.nmos("N0", "AN", "A", "VSS", 0.55, why="A inverter pull-down: AN falling only opens P2, "
          "which A's own N2 already helps; minimum for a 0.55 um mux gate")
CELL.pmos("P0", "AN", "A", "VDD", 1.12, why="A inverter pull-up: AN rising opens N3 on the "
          "A-falling, B = 1 arc (one of the two worst); 1.12 rather than 0.84 took 7 ps off that arc")
CELL.nmos("N1", "BN", "B", "VSS", 0.74, why="B inverter pull-down: discharges BN and, through N3, XN "
          "(B rising, A = 0); as the output nMOS")
CELL.pmos("P1", "BN", "B", "VDD", 1.06, why="B inverter pull-up: charges BN and, through P3, XN on "
          "the B-falling, A = 0 arc (the other worst); the widest pMOS the B gate's pad and its Via1 leave "
          "room for (1.12 until the output stage moved its pin Metal1 0.18 um off the cell edge: the B via "
          "now sits beside the XN via, and P1's contact strip above it allows no more than 1.06)")
CELL.nmos("N2", "XN", "A", "B", 0.55, why="mux nMOS, B side: passes B's low level into XN when A = 1")
CELL.pmos("P2", "XN", "AN", "B", 0.84, why="mux pMOS, B side: passes B's high level into XN when A = 1; "
          "~1.5x the nMOS")
CELL.nmos("N3", "XN", "AN", "BN", 0.55, why="mux nMOS, BN side: passes BN's low level into XN when A = 0")
CELL.pmos("P3", "XN", "A", "BN", 0.84, why="mux pMOS, BN side: passes BN's high level into XN when A = 0; "
          "the widest the channel's pads leave room for")
CELL.nmos("N4", "X", "XN", "VSS", 0.74, why="output pull-down: drive 1 (the kit xor2_1 output nMOS is 0.74)")
CELL.pmos("P4", "X", "XN", "VDD", 1.00, why="output pull-up: 1.00 rather than 1.12 lightens XN, the "
          "node with the most wiring; the slowest X-rising arc then equals the slowest X-falling one")
