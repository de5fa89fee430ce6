# Datasheets

One page per cell: `make` writes `build/datasheets/<cell>.pdf` (`python -m dovetick.datasheet`);
this file is `build/datasheets/datasheets.md` from the same run (`make reports` copies it here).

Conditions (every number, ours and the kit's, from the same benches in the same run):
- corners: tt 1.20 V 27 C (mos_tt), ss 1.08 V 125 C (mos_ss), ff 1.32 V -40 C (mos_ff);
- inputs: ideal ramps, 50 ps 0-100 %; every measured output drives 4 x sg13g2_inv_1 (kit netlist) through an ammeter;
- our cells: extracted netlists (Magic devices + parasitic C); kit cells: the kit's schematic SPICE netlist
  (`libs.ref/sg13g2_stdcell/spice`, no wiring parasitics, so the kit side is slightly favoured);
- delay: input (CLK) 50 % -> output 50 %, worst arc; setup/hold: smallest D-to-CLK offset with Q correct and
  CLK->Q at most 1.10 x its value with D 1 ns away, worst case over D/CLK edges, Q on 12fF (search resolution 9.4 ps setup, 9.4 ps hold);
- energy: from the cell's own supply, per output transition (flops: per Q transition, incl. its clock edge;
  idle: one full clock cycle with D and Q quiet); cap: pin charge over an edge / VDD (Miller included);
- leakage: mean over the static states after 20 us.

## Index

| cell | function | area um2 | transistors | clocked | kit twin |
|---|---|---|---|---|---|
| [dvt_cbsip_1](../build/datasheets/dvt_cbsip_1.pdf) | Q = D sampled on both edges of CLK | 48.99 | 21 | 8 | sg13g2_dfrbp_1 |
| [dvt_cbsip_2](../build/datasheets/dvt_cbsip_2.pdf) | Q = D sampled on both edges of CLK | 52.62 | 21 | 8 | sg13g2_dfrbp_1 |
| [dvt_clkph_1](../build/datasheets/dvt_clkph_1.pdf) | CLKB = !CLK, CLKBD = !CLKB (delayed) | 23.59 | 14 | 8 | none in the kit |
| [dvt_deff_1](../build/datasheets/dvt_deff_1.pdf) | Q = D sampled on both edges of CLK | 39.92 | 26 | 14 | sg13g2_dfrbp_1 |
| [dvt_dpg_1](../build/datasheets/dvt_dpg_1.pdf) | P = CLK xor (CLK delayed): a high pulse after each CLK edge | 29.03 | 14 | 14 | none in the kit |
| [dvt_epdeff_1](../build/datasheets/dvt_epdeff_1.pdf) | Q = D sampled on both edges of CLK | 45.36 | 24 | 16 | sg13g2_dfrbp_1 |
| [dvt_fa_1](../build/datasheets/dvt_fa_1.pdf) | S = A ^ B ^ CI; CO = A&B \| A&CI \| B&CI | 45.36 | 32 | - | none in the kit |
| [dvt_fa_2](../build/datasheets/dvt_fa_2.pdf) | S = A ^ B ^ CI; CO = A&B \| A&CI \| B&CI | 48.99 | 36 | - | none in the kit |
| [dvt_ha_1](../build/datasheets/dvt_ha_1.pdf) | S = A ^ B; CO = A & B | 23.59 | 14 | - | none in the kit |
| [dvt_ha_2](../build/datasheets/dvt_ha_2.pdf) | S = A ^ B; CO = A & B | 27.22 | 18 | - | none in the kit |
| [dvt_inv_1](../build/datasheets/dvt_inv_1.pdf) | Y = !A | 5.44 | 2 | - | sg13g2_inv_1 |
| [dvt_spgff_1](../build/datasheets/dvt_spgff_1.pdf) | Q = D sampled on both edges of CLK | 48.99 | 30 | 16 | sg13g2_dfrbp_1 |
| [dvt_xnor2_1](../build/datasheets/dvt_xnor2_1.pdf) | Y = !(A ^ B) | 14.52 | 8 | - | sg13g2_xnor2_1 |
| [dvt_xor2_1](../build/datasheets/dvt_xor2_1.pdf) | X = A ^ B | 14.52 | 10 | - | sg13g2_xor2_1 |
| [dvt_xor2pt_1](../build/datasheets/dvt_xor2pt_1.pdf) | X = A ^ B | 10.89 | 7 | - | sg13g2_xor2_1 |
| [dvt_xor3_1](../build/datasheets/dvt_xor3_1.pdf) | X = A ^ B ^ C | 23.59 | 16 | - | none in the kit |

