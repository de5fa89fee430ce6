# Open figures

Every figure not yet met, one row each: what, the measured value, the goal, the issue that asks for it,
and the committed report or view the value comes from.  `.ci/run` prints this file at the end of every
run; no release is cut while it holds a row.  A row goes when the figure is met (or the goal changes by
decision in its issue).

| figure | measured | goal | issue | source |
|---|---|---|---|---|
| dvt_cbsip_1 clock pin C(CLK), tt | 6.13 fF | <= 3.74 fF (sg13g2_dfrbp_1, same bench) | 13 | docs/datasheets.md |
| dvt_cbsip_1 hold, tt / ss | 216 / 328 ps | <= 100 / 150 ps | 13 | docs/datasheets.md |
| dvt_spgff_1 CLK max_transition (the CLK slews it works at), tt / ss / ff | 0.3294 / 0.51636 / 0.0186 ns | the kit grid, 2.5074 ns | 10 | views/lib/dovetick_ff_1p32V_m40C.lib |
| dvt_dpg_1 CLK max_transition (full pulse), tt / ss / ff | 0.174 / 0.6408 / 0.0966 ns | the kit grid, 2.5074 ns | 10 | views/lib/dovetick_tt_1p20V_27C.lib |
| dvt_fa_1 area against the kit cells synthesis would use, with its carry and sum no slower | 45.36 um2 (25 sites; 0.86x of the kit cells, 52.62 um2) | <= 36.29 um2 (aim <= 34) | 12 | docs/datasheets.md |
| dvt_ha_1 S (A->S, B->S) against the kit cells synthesis would use, tt / ss | 232 / 342 ps | <= 178 / 254 ps (kit cells extracted like ours, same bench; kit schematic 166 / 236 ps) | 12 | docs/datasheets.md |
| dvt_ha_1 CO (A->CO, B->CO) against the kit cells synthesis would use, tt / ss | 187 / 281 ps | <= 139 / 202 ps (kit cells extracted like ours, same bench; kit schematic 130 / 188 ps) | 12 | docs/datasheets.md |
| dvt_ha_1 area against the kit cells synthesis would use | 23.59 um2 | < 23.59 um2 (the kit cells' LEF widths) | 12 | docs/datasheets.md |
| dvt_xor2_1 / dvt_xor3_1 free for synthesis (not dont_use): tt power of the flow benchmark's blocks against kit only | gcd 1.044x (area 1.026x), arith 1.019x (area 0.978x) | <= 1.00x (so that they can ship free) | 12 | reports/flowbench_xor_free.md |
| gcd and arith, kit + Dovetick as shipped: cell area and tt power against kit only (aim) | gcd 1.000x / 1.000x, arith 1.000x / 1.000x | 0.90x / 0.90x | 9 | reports/flowbench.md |
| gcd, kit + Dovetick with the adder map on: cell area against kit only | 1.037x | <= 1.00x | 9 | reports/flowbench.md |
| gcd, kit + Dovetick with the adder map on: tt power against kit only | 1.039x | <= 1.00x | 9 | reports/flowbench.md |
| gcd, kit + Dovetick with the adder map on: ss worst setup slack against kit only | -113 ps | >= -20 ps | 9 | reports/flowbench.md |
| arith, kit + Dovetick with the adder map on: tt power against kit only | 1.014x | <= 1.00x | 9 | reports/flowbench.md |
| arith, kit + Dovetick with the adder map on: ss worst setup slack against kit only (its own ss slack is +0.007 ns) | -240 ps | >= -20 ps | 9 | reports/flowbench.md |
| `make lib`: 16 cells at tt/ss/ff from scratch, wall on 8 cores | 18.3 min (1099 s wall, ngspice CPU 8698 s) | <= 10 min | 11 | reports/libbench.md |
| CLK max_transition at the kit's 1.50 V corners (the CLK slews with a setup/hold/min_pulse_width at every point): dvt_cbsip_1 and dvt_cbsip_2 at ff_hv; dvt_spgff_1 at tt_hv / ss_hv / ff_hv | 1.263 ns; 0.0186 / 0.51636 / 0.0186 ns | the kit grid, 2.5074 ns | 11 | views/lib/dovetick_ff_1p65V_m40C.lib |
