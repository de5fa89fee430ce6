# dvt_cbsip_1 after extraction

Written by `make test` (`python -m dovetick.cbsip_suite`); every figure is from the Magic-extracted netlist (devices and coupling capacitance) with the kit's PSP models in ngspice. Load on Q: four `sg13g2_inv_1` inputs (kit netlist); CLK and D ramps 50 ps 0-100 %.

## Function against the Verilog model

300 clock edges, random D changing mid-phase on both phases; Q compared before every edge.

| corner | points | mismatches |
|---|---|---|
| tt | 300 | 0 |
| ss | 300 | 0 |
| ff | 300 | 0 |

## D-to-Q, as the paper measures it

Minimum D-to-Q over a sweep of the data edge against the clock edge (40 ps, then 10 ps steps), with its setup (negative: data after the edge); the kit flop in the same run, same stimulus and load.

| corner | case | dvt_cbsip_1 D-to-Q ps (setup ps) | sg13g2_dfrbp_1 D-to-Q ps (setup ps) |
|---|---|---|---|
| tt | D rise / CLK rise | 184 (-30) | 355 (120) |
| tt | D fall / CLK rise | 244 (10) | 326 (120) |
| tt | D rise / CLK fall | 186 (-30) | n/a (single edge) |
| tt | D fall / CLK fall | 246 (0) | n/a (single edge) |
| tt | worst | **246** | **355** |
| ss | D rise / CLK rise | 290 (-30) | 566 (200) |
| ss | D fall / CLK rise | 373 (30) | 517 (200) |
| ss | D rise / CLK fall | 298 (-40) | n/a (single edge) |
| ss | D fall / CLK fall | 373 (10) | n/a (single edge) |
| ss | worst | **373** | **566** |
| ff | D rise / CLK rise | 128 (-20) | 238 (80) |
| ff | D fall / CLK rise | 162 (0) | 216 (70) |
| ff | D rise / CLK fall | 128 (-20) | n/a (single edge) |
| ff | D fall / CLK fall | 164 (0) | n/a (single edge) |
| ff | worst | **164** | **238** |

## Pulse window and VOL of X

**pulse window**: Node X must fall below X_LOW of VDD before the clocked branch that discharges it closes, on both clock edges.  The branch closes when its late gate falls through VDD/2: CLKB after a rising CLK edge (N3/N1), CLKBD after a falling one (N4/N2). margin = t(close) - t(X < X_LOW * VDD); negative fails.

**VOL**: X is a pseudo-nMOS node: P1 (always on) against the stack N5-N7-N3-N1 / N4-N2.  Its low level VOL (the minimum of X in a capture of 0, so with the charge shared onto the pre-discharged S/A/B and the 125 C leakage included) must sit below the switching threshold V_SW of the stage X drives: P2 pulling QI up against the keeper's N11 (QFB high, N6 off, as when a 0 is being captured) flips the keeper once QI passes the keeper inverter's own threshold V_M(N10/P10); V_SW is the X at which QI = V_M. NM_L = V_SW - VOL >= NM_MIN * VDD.

| corner | VDD V | T C | edge | window margin ps (X < 10 % VDD before the branch closes) | VOL(X) mV | V_M keeper mV | V_SW (P2 stage) mV | NM_L mV |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | fall | 85 | 34 | 597 | 287 | 253 |
| tt | 1.20 | 27 | rise | 107 | 30 | 597 | 287 | 257 |
| ss | 1.08 | 125 | fall | 185 | 19 | 542 | 251 | 232 |
| ss | 1.08 | 125 | rise | 233 | 17 | 542 | 251 | 234 |
| ff | 1.32 | -40 | fall | 35 | 46 | 653 | 368 | 322 |
| ff | 1.32 | -40 | rise | 48 | 46 | 653 | 368 | 322 |
| tt | 1.20 | -40 | fall | 51 | 99 | 600 | 268 | 170 |
| tt | 1.20 | -40 | rise | 71 | 73 | 600 | 268 | 196 |
| tt | 1.20 | 125 | fall | 128 | 22 | 596 | 336 | 314 |
| tt | 1.20 | 125 | rise | 166 | 24 | 596 | 336 | 312 |

Failures: none

## Clocked transistors (gate on CLK or a net that toggles with it, from the netlist graph)

| flop | clocked transistors |
|---|---|
| dvt_cbsip_1 | 8 |
| dvt_cbsip_2 | 8 |
| dvt_deff_1 | 14 |
| dvt_epdeff_1 | 16 |
| dvt_spgff_1 | 16 |
| SPGFF (paper) | 16 |
| DECPFF (paper) | 21 |

## Planted faults

| fault | check that must catch it | caught |
|---|---|---|
| swap_d_clk | function | yes |
| cut_split_path | LVS and function | yes |
| p1_min | VOL (NM_L of X) | yes |

Suite wall time: 93.4 s.