## Flip-flops beside sg13g2_dfrbp_1

Our flops capture on both CLK edges, the kit's on the rising edge only (CLK->Q is the worst over the edges
a flop uses).

| corner | cell | CLK->Q rise ps | CLK->Q fall ps | setup ps | hold ps | C(D) fF | C(CLK) fF | E per Q transition fJ | E idle cycle fJ | leakage nW | area um2 | clocked transistors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | dvt_cbsip_1 | 243 | 272 | -9 | 216 | 4.32 | 6.13 | 45.9 | 20.2 | 0.494 | 48.99 | 8 |
| tt | dvt_cbsip_2 | 209 | 288 | -19 | 253 | 4.72 | 6.13 | 51.9 | 20.3 | 0.561 | 52.62 | 8 |
| tt | dvt_deff_1 | 218 | 251 | 103 | 38 | 7.50 | 15.64 | 33.0 | 18.7 | 0.258 | 39.92 | 14 |
| tt | dvt_epdeff_1 | 353 | 375 | -112 | 488 | 1.91 | 10.20 | 53.3 | 67.8 | 0.406 | 45.36 | 16 |
| tt | dvt_spgff_1 | 284 | 197 | 9 | 197 | 4.26 | 6.76 | 39.3 | 31.1 | 0.362 | 48.99 | 16 |
| tt | sg13g2_dfrbp_1 | 217 | 191 | 122 | -19 | 1.72 | 3.74 | 36.5 | 19.5 | 0.568 | 52.62 | 12 |
| ss | dvt_cbsip_1 | 375 | 408 | -19 | 328 | 4.20 | 5.79 | 35.1 | 16.0 | 1.57 | 48.99 | 8 |
| ss | dvt_cbsip_2 | 318 | 429 | -19 | 375 | 4.57 | 5.79 | 39.7 | 16.0 | 1.87 | 52.62 | 8 |
| ss | dvt_deff_1 | 346 | 408 | 159 | 56 | 7.51 | 15.38 | 26.4 | 15.6 | 1.13 | 39.92 | 14 |
| ss | dvt_epdeff_1 | 553 | 596 | -197 | 581 | 1.98 | 10.11 | 41.6 | 54.4 | 1.59 | 45.36 | 16 |
| ss | dvt_spgff_1 | 435 | 303 | 9 | 300 | 4.09 | 6.55 | 31.0 | 25.0 | 1.34 | 48.99 | 16 |
| ss | sg13g2_dfrbp_1 | 331 | 297 | 206 | -28 | 1.63 | 3.55 | 28.8 | 15.6 | 2.63 | 52.62 | 12 |
| ff | dvt_cbsip_1 | 168 | 184 | -9 | 150 | 4.45 | 6.50 | 56.9 | 25.3 | 1.21 | 48.99 | 8 |
| ff | dvt_cbsip_2 | 148 | 193 | -19 | 169 | 4.88 | 6.50 | 64.5 | 25.4 | 1.33 | 52.62 | 8 |
| ff | dvt_deff_1 | 145 | 162 | 75 | 28 | 7.56 | 16.11 | 40.7 | 22.1 | 0.614 | 39.92 | 14 |
| ff | dvt_epdeff_1 | 230 | 243 | -66 | 309 | 1.85 | 10.40 | 66.3 | 83.4 | 0.931 | 45.36 | 16 |
| ff | dvt_spgff_1 | 197 | 138 | 9 | 131 | 4.39 | 6.97 | 48.8 | 38.1 | 0.833 | 48.99 | 16 |
| ff | sg13g2_dfrbp_1 | 147 | 134 | 84 | -9 | 1.82 | 3.94 | 46.0 | 24.0 | 1.16 | 52.62 | 12 |

## Energy per data bit at equal throughput

One data bit every 2 ns: our double-edge flops clocked at 250 MHz, sg13g2_dfrbp_1 at 500 MHz,
the same D stream (20 bits after two warm-up bits) into all.  Supply: the flop's own supply; clock pin: VDD x the charge
the CLK pin draws on its rising edges (what a CMOS clock driver takes from its supply); D pin likewise.

