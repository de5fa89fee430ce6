"""Half adder, drive 1: S = A ^ B, CO = A & B, both outputs restored by inverters.

AN = !A and BN = !B come from two input inverters.  XN = A xnor B is a transmission-gate
mux, XN = A ? B : BN: the TG with nMOS gate A / pMOS gate AN passes B when A = 1, the TG
with nMOS gate AN / pMOS gate A passes BN when A = 0.  S = !XN by an output inverter.
The carry is GB = NAND2(A, B) and CO = !GB by a second output inverter.  16 devices; the
longest paths are A -> AN -> TG -> S and B -> BN -> TG -> S, the only stack is the NAND's
pull-down.

The 12-site row sets several sizes (dvt_ha_1.sticks): every pad sits on one of three Metal1
tracks, and the top track (the AN pads) fits only under pMOS of 0.84 um or less around the
mux; the B inverter's pMOS, whose diffusion runs on over the mux's AN nMOS gate, is held
to 0.84 by that (1.12 would be faster).  The measured worst arc, S falling after B falls
with A = 0 (XN rising through the B inverter's pMOS and the BN TG's pMOS), is helped by a
lighter XN: the S inverter's pMOS is 0.84, since S's rise has margin.  The CO inverter's
pMOS is 1.20 (the row allows up to 1.20 there) for CO's rise, its worst arc.
"""
from dovetick.netlist import Cell

CELL = Cell("dvt_ha_1", inputs=["A", "B"], outputs=["S", "CO"], function="S = A ^ B; CO = A & B")

WN_AN, WP_AN = 0.55, 1.12    # A inverter
WN_BN, WP_BN = 0.74, 0.84    # B inverter
WN_TG, WP_TG = 0.55, 0.84    # mux transmission gates
WN_G, WP_G = 0.74, 1.12      # NAND2
WNO = 0.74                   # output inverters' nMOS (kit inv_1)
WP_S, WP_CO = 0.84, 1.20     # output inverters' pMOS


def core(cell):
    """Input inverters, the XN mux and the NAND2 (the same for every drive)."""
    cell.nmos("NAN", "AN", "A", "VSS", WN_AN, why="A inverter pull-down: loads are two TG gates only")
    cell.pmos("PAN", "AN", "A", "VDD", WP_AN,
              why="A inverter pull-up: AN rising opens the BN TG (nMOS) on the A -> S path; free in the row")
    cell.nmos("NBN", "BN", "B", "VSS", WN_BN, why="B inverter pull-down: drives XN low through the BN TG")
    cell.pmos("PBN", "BN", "B", "VDD", WP_BN,
              why="B inverter pull-up: 0.84, the widest the row allows (its diffusion runs on to the BN TG)")
    cell.nmos("NM1", "XN", "A", "B", WN_TG, why="TG passing B when A = 1: nMOS half (gate A)")
    cell.pmos("PM1", "XN", "AN", "B", WP_TG, why="TG passing B when A = 1: pMOS half (gate AN)")
    cell.nmos("NM0", "XN", "AN", "BN", WN_TG, why="TG passing BN when A = 0: nMOS half (gate AN)")
    cell.pmos("PM0", "XN", "A", "BN", WP_TG, why="TG passing BN when A = 0: pMOS half (gate A), shares PBN's diffusion height")
    cell.nmos("NG1", "G1", "B", "VSS", WN_G, why="NAND2 pull-down, rail side of the 2-stack (B)")
    cell.nmos("NG2", "GB", "A", "G1", WN_G, why="NAND2 pull-down, output side (A)")
    cell.pmos("PG1", "GB", "B", "VDD", WP_G, why="NAND2 pull-up, B leg: one leg alone pulls the CO inverter's gate")
    cell.pmos("PG2", "GB", "A", "VDD", WP_G, why="NAND2 pull-up, A leg")


core(CELL)
CELL.nmos("NS", "S", "XN", "VSS", WNO, why="S output inverter pull-down, drive 1 (kit inv_1 0.74)")
CELL.pmos("PS", "S", "XN", "VDD", WP_S,
          why="S output inverter pull-up: 0.84 (not 1.12) lightens XN for the worst arc, S falling; S rising keeps margin")
CELL.nmos("NCO", "CO", "GB", "VSS", WNO, why="CO output inverter pull-down, drive 1 (kit inv_1 0.74)")
CELL.pmos("PCO", "CO", "GB", "VDD", WP_CO,
          why="CO output inverter pull-up: 1.20 for CO's rise, its worst arc (the most the row holds here)")
