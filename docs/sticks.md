# Stick diagrams

Every cell's layout is a hand-written text grid, `cells/<cell>/<cell>.sticks`, compiled by
`dovetick/layout.py` (on `klayout.db`) into rule-correct SG13G2 geometry. Layout connectivity comes
only from what the grid draws and the labels name; the Hdl21 schematic is never looked at.

## File

```
# comment
cell  NAME                 # cell name, dvt_<function>_<drive>
width CLASS W_um [L_um]    # a gate class: a digit or a capital letter (not N, P) drawn for gates of this width (and length; 0.13 if omitted)
pin   NET NET ...          # nets that are pins (VDD and VSS always are: the rails)
grid
<rows>                     # first and last rows: all '=' (the VDD and VSS rails)
label NET ROW COL          # names the net at grid row ROW, column COL (both from 1; row 1 is the VDD rail)
```

The grid ends at the first empty line or `label` line. All grid rows have one length.

## Characters

| char | layers | meaning |
|---|---|---|
| `.` | - | nothing |
| `=` | Metal1 | rail (first and last rows only) |
| `n` `p` | Activ | n / p diffusion, no contact |
| `N` `P` | Activ, Cont, Metal1 | contacted diffusion: a column of contacts as tall as the diffusion, Metal1 over it |
| `1`-`9`, `A`-`Z` but `N`, `P` | GatPoly over Activ | a transistor; its width (and length) is the `width` line of that class |
| `\|` | GatPoly | poly wire |
| `#` | GatPoly, Cont, Metal1 | poly contact |
| `-` | Metal1 | Metal1 wire |
| `+` | GatPoly and Metal1 | a poly wire and a Metal1 wire crossing, not connected |

Neighbouring cells (left/right, up/down) of the same layer join. Diffusion joins only left/right, and a gate
splits it into source and drain. Metal1 in the row next to a rail row joins that rail. A diffusion
island is n or p by its letters; n islands align their bottom edge, p islands their top edge, each gate
as tall as its width, source/drain cells as tall as the widest gate next to them.

## Placement

Columns and rows are placed by compaction: each column sits as far right of the earlier ones as the
kit rules demand for the shapes in it (Cnt.f contact to gate, Gat.b poly space, M1.b, Act.b, Cnt.b,
Cnt.e, Gat.d), each row as far up from the VSS rail as the same rules and the template demand
(pSD.j/pSD.d keep NFETs off the ptap, NW.d/NW.c/pSD.i keep them on the right side of the well, M1.b keeps
wires off the rails). Rule values come from the kit's `sg13g2_tech_mod.json` at run time. A vertical
Metal1 run advances at least half a routing track (0.21 um) per grid row. The width is rounded up to the
0.48 um site; all coordinates sit on the 5 nm grid. Then the template is added: rails and pins on Metal1,
ptap/ntap strips under the rails with contacts every site, NWell, pSD and prBoundary as the kit's cells.

## Errors

Anything the compiler cannot make correct is an error naming `file:line:col`, and no GDS is written:
unknown character, ragged rows, poly over diffusion without a gate class (or a class with no `width`
line), two series gates of different widths with no contact between them (Act.c), a gate with no contact on one side of its island, a gate whose poly reaches no poly contact `#`
(floating), a label on nothing, one net labelled on two
unconnected shapes (or two names on one net: a short), a row that does not fit in 3.78 um, a shape
below a minimum-area rule (Act.d, Gat.e, M1.d).

## Worked example: `cells/dvt_inv_1/dvt_inv_1.sticks`

```
cell  dvt_inv_1
width 1 0.74          # nMOS
width 2 1.12          # pMOS
pin   A Y
grid
=====       row 1: VDD rail
.-...       row 2: Metal1 from the pMOS source up to VDD
.P2P.       row 3: pMOS: source, gate (width 2 = 1.12 um), drain
..|-.       the gate poly runs down; Y's Metal1 runs down from the drain
.-|-.
.#|-.       row 6: poly contact: input A; Y passes on the right
.-|-.
..|-.
.N1N.       row 9: nMOS: source, gate (0.74 um), drain
.-...       Metal1 from the nMOS source down to VSS
=====       row 11: VSS rail
label A 6 2
label Y 6 4
```

(The annotations right of the grid above are for this page only; a real grid row holds nothing else.)
It compiles to a 3-site (1.44 um) cell, like the kit's `sg13g2_inv_1`:
`build/venv/bin/python -m dovetick.compile build/gds cells/dvt_inv_1/dvt_inv_1.sticks`.