| corner | activity | cell | clock MHz | supply fJ/bit | clock pin fJ/bit | D pin fJ/bit | total fJ/bit | vs kit |
|---|---|---|---|---|---|---|---|---|
| tt | 10 % | dvt_cbsip_1 | 250 | 16.8 | 4.6 | 0.27 | 21.6 | 0.71 |
| tt | 10 % | dvt_cbsip_2 | 250 | 18.0 | 4.6 | 0.29 | 22.8 | 0.75 |
| tt | 10 % | dvt_deff_1 | 250 | 13.5 | 11.3 | 0.52 | 25.3 | 0.83 |
| tt | 10 % | dvt_epdeff_1 | 250 | 36.6 | 7.0 | 0.14 | 43.7 | 1.44 |
| tt | 10 % | dvt_spgff_1 | 250 | 19.4 | 4.8 | 0.29 | 24.4 | 0.80 |
| tt | 10 % | sg13g2_dfrbp_1 | 500 | 24.9 | 5.4 | 0.12 | 30.4 | 1.00 |
| tt | 50 % | dvt_cbsip_1 | 250 | 34.2 | 4.7 | 1.37 | 40.2 | 0.87 |
| tt | 50 % | dvt_cbsip_2 | 250 | 38.0 | 4.7 | 1.45 | 44.2 | 0.95 |
| tt | 50 % | dvt_deff_1 | 250 | 24.5 | 11.0 | 2.64 | 38.1 | 0.82 |
| tt | 50 % | dvt_epdeff_1 | 250 | 44.3 | 7.0 | 0.69 | 52.0 | 1.12 |
| tt | 50 % | dvt_spgff_1 | 250 | 28.2 | 4.7 | 1.45 | 34.3 | 0.74 |
| tt | 50 % | sg13g2_dfrbp_1 | 500 | 40.5 | 5.4 | 0.61 | 46.5 | 1.00 |
| ss | 10 % | dvt_cbsip_1 | 250 | 13.2 | 3.3 | 0.22 | 16.7 | 0.69 |
| ss | 10 % | dvt_cbsip_2 | 250 | 14.1 | 3.3 | 0.23 | 17.6 | 0.73 |
| ss | 10 % | dvt_deff_1 | 250 | 11.0 | 9.0 | 0.42 | 20.5 | 0.85 |
| ss | 10 % | dvt_epdeff_1 | 250 | 29.4 | 5.6 | 0.12 | 35.1 | 1.45 |
| ss | 10 % | dvt_spgff_1 | 250 | 15.5 | 3.7 | 0.23 | 19.5 | 0.81 |
| ss | 10 % | sg13g2_dfrbp_1 | 500 | 19.9 | 4.1 | 0.09 | 24.1 | 1.00 |
| ss | 50 % | dvt_cbsip_1 | 250 | 26.7 | 3.4 | 1.10 | 31.2 | 0.85 |
| ss | 50 % | dvt_cbsip_2 | 250 | 29.6 | 3.4 | 1.16 | 34.2 | 0.93 |
| ss | 50 % | dvt_deff_1 | 250 | 19.7 | 8.7 | 2.14 | 30.5 | 0.83 |
| ss | 50 % | dvt_epdeff_1 | 250 | 35.4 | 5.6 | 0.58 | 41.6 | 1.13 |
| ss | 50 % | dvt_spgff_1 | 250 | 22.4 | 3.7 | 1.15 | 27.3 | 0.74 |
| ss | 50 % | sg13g2_dfrbp_1 | 500 | 32.2 | 4.1 | 0.47 | 36.8 | 1.00 |
| ff | 10 % | dvt_cbsip_1 | 250 | 21.1 | 5.9 | 0.34 | 27.3 | 0.72 |
| ff | 10 % | dvt_cbsip_2 | 250 | 22.5 | 5.9 | 0.36 | 28.8 | 0.76 |
| ff | 10 % | dvt_deff_1 | 250 | 16.1 | 14.0 | 0.63 | 30.7 | 0.81 |
| ff | 10 % | dvt_epdeff_1 | 250 | 45.2 | 8.6 | 0.16 | 54.0 | 1.42 |
| ff | 10 % | dvt_spgff_1 | 250 | 23.8 | 5.9 | 0.37 | 30.1 | 0.79 |
| ff | 10 % | sg13g2_dfrbp_1 | 500 | 30.9 | 6.9 | 0.16 | 37.9 | 1.00 |
| ff | 50 % | dvt_cbsip_1 | 250 | 43.0 | 6.0 | 1.70 | 50.7 | 0.87 |
| ff | 50 % | dvt_cbsip_2 | 250 | 47.9 | 6.0 | 1.79 | 55.7 | 0.96 |
| ff | 50 % | dvt_deff_1 | 250 | 29.9 | 13.5 | 3.22 | 46.6 | 0.80 |
| ff | 50 % | dvt_epdeff_1 | 250 | 55.0 | 8.6 | 0.81 | 64.4 | 1.11 |
| ff | 50 % | dvt_spgff_1 | 250 | 34.9 | 5.8 | 1.79 | 42.5 | 0.73 |
| ff | 50 % | sg13g2_dfrbp_1 | 500 | 50.6 | 6.9 | 0.78 | 58.2 | 1.00 |

