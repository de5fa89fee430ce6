"""Full adder, drive 1: S = A ^ B ^ CI, CO = A&B | CI&(A|B).  32 transistors.

Carry: one mirror stage makes CON = !CO.  Its pull-down is A.B + CI.(A+B): the series pair A-B
(C1, C2) and CI (C3) above A || B (C4, C5) at the node K; the pull-up is the same graph on pMOS
(the mirror), so no path stacks more than two.  CON drives only the CO inverter: the sum is made
apart from the carry, so CI -> CO is two stages with a light middle node.  Every CI path runs
through C3 and one of C4/C5, which are drawn as two fingers each (twice the width): that speeds
CI -> CO by about 15 % (schematic sweep against the kit's nand2(o21ai(A,B,CI), nand2(A,B))
mapping, dovetick issue 12); a wider C3 or A.B pair would load CON with drain capacitance.  Taller
single devices do not fit the row under three input tracks: fingers do.

Sum, away from CON: XN = A xnor B from a NAND2 (GB) and an OAI21, !((A + B) . GB), static gates
whose gates sit on the input tracks.  Then Y = CI xnor (A xor B) = !S: the transmission gate
N1S/P1S (gates CIB/CI) passes XN when CI = 0; P2S (gate XN) passes CI when XN = 0; N2S (gate XN)
passes CIB when XN = 1.  The S inverter restores Y.

CI -> S (issue 12): the slow edge was S falling with A = B = 0 (CI falls, XN = 1): Y had to rise
through P1S from XN, which only the OAI's series pMOS pair (A, B) holds up, while the nMOS stack
N2S-NCI that had held Y low still fought it until CI fell.  With N2S's source on CIB instead, the
rising CIB itself pulls Y up through N2S and nothing holds Y low; the stack's CI device becomes a
second finger of the CIB inverter's nMOS beside N2S, so Y still falls through two nMOS when CI
rises.  CIB now also carries Y's charge and N2S's drain, and S rising with A != B (CI falls: N1S,
gate CIB, lets Y down into XN) waited on CIB rising: the CIB inverter's pMOS has a second finger
too.  Extracted, CI -> S went from 177/259 ps (tt/ss) to 165/246 ps.
"""
from dovetick.netlist import Cell

CELL = Cell("dvt_fa_1", inputs=["A", "B", "CI"], outputs=["S", "CO"],
            function="S = A ^ B ^ CI; CO = A&B | A&CI | B&CI")

WN, WP = 0.55, 0.80            # core devices (one finger): what fits the row under three input tracks
WNO, WPO = 0.55, 0.80          # CO inverter (its gate pad beside the carry's first pads)
WNS, WPS = 0.55, 0.80          # S inverter: S rising is now CI -> S's slower edge; a narrower nMOS
                               # (higher trip point) trades S falling's margin for it


def carry(cell):
    """The mirror carry stage (the same for every drive): CON = !(A.B + CI.(A + B))."""
    for kind, rail, t in (("n", "VSS", "N"), ("p", "VDD", "P")):
        dev = cell.nmos if kind == "n" else cell.pmos
        w = WN if kind == "n" else WP
        side = "pull-down" if kind == "n" else "pull-up (mirror)"
        m, k = "M" + t, "K" + t
        dev(t + "C1", m, "A", rail, w, why=f"carry {side}: series A.B, rail side")
        dev(t + "C2", "CON", "B", m, w, why=f"carry {side}: series A.B, output side")
        dev(t + "C3", "CON", "CI", k, w, why=f"carry {side}: CI above A||B (one finger: more drain on CON slows A, B -> CO)")
        dev(t + "C4", k, "A", rail, 2 * w, why=f"carry {side}: A leg under CI, two fingers (every CI path with A=1 runs through it)")
        dev(t + "C5", rail, "B", k, 2 * w, why=f"carry {side}: B leg under CI, two fingers")


def sum_stage(cell):
    """XN = A xnor B (static), then Y = CI xnor (A xor B) = !S (the same for every drive)."""
    cell.nmos("NG1", "G1", "A", "VSS", WN, why="NAND2 GB = !(A.B): series pair, rail side")
    cell.nmos("NG2", "GB", "B", "G1", WN, why="NAND2: series pair, output side")
    cell.pmos("PG1", "GB", "A", "VDD", WP, why="NAND2 pull-up, A")
    cell.pmos("PG2", "VDD", "B", "GB", WP, why="NAND2 pull-up, B")
    cell.nmos("NX1", "W", "A", "VSS", WN, why="OAI21 XN = !((A+B).GB): A leg of A||B")
    cell.nmos("NX2", "VSS", "B", "W", WN, why="OAI21: B leg of A||B")
    cell.nmos("NX3", "XN", "GB", "W", WN, why="OAI21: GB in series with A||B")
    cell.pmos("PX1", "VDD", "A", "Q", WP, why="OAI21 pull-up: series A.B, rail side")
    cell.pmos("PX2", "Q", "B", "XN", WP, why="OAI21 pull-up: series A.B, output side")
    cell.pmos("PX3", "XN", "GB", "VDD", WP, why="OAI21 pull-up: GB")
    cell.inv("CIB", "CI", "CIB", wn=WN, wp=WP, why="CI inverter: CIB gates N1S and feeds N2S")
    cell.nmos("N1S", "Y", "CIB", "XN", WN, why="TG nMOS: passes XN's low into Y when CI = 0")
    cell.pmos("P1S", "Y", "CI", "XN", WP, why="TG pMOS: passes XN's high into Y when CI = 0")
    cell.pmos("P2S", "Y", "XN", "CI", WP, why="pulls Y high from CI = 1 when XN = 0")
    cell.nmos("N2S", "Y", "XN", "CIB", WN, why="passes CIB into Y when XN = 1: pulls Y low (CI = 1) and up (CI = 0, with P1S)")
    cell.nmos("NCIB2", "CIB", "CI", "VSS", WN, why="CIB inverter nMOS, second finger at N2S's source: Y falls through two nMOS")
    cell.pmos("PCIB2", "CIB", "CI", "VDD", WP, why="CIB inverter pMOS, second finger: CIB rises sooner for N1S and N2S")


carry(CELL)
sum_stage(CELL)
CELL.inv("CO", "CON", "CO", wn=WNO, wp=WPO, why="CO output inverter, drive 1")
CELL.inv("S", "Y", "S", wn=WNS, wp=WPS, why="S output inverter, drive 1")
