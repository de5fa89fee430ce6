"""3-input XOR, transmission-gate style, drive 1: X = A ^ B ^ C.  16 transistors.

Stage 1 is dvt_xor2_1's core: the A inverter (N0/P0) makes AN; the transmission
gate N1/P1 (gates A/AN) passes B when A = 1, and when A = 0 the pair N2/P2 (gates B)
passes A (low) or AN (high), so the pass node XN = A xnor B, at full levels in all
four input states.
The P inverter (N3/P3) restores it: P = !XN = A ^ B; P and XN are the complementary
pair that steers stage 2.
Stage 2 is a transmission-gate multiplexer on driven inputs: the C inverter (N4/P4)
makes CB; the TG N5/P5 (gates P/XN) passes C into Y when P = 1, the TG N6/P6 (gates
XN/P) passes CB into Y when P = 0, so Y = P ? C : !C = !(A ^ B ^ C).
The output inverter N7/P7 restores the level and drives X = !Y.
Unlike a stage-2 XNOR core whose sources are the pass node XN and the select P, both
mux sources here are driven (C by the pin, CB by its own inverter): a late select
(A or B switching) crosses one pass stage into Y, not two.
The slowest edge is XN rising for B = 0 (A falling): AN charges XN through P2 alone.
The P inverter is therefore skewed towards a fast fall (P falling after XN rising is the
critical order), and the devices XN drives are kept small (P3, P5).  Inputs that see a
diffusion: A (the N2 source), B (the TG N1/P1 source) and C (the TG N5/P5 source);
each also drives the gates of its own inverter (A: and N1).
"""
from dovetick.netlist import Cell

CELL = Cell("dvt_xor3_1", inputs=["A", "B", "C"], outputs=["X"], function="X = A ^ B ^ C")
# stage 1: XN = A xnor B
CELL.nmos("N0", "AN", "A", "VSS", 0.74, why="A inverter: AN drives the P1 gate and charges XN through P2 (the A-falling path)")
CELL.pmos("P0", "AN", "A", "VDD", 1.12, why="A inverter pull-up, 1.5x nMOS (kit inv_1 sizes): in series with P2 on the slowest edge")
CELL.nmos("N1", "XN", "A", "B", 0.55, why="stage-1 TG nMOS: passes B's low level into XN when A=1")
CELL.pmos("P1", "XN", "AN", "B", 0.84, why="stage-1 TG pMOS: passes B's high level into XN when A=1")
CELL.nmos("N2", "XN", "B", "A", 0.55, why="pulls XN low from A=0 when B=1")
CELL.pmos("P2", "XN", "B", "AN", 0.84, why="pulls XN high from AN=1 when B=0; 0.84 is what the row holds under the three channel tracks")
# P = !XN = A ^ B, restored
CELL.nmos("N3", "P", "XN", "VSS", 0.64, why="P inverter pull-down: P falling follows the slow XN rise, so it gets the wider device")
CELL.pmos("P3", "P", "XN", "VDD", 0.55, why="P inverter pull-up: P rising follows XN falling through an nMOS (fast); small, XN is a pass node")
# stage 2: Y = P ? C : CB
CELL.nmos("N4", "CB", "C", "VSS", 0.74, why="C inverter: CB is a mux source, driven (not a pass node); kit inv_1 sizes")
CELL.pmos("P4", "CB", "C", "VDD", 1.12, why="C inverter pull-up, 1.5x nMOS: supplies Y's rise through P6 on the slowest edge")
CELL.nmos("N5", "Y", "P", "C", 0.55, why="mux TG nMOS: passes C's low level into Y when P=1")
CELL.pmos("P5", "Y", "XN", "C", 0.64, why="mux TG pMOS: passes C's high level into Y when P=1 (XN=0); below 0.84 to unload XN")
CELL.nmos("N6", "Y", "XN", "CB", 0.55, why="mux TG nMOS: passes CB's low level into Y when P=0 (XN=1)")
CELL.pmos("P6", "Y", "P", "CB", 0.84, why="mux TG pMOS: passes CB's high level into Y when P=0 (gate P is restored)")
# output
CELL.nmos("N7", "X", "Y", "VSS", 0.74, why="output inverter: drive 1 (kit xor2_1 output nMOS is 0.74)")
CELL.pmos("P7", "X", "Y", "VDD", 1.12, why="output inverter pull-up, 1.5x nMOS")