## XOR cells beside sg13g2_xor2_1 / sg13g2_xnor2_1

dvt_xor3_1 has no kit twin (the kit has no 3-input XOR); it is listed for reference.

| corner | cell | delay rise ps | delay fall ps | input caps fF | E per transition fJ | leakage nW | area um2 | transistors |
|---|---|---|---|---|---|---|---|---|
| tt | dvt_xnor2_1 | 141 | 104 | A 8.05 / B 7.35 | 14.6 | 0.144 | 14.52 | 8 |
| tt | dvt_xor2_1 | 131 | 133 | A 6.12 / B 9.94 | 18.4 | 0.242 | 14.52 | 10 |
| tt | dvt_xor2pt_1 | 157 | 482 | A 6.99 / B 7.48 | 24.1 | 0.165 | 10.89 | 7 |
| tt | dvt_xor3_1 | 223 | 247 | A 9.01 / B 7.91 / C 10.01 | 22.7 | 0.322 | 23.59 | 16 |
| tt | sg13g2_xnor2_1 | 121 | 119 | A 5.71 / B 5.11 | 16.8 | 0.207 | 14.52 | 10 |
| tt | sg13g2_xor2_1 | 137 | 120 | A 5.77 / B 5.22 | 16.9 | 0.2 | 14.52 | 10 |
| ss | dvt_xnor2_1 | 219 | 155 | A 7.82 / B 7.25 | 11.5 | 0.698 | 14.52 | 8 |
| ss | dvt_xor2_1 | 199 | 203 | A 5.91 / B 9.72 | 14.5 | 1.21 | 14.52 | 10 |
| ss | dvt_xor2pt_1 | 246 | 914 | A 6.97 / B 7.41 | 19.2 | 0.635 | 10.89 | 7 |
| ss | dvt_xor3_1 | 344 | 383 | A 8.69 / B 7.76 / C 9.78 | 18.0 | 1.76 | 23.59 | 16 |
| ss | sg13g2_xnor2_1 | 178 | 180 | A 5.35 / B 4.84 | 13.2 | 0.852 | 14.52 | 10 |
| ss | sg13g2_xor2_1 | 205 | 181 | A 5.41 / B 4.96 | 13.2 | 0.857 | 14.52 | 10 |
| ff | dvt_xnor2_1 | 99 | 74 | A 8.37 / B 7.52 | 18.3 | 0.359 | 14.52 | 8 |
| ff | dvt_xor2_1 | 91 | 91 | A 6.42 / B 10.24 | 23.0 | 0.479 | 14.52 | 10 |
| ff | dvt_xor2pt_1 | 109 | 240 | A 7.28 / B 7.80 | 30.4 | 0.447 | 10.89 | 7 |
| ff | dvt_xor3_1 | 149 | 163 | A 9.38 / B 8.10 / C 10.29 | 28.4 | 0.58 | 23.59 | 16 |
| ff | sg13g2_xnor2_1 | 83 | 86 | A 6.11 / B 5.39 | 21.1 | 0.479 | 14.52 | 10 |
| ff | sg13g2_xor2_1 | 96 | 82 | A 6.18 / B 5.52 | 21.2 | 0.471 | 14.52 | 10 |

## Against the kit cells synthesis would use

Each adder and XOR cell beside the kit cells a synthesis tool would use instead, measured by the same bench
in the same run (`dovetick/versus.py`): inputs 0.1 ns 20-80 % (ideal PWL ramps, 167 ps 0-100 %), every output on
4 x sg13g2_inv_1 behind an ammeter.  Ours: the extracted netlist.  The kit twice: its schematic SPICE, and its
cells' own layouts cut out of `sg13g2_stdcell.gds` and extracted with our Magic flow (the same extraction as
ours).  A mapping is a subckt of kit cells joined by ideal nets: no wiring between them, which favours the kit.
Delays: per input -> output, the worst rise / worst fall over every single-input transition that toggles that
output.  Area: ours from its GDS, the kit's the sum of its cells' LEF widths x 3.78 um.

