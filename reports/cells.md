# Cells

Written by `make check` (`python -m dovetick.check`) from the kit's DRC (`run_drc.py --no_density`, full deck) and KLayout LVS against the Hdl21 CDL. Abutment: the cell beside itself (R0, MY), in a row mirrored in X across the shared rail, and between `sg13g2_inv_1`/`sg13g2_fill_2`.

| cell | sites | width um | area um2 | transistors | layout devices (fingers) | DRC | DRC abutted | LVS | nearest kit cell | kit sites | kit area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dvt_cbsip_1 | 27 | 12.96 | 48.99 | 21 | 23 | 0 | 0 | match | sg13g2_dfrbpq_1 | 27 | 48.99 |
| dvt_cbsip_2 | 29 | 13.92 | 52.62 | 21 | 26 | 0 | 0 | match | sg13g2_dfrbpq_1 | 27 | 48.99 |
| dvt_clkph_1 | 13 | 6.24 | 23.59 | 14 | 14 | 0 | 0 | match | - | - | - |
| dvt_deff_1 | 22 | 10.56 | 39.92 | 26 | 26 | 0 | 0 | match | sg13g2_dfrbpq_1 | 27 | 48.99 |
| dvt_dpg_1 | 16 | 7.68 | 29.03 | 14 | 14 | 0 | 0 | match | - | - | - |
| dvt_epdeff_1 | 25 | 12.00 | 45.36 | 24 | 24 | 0 | 0 | match | sg13g2_dfrbpq_1 | 27 | 48.99 |
| dvt_fa_1 | 25 | 12.00 | 45.36 | 32 | 36 | 0 | 0 | match | - | - | - |
| dvt_fa_2 | 27 | 12.96 | 48.99 | 36 | 40 | 0 | 0 | match | - | - | - |
| dvt_ha_1 | 13 | 6.24 | 23.59 | 14 | 14 | 0 | 0 | match | - | - | - |
| dvt_ha_2 | 15 | 7.20 | 27.22 | 18 | 18 | 0 | 0 | match | - | - | - |
| dvt_inv_1 | 3 | 1.44 | 5.44 | 2 | 2 | 0 | 0 | match | sg13g2_inv_1 | 3 | 5.44 |
| dvt_spgff_1 | 27 | 12.96 | 48.99 | 30 | 30 | 0 | 0 | match | sg13g2_dfrbpq_1 | 27 | 48.99 |
| dvt_xnor2_1 | 8 | 3.84 | 14.52 | 8 | 8 | 0 | 0 | match | sg13g2_xnor2_1 | 8 | 14.52 |
| dvt_xor2_1 | 8 | 3.84 | 14.52 | 10 | 10 | 0 | 0 | match | sg13g2_xor2_1 | 8 | 14.52 |
| dvt_xor2pt_1 | 6 | 2.88 | 10.89 | 7 | 7 | 0 | 0 | match | sg13g2_xor2_1 | 8 | 14.52 |
| dvt_xor3_1 | 13 | 6.24 | 23.59 | 16 | 16 | 0 | 0 | match | - | - | - |

## No cell equals a kit cell

Written by `dovetick/kitxor.py` (`python -m dovetick.kitxor`): every cell against every cell of the kit's `sg13g2_stdcell.gds` of the same width (kit LEF), the XOR of Activ 1/0, GatPoly 5/0 and Metal1 8/0, flattened and merged, with our cell in R0, MY, MX and R180 inside its box; fraction = XOR area / union area, the closest orientation by the total over the three layers. Equal: no XOR on any layer in some orientation; near copy: total XOR below 10% of the total union in some orientation. The rails and taps of the shared template are in both cells of every pair. It finds copies and small shifts (tests/test_kitxor.py plants the kit inverter shifted 10 nm), not a trace moved further: that would need a search over offsets.

| cell | width sites | kit cells of the same width | closest kit cell | its orientation | XOR fraction Activ / GatPoly / Metal1 | XOR fraction total | verdict |
|---|---|---|---|---|---|---|---|
| dvt_cbsip_1 | 27 | 1 | sg13g2_dfrbpq_1 | MX | 0.584 / 0.840 / 0.529 | 0.607 | distinct |
| dvt_cbsip_2 | 29 | 1 | sg13g2_dfrbp_1 | MX | 0.558 / 0.834 / 0.517 | 0.591 | distinct |
| dvt_clkph_1 | 13 | 2 | sg13g2_einvn_4 | MY | 0.401 / 0.811 / 0.532 | 0.530 | distinct |
| dvt_deff_1 | 22 | 1 | sg13g2_einvn_8 | R0 | 0.483 / 0.840 / 0.541 | 0.577 | distinct |
| dvt_dpg_1 | 16 | 1 | sg13g2_dllrq_1 | MY | 0.409 / 0.871 / 0.546 | 0.550 | distinct |
| dvt_epdeff_1 | 25 | 2 | sg13g2_ebufn_8 | R0 | 0.531 / 0.852 / 0.543 | 0.599 | distinct |
| dvt_fa_1 | 25 | 2 | sg13g2_ebufn_8 | R0 | 0.406 / 0.883 / 0.539 | 0.561 | distinct |
| dvt_fa_2 | 27 | 1 | sg13g2_dfrbpq_1 | MY | 0.489 / 0.842 / 0.518 | 0.567 | distinct |
| dvt_ha_1 | 13 | 2 | sg13g2_buf_8 | MY | 0.360 / 0.781 / 0.506 | 0.496 | distinct |
| dvt_ha_2 | 15 | 3 | sg13g2_ebufn_4 | MY | 0.330 / 0.708 / 0.472 | 0.455 | distinct |
| dvt_inv_1 | 3 | 2 | sg13g2_antennanp | MY | 0.310 / 1.000 / 0.482 | 0.440 | distinct |
| dvt_spgff_1 | 27 | 1 | sg13g2_dfrbpq_1 | R0 | 0.567 / 0.826 / 0.513 | 0.589 | distinct |
| dvt_xnor2_1 | 8 | 13 | sg13g2_nand2b_2 | R0 | 0.328 / 0.670 / 0.459 | 0.434 | distinct |
| dvt_xor2_1 | 8 | 13 | sg13g2_nand2b_2 | R0 | 0.285 / 0.575 / 0.429 | 0.391 | distinct |
| dvt_xor2pt_1 | 6 | 8 | sg13g2_a22oi_1 | MY | 0.209 / 0.773 / 0.452 | 0.416 | distinct |
| dvt_xor3_1 | 13 | 2 | sg13g2_buf_8 | R0 | 0.319 / 0.684 / 0.475 | 0.450 | distinct |
