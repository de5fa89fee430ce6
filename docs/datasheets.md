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
| [dvt_fa_1](../build/datasheets/dvt_fa_1.pdf) | S = A ^ B ^ CI; CO = A&B \| A&CI \| B&CI | 36.29 | 28 | - | none in the kit |
| [dvt_fa_2](../build/datasheets/dvt_fa_2.pdf) | S = A ^ B ^ CI; CO = A&B \| A&CI \| B&CI | 39.92 | 32 | - | none in the kit |
| [dvt_ha_1](../build/datasheets/dvt_ha_1.pdf) | S = A ^ B; CO = A & B | 23.59 | 14 | - | none in the kit |
| [dvt_ha_2](../build/datasheets/dvt_ha_2.pdf) | S = A ^ B; CO = A & B | 27.22 | 18 | - | none in the kit |
| [dvt_inv_1](../build/datasheets/dvt_inv_1.pdf) | Y = !A | 5.44 | 2 | - | sg13g2_inv_1 |
| [dvt_spgff_1](../build/datasheets/dvt_spgff_1.pdf) | Q = D sampled on both edges of CLK | 48.99 | 30 | 16 | sg13g2_dfrbp_1 |
| [dvt_xnor2_1](../build/datasheets/dvt_xnor2_1.pdf) | Y = !(A ^ B) | 14.52 | 8 | - | sg13g2_xnor2_1 |
| [dvt_xor2_1](../build/datasheets/dvt_xor2_1.pdf) | X = A ^ B | 14.52 | 8 | - | sg13g2_xor2_1 |
| [dvt_xor2pt_1](../build/datasheets/dvt_xor2pt_1.pdf) | X = A ^ B | 10.89 | 7 | - | sg13g2_xor2_1 |
| [dvt_xor3_1](../build/datasheets/dvt_xor3_1.pdf) | X = A ^ B ^ C | 23.59 | 14 | - | none in the kit |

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
| tt | dvt_xor2_1 | 101 | 161 | A 7.73 / B 7.34 | 17.2 | 0.177 | 14.52 | 8 |
| tt | dvt_xor2pt_1 | 157 | 482 | A 6.99 / B 7.48 | 24.1 | 0.165 | 10.89 | 7 |
| tt | dvt_xor3_1 | 285 | 340 | A 8.57 / B 9.59 / C 7.64 | 19.6 | 0.243 | 23.59 | 14 |
| tt | sg13g2_xnor2_1 | 121 | 119 | A 5.71 / B 5.11 | 16.8 | 0.207 | 14.52 | 10 |
| tt | sg13g2_xor2_1 | 137 | 120 | A 5.77 / B 5.22 | 16.9 | 0.2 | 14.52 | 10 |
| ss | dvt_xnor2_1 | 219 | 155 | A 7.82 / B 7.25 | 11.5 | 0.698 | 14.52 | 8 |
| ss | dvt_xor2_1 | 150 | 247 | A 7.48 / B 7.24 | 13.5 | 0.853 | 14.52 | 8 |
| ss | dvt_xor2pt_1 | 246 | 914 | A 6.97 / B 7.41 | 19.2 | 0.635 | 10.89 | 7 |
| ss | dvt_xor3_1 | 447 | 528 | A 8.29 / B 9.42 / C 7.54 | 15.5 | 1.36 | 23.59 | 14 |
| ss | sg13g2_xnor2_1 | 178 | 180 | A 5.35 / B 4.84 | 13.2 | 0.852 | 14.52 | 10 |
| ss | sg13g2_xor2_1 | 205 | 181 | A 5.41 / B 4.96 | 13.2 | 0.857 | 14.52 | 10 |
| ff | dvt_xnor2_1 | 99 | 74 | A 8.37 / B 7.52 | 18.3 | 0.359 | 14.52 | 8 |
| ff | dvt_xor2_1 | 73 | 109 | A 8.02 / B 7.50 | 21.5 | 0.392 | 14.52 | 8 |
| ff | dvt_xor2pt_1 | 109 | 240 | A 7.28 / B 7.80 | 30.4 | 0.447 | 10.89 | 7 |
| ff | dvt_xor3_1 | 188 | 223 | A 8.92 / B 9.82 / C 7.78 | 24.5 | 0.476 | 23.59 | 14 |
| ff | sg13g2_xnor2_1 | 83 | 86 | A 6.11 / B 5.39 | 21.1 | 0.479 | 14.52 | 10 |
| ff | sg13g2_xor2_1 | 96 | 82 | A 6.18 / B 5.52 | 21.2 | 0.471 | 14.52 | 10 |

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
| dvt_xor2_1 | no better than sg13g2_xor2_1, which synthesis uses instead: same area, slower worst arc, more input C | against sg13g2_xor2_1: tt worst delay 161 ps vs 137 ps, ss worst delay 247 ps vs 205 ps; largest input C 7.73 vs 5.77 fF (tt) |
| dvt_xor2pt_1 | its pass-transistor output falls slowly; ABC takes it for its small area and timing repair then has to buffer or replace it | against sg13g2_xor2_1: tt worst delay 482 ps vs 137 ps, ss worst delay 914 ps vs 205 ps; largest input C 7.48 vs 5.77 fF (tt) |
| dvt_xor3_1 | slower than two sg13g2_xor2_1 in series, with more input C; ABC (mapping at tt) puts it on paths that fail at ss | against 2 x sg13g2_xor2_1: tt worst delay 340 ps vs 274 ps, ss worst delay 528 ps vs 409 ps; largest input C 9.59 vs 5.77 fF (tt) |

## Checks

bench.sanity on every result (delay, level, load, supply, rail, cap, leakage, constraint, capture): all pass.