| cell | kit cells a synthesis tool would use | kit cells | kit area um2 | our area um2 |
|---|---|---|---|---|
| dvt_fa_1 | CO = nand2_1(o21ai_1(A, B, CI), nand2_1(A, B)); S = xor2_1(xor2_1(A, B), CI) | 1 x o21ai_1, 2 x nand2_1, 2 x xor2_1 | 52.62 | 45.36 |
| dvt_fa_2 | CO = nand2_1(o21ai_1(A, B, CI), nand2_1(A, B)); S = xor2_1(xor2_1(A, B), CI) | 1 x o21ai_1, 2 x nand2_1, 2 x xor2_1 | 52.62 | 48.99 |
| dvt_ha_1 | S = xor2_1(A, B); CO = and2_1(A, B) | 1 x xor2_1, 1 x and2_1 | 23.59 | 23.59 |
| dvt_ha_2 | S = xor2_1(A, B); CO = and2_1(A, B) | 1 x xor2_1, 1 x and2_1 | 23.59 | 27.22 |
| dvt_xnor2_1 | Y = xnor2_1(A, B) | 1 x xnor2_1 | 14.52 | 14.52 |
| dvt_xor2_1 | X = xor2_1(A, B) | 1 x xor2_1 | 14.52 | 14.52 |
| dvt_xor3_1 | X = xor2_1(xor2_1(A, B), C) | 2 x xor2_1 | 29.03 | 23.59 |

Verdicts (issue 12): the worst of rise and fall over the row's arcs, ours against the kit extracted
mapping at tt / ss; met when ours is at most the kit's at both (area: at most; for dvt_ha_1
strictly smaller, as the issue asks; dvt_fa_1 also at most 36.29 um2).
The last column: the same test against the kit schematic.
No goal in the issue, measured and shown only: dvt_fa_2, dvt_ha_2, dvt_xnor2_1.

| cell | figure | ours tt / ss | kit extracted tt / ss | kit schematic tt / ss | ours / kit extracted | verdict | against kit schematic |
|---|---|---|---|---|---|---|---|
| dvt_fa_1 | CI->CO | 157 / 225 ps | 161 / 228 ps | 153 / 216 ps | 0.98 / 0.99 | met | NOT met |
| dvt_fa_1 | A->CO | 202 / 300 ps | 220 / 322 ps | 207 / 304 ps | 0.92 / 0.93 | met | met |
| dvt_fa_1 | B->CO | 202 / 298 ps | 213 / 309 ps | 199 / 288 ps | 0.95 / 0.96 | met | NOT met |
| dvt_fa_1 | CI->S | 165 / 246 ps | 178 / 256 ps | 165 / 236 ps | 0.93 / 0.96 | met | NOT met |
| dvt_fa_1 | A->S | 286 / 435 ps | 325 / 485 ps | 292 / 433 ps | 0.88 / 0.90 | met | NOT met |
| dvt_fa_1 | area (goal <= 36.29 um2) | 45.36 um2 | 52.62 um2 | 52.62 um2 | 0.86 | NOT met | NOT met |
| dvt_ha_1 | S (A->S, B->S) | 232 / 342 ps | 178 / 254 ps | 166 / 236 ps | 1.31 / 1.34 | NOT met | NOT met |
| dvt_ha_1 | CO (A->CO, B->CO) | 187 / 281 ps | 139 / 202 ps | 130 / 188 ps | 1.34 / 1.39 | NOT met | NOT met |
| dvt_ha_1 | area | 23.59 um2 | 23.59 um2 | 23.59 um2 | 1.00 | NOT met | NOT met |
| dvt_xor2_1 | worst arc (A->X, B->X) | 162 / 233 ps | 178 / 254 ps | 166 / 236 ps | 0.91 / 0.92 | met | met |
| dvt_xor3_1 | worst arc (A->X, B->X, C->X) | 274 / 412 ps | 326 / 488 ps | 292 / 433 ps | 0.84 / 0.85 | met | met |
| dvt_xor3_1 | area | 23.59 um2 | 29.03 um2 | 29.03 um2 | 0.81 | met | met |

Every arc group, rise/fall ps (ratio: worst of ours / worst of the kit extracted):

| corner | cell | arc | ours | kit schematic | kit extracted | ours / kit extracted |
|---|---|---|---|---|---|---|
| tt | dvt_fa_1 | A->S | 285/286 | 292/252 | 325/287 | 0.88 |
| tt | dvt_fa_1 | A->CO | 180/202 | 146/207 | 154/220 | 0.92 |
| tt | dvt_fa_1 | B->S | 281/282 | 290/245 | 326/285 | 0.87 |
| tt | dvt_fa_1 | B->CO | 183/202 | 135/199 | 143/213 | 0.95 |
| tt | dvt_fa_1 | CI->S | 165/153 | 165/137 | 178/157 | 0.93 |
| tt | dvt_fa_1 | CI->CO | 150/157 | 141/153 | 149/161 | 0.98 |
| tt | dvt_fa_2 | A->S | 280/295 | 292/252 | 325/287 | 0.91 |
| tt | dvt_fa_2 | A->CO | 176/210 | 146/207 | 154/220 | 0.95 |
| tt | dvt_fa_2 | B->S | 276/291 | 290/245 | 326/285 | 0.89 |
| tt | dvt_fa_2 | B->CO | 180/210 | 135/199 | 143/213 | 0.99 |
| tt | dvt_fa_2 | CI->S | 159/157 | 165/137 | 178/157 | 0.89 |
| tt | dvt_fa_2 | CI->CO | 142/159 | 141/153 | 149/161 | 0.99 |
| tt | dvt_ha_1 | A->S | 216/210 | 166/143 | 178/159 | 1.22 |
| tt | dvt_ha_1 | A->CO | 183/142 | 127/114 | 136/121 | 1.34 |
| tt | dvt_ha_1 | B->S | 232/215 | 163/137 | 177/157 | 1.31 |
| tt | dvt_ha_1 | B->CO | 187/148 | 130/121 | 139/128 | 1.34 |
| tt | dvt_ha_2 | A->S | 247/248 | 166/143 | 178/159 | 1.39 |
| tt | dvt_ha_2 | A->CO | 182/143 | 127/114 | 136/121 | 1.33 |
| tt | dvt_ha_2 | B->S | 263/253 | 163/137 | 177/157 | 1.48 |
| tt | dvt_ha_2 | B->CO | 187/149 | 130/121 | 139/128 | 1.34 |
| tt | dvt_xnor2_1 | A->Y | 170/138 | 145/148 | 146/159 | 1.07 |
| tt | dvt_xnor2_1 | B->Y | 151/128 | 139/143 | 144/157 | 0.96 |
| tt | dvt_xor2_1 | A->X | 160/143 | 166/143 | 178/159 | 0.90 |
| tt | dvt_xor2_1 | B->X | 155/162 | 163/137 | 177/157 | 0.91 |
| tt | dvt_xor3_1 | A->X | 250/274 | 292/252 | 325/287 | 0.84 |
| tt | dvt_xor3_1 | B->X | 232/256 | 290/245 | 326/285 | 0.79 |
| tt | dvt_xor3_1 | C->X | 155/165 | 165/137 | 178/157 | 0.93 |
| ss | dvt_fa_1 | A->S | 433/435 | 433/379 | 485/436 | 0.90 |
| ss | dvt_fa_1 | A->CO | 267/300 | 215/304 | 226/322 | 0.93 |
| ss | dvt_fa_1 | B->S | 423/425 | 433/366 | 488/430 | 0.87 |
| ss | dvt_fa_1 | B->CO | 270/298 | 196/288 | 210/309 | 0.96 |
| ss | dvt_fa_1 | CI->S | 246/224 | 236/195 | 256/227 | 0.96 |
| ss | dvt_fa_1 | CI->CO | 212/225 | 203/216 | 215/228 | 0.99 |
| ss | dvt_fa_2 | A->S | 427/449 | 433/379 | 485/436 | 0.93 |
| ss | dvt_fa_2 | A->CO | 264/311 | 215/304 | 226/322 | 0.97 |
| ss | dvt_fa_2 | B->S | 420/439 | 433/366 | 488/430 | 0.90 |
| ss | dvt_fa_2 | B->CO | 267/309 | 196/288 | 210/309 | 1.00 |
| ss | dvt_fa_2 | CI->S | 239/234 | 236/195 | 256/227 | 0.93 |
| ss | dvt_fa_2 | CI->CO | 202/226 | 203/216 | 215/228 | 0.99 |
| ss | dvt_ha_1 | A->S | 318/316 | 236/208 | 254/234 | 1.25 |
| ss | dvt_ha_1 | A->CO | 270/199 | 179/157 | 194/168 | 1.39 |
| ss | dvt_ha_1 | B->S | 342/327 | 231/195 | 254/226 | 1.34 |
| ss | dvt_ha_1 | B->CO | 281/208 | 188/167 | 202/178 | 1.39 |
| ss | dvt_ha_2 | A->S | 366/377 | 236/208 | 254/234 | 1.48 |
| ss | dvt_ha_2 | A->CO | 271/199 | 179/157 | 194/168 | 1.40 |
| ss | dvt_ha_2 | B->S | 390/388 | 231/195 | 254/226 | 1.53 |
| ss | dvt_ha_2 | B->CO | 282/209 | 188/167 | 202/178 | 1.39 |
| ss | dvt_xnor2_1 | A->Y | 249/190 | 205/211 | 211/227 | 1.10 |
| ss | dvt_xnor2_1 | B->Y | 217/179 | 194/203 | 206/225 | 0.97 |
| ss | dvt_xor2_1 | A->X | 230/203 | 236/208 | 254/234 | 0.91 |
| ss | dvt_xor2_1 | B->X | 224/233 | 231/195 | 254/226 | 0.92 |
| ss | dvt_xor3_1 | A->X | 374/412 | 433/379 | 485/436 | 0.85 |
| ss | dvt_xor3_1 | B->X | 344/383 | 433/366 | 488/430 | 0.78 |
| ss | dvt_xor3_1 | C->X | 224/239 | 236/195 | 256/227 | 0.94 |
| ff | dvt_fa_1 | A->S | 194/192 | 202/172 | 224/194 | 0.87 |
| ff | dvt_fa_1 | A->CO | 131/140 | 106/148 | 112/156 | 0.89 |
| ff | dvt_fa_1 | B->S | 193/192 | 199/170 | 223/196 | 0.87 |
| ff | dvt_fa_1 | B->CO | 136/144 | 98/146 | 104/156 | 0.93 |
| ff | dvt_fa_1 | CI->S | 117/109 | 116/99 | 127/113 | 0.92 |
| ff | dvt_fa_1 | CI->CO | 112/114 | 106/114 | 111/120 | 0.95 |
| ff | dvt_fa_2 | A->S | 193/196 | 202/172 | 224/194 | 0.87 |
| ff | dvt_fa_2 | A->CO | 128/144 | 106/148 | 112/156 | 0.92 |
| ff | dvt_fa_2 | B->S | 190/196 | 199/170 | 223/196 | 0.88 |
| ff | dvt_fa_2 | B->CO | 134/147 | 98/146 | 104/156 | 0.95 |
| ff | dvt_fa_2 | CI->S | 113/110 | 116/99 | 127/113 | 0.89 |
| ff | dvt_fa_2 | CI->CO | 108/115 | 106/114 | 111/120 | 0.96 |
| ff | dvt_ha_1 | A->S | 155/153 | 120/101 | 128/111 | 1.21 |
| ff | dvt_ha_1 | A->CO | 135/105 | 95/84 | 102/90 | 1.32 |
| ff | dvt_ha_1 | B->S | 165/153 | 116/99 | 126/113 | 1.31 |
| ff | dvt_ha_1 | B->CO | 135/110 | 95/90 | 102/96 | 1.33 |
| ff | dvt_ha_2 | A->S | 176/178 | 120/101 | 128/111 | 1.39 |
| ff | dvt_ha_2 | A->CO | 135/106 | 95/84 | 102/90 | 1.32 |
| ff | dvt_ha_2 | B->S | 186/178 | 116/99 | 126/113 | 1.47 |
| ff | dvt_ha_2 | B->CO | 135/110 | 95/90 | 102/96 | 1.32 |
| ff | dvt_xnor2_1 | A->Y | 125/107 | 103/110 | 106/118 | 1.05 |
| ff | dvt_xnor2_1 | B->Y | 113/94 | 102/106 | 107/116 | 0.97 |
| ff | dvt_xor2_1 | A->X | 114/106 | 120/101 | 128/111 | 0.89 |
| ff | dvt_xor2_1 | B->X | 113/115 | 116/99 | 126/113 | 0.91 |
| ff | dvt_xor3_1 | A->X | 172/186 | 202/172 | 224/194 | 0.83 |
| ff | dvt_xor3_1 | B->X | 163/177 | 199/170 | 223/196 | 0.79 |
| ff | dvt_xor3_1 | C->X | 113/117 | 116/99 | 127/113 | 0.92 |

Input capacitance at tt, fF (pin charge per edge / VDD, the mapping's: every kit cell the input drives):

| cell | ours | kit schematic | kit extracted |
|---|---|---|---|
| dvt_fa_1 | A 13.80 / B 13.44 / CI 15.37 | A 12.11 / B 11.57 / CI 8.87 | A 13.98 / B 13.50 / CI 10.39 |
| dvt_fa_2 | A 13.80 / B 13.44 / CI 16.28 | A 12.11 / B 11.57 / CI 8.87 | A 13.98 / B 13.50 / CI 10.39 |
| dvt_ha_1 | A 5.57 / B 5.83 | A 8.17 / B 7.77 | A 9.64 / B 9.25 |
| dvt_ha_2 | A 5.57 / B 5.83 | A 8.17 / B 7.77 | A 9.64 / B 9.25 |
| dvt_xnor2_1 | A 8.21 / B 7.39 | A 5.70 / B 5.10 | A 6.66 / B 6.26 |
| dvt_xor2_1 | A 6.18 / B 10.01 | A 5.76 / B 5.23 | A 6.59 / B 6.13 |
| dvt_xor3_1 | A 9.19 / B 7.95 / C 10.08 | A 5.76 / B 5.23 / C 5.17 | A 6.59 / B 6.13 / C 6.08 |

## Cells synthesis must not pick (`dont_use`)

Marked `dont_use` in the Liberty and listed in `views/orfs/dovetick.mk` (reasons: `dovetick/usage.py`); instantiated cells work as any other.

| cell | why | measured here |
|---|---|---|
| dvt_cbsip_1 | a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it | - |
| dvt_cbsip_2 | a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it | - |
| dvt_clkph_1 | a clock-phase cell for clock trees; instantiate it | - |
| dvt_deff_1 | a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it | - |
| dvt_dpg_1 | a pulse generator: P is a pulse after each CLK edge, not a Boolean function; instantiate it | - |
| dvt_epdeff_1 | a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it | - |
| dvt_inv_1 | no better than sg13g2_inv_1, which synthesis uses instead: same area, slower, more input C | against sg13g2_inv_1: tt worst delay 54 ps vs 52 ps, ss worst delay 75 ps vs 72 ps; largest input C 4.21 vs 3.75 fF (tt) |
| dvt_spgff_1 | a double-edge flop: Yosys cannot infer one and dfflibmap would take it for posedge registers; instantiate it (a reference design, not for use) | - |
| dvt_xnor2_1 | no better than sg13g2_xnor2_1, which synthesis uses instead: same area, slower worst arc, more input C | against sg13g2_xnor2_1: tt worst delay 141 ps vs 121 ps, ss worst delay 219 ps vs 180 ps; largest input C 8.05 vs 5.71 fF (tt) |
| dvt_xor2_1 | no slower than sg13g2_xor2_1 in the cell bench at the same area, but with it free for synthesis the flow benchmark's gcd came out 1.026x area and 1.044x tt power against kit only (ABC took 134, timing repair kept 27; reports/flowbench_xor_free.md): more input C on B | against sg13g2_xor2_1: tt worst delay 133 ps vs 137 ps, ss worst delay 203 ps vs 205 ps; largest input C 9.94 vs 5.77 fF (tt) |
| dvt_xor2pt_1 | its pass-transistor output falls slowly; ABC takes it for its small area and timing repair then has to buffer or replace it | against sg13g2_xor2_1: tt worst delay 482 ps vs 137 ps, ss worst delay 914 ps vs 205 ps; largest input C 7.48 vs 5.77 fF (tt) |
| dvt_xor3_1 | faster than two sg13g2_xor2_1 in 0.81x their area, but with it free for synthesis the flow benchmark's arith came out 0.978x area yet 1.019x tt power against kit only (51 placed; reports/flowbench_xor_free.md): more input C | against 2 x sg13g2_xor2_1: tt worst delay 247 ps vs 274 ps, ss worst delay 383 ps vs 409 ps; largest input C 10.01 vs 5.77 fF (tt) |

## Checks

bench.sanity on every result (delay, level, load, supply, rail, cap, leakage, constraint, capture): all pass.
