# Damaged copies and planted faults

Written by `make test` (`python -m dovetick.damage`). Each damaged copy is made from the fresh build in `build/damage/<name>/` and given to the checks named; *caught* is the verdict of a check that must catch it (a check that could not run does not count). Checks marked (info) run to show what they see; a (control) runs the same check on the undamaged view and must pass.

| damage | view | cell | what was changed | check | verdict | seconds |
|---|---|---|---|---|---|---|
| spacing_m1 | GDS | dvt_xor2_1 | Metal1 edge at x = 2.125 um moved right by 0.010 um over y = 1.220..1.480 um: space 0.180 -> 0.170 um (M1.b 0.18 um) | kit DRC | fails: 1 violations {'M1.b': 1} | 10.8 |
| | | | | **caught** | | 10.8 |
| contact_gds | GDS | dvt_xor2_1 | Cont at 0.515, 1.350 um (the only one on its poly) deleted | kit LVS | fails: netlists do not match (log in build/damage/contact_gds/lvs) | 4.2 |
| | | | | **caught** | | 4.2 |
| contact_sticks | sticks | dvt_xor2_1 | poly contact '#' at grid row 5 col 8 (line 20) -> '+' | stick compiler | fails: refused: build/damage/contact_sticks/dvt_xor2_1.sticks:18:8: gate '3' is floating: its poly reaches no poly contact '#' | 0.0 |
| | | | | **caught** | | 0.0 |
| inputs_swapped | sticks | dvt_deff_1 | labels D and CLK exchanged | function (extracted, tt) | fails: 158 of 300 points differ from the Verilog model at tt | 24.4 |
| | | | | kit LVS | fails: netlists do not match (log in build/damage/inputs_swapped/lvs) | 3.3 |
| | | | | **caught** | | 28.2 |
| inner_cut | sticks | dvt_fa_1 | Metal1 '-' at grid row 4 col 31 (line 33) of an inner net removed | kit LVS | fails: netlists do not match (log in build/damage/inner_cut/lvs) | 4.3 |
| | | | | function (extracted, tt) | fails: 33 of 144 points differ from the Verilog model at tt | 7.9 |
| | | | | **caught** | | 12.6 |
| lef_pin_moved | LEF | dvt_xor2_1 | PIN A RECT 0.435 1.22 0.595 1.27 -> 0.915 1.22 1.075 1.27 (line 19) | LEF against GDS (dovetick.lefcheck) | fails: 3 problems: build/damage/lef_pin_moved/dvt_xor2_1.lef:19: PIN A RECT 0.915 1.22 1.075 1.27 (Metal1) is not inside the GDS Metal1 pin shapes (8/2) of net A: 0.008 um2 outside at 0.915,1.22-1.075,1.27 | 0.0 |
| | | | | LEF against GDS (dovetick.lefcheck) on the fresh LEF (control) | passes: 0 problems | 0.0 |
| | | | | **caught** | | 0.1 |
| lib_halved | Liberty | dvt_fa_1 | S A combinational !B&!CI cell_rise at grid point (6, 3): 0.7363 -> 0.3681 ns in the .lib only | Liberty regeneration from the measurements | fails: the .lib differs from its regeneration: number 5382: 0.3681 vs 0.7363 | 0.2 |
| | | | | re-simulation of the damaged point (dovetick.libcheck) | fails: A->S rise when !B&!CI at transition 2.5074 ns, load 0.0648 pF: table 0.3681, simulated 0.73647 ns (+100%, tolerance 10%) | 1.3 |
| | | | | re-simulation of the damaged point (dovetick.libcheck) in the committed .lib (control) | passes: A->S rise when !B&!CI at transition 2.5074 ns, load 0.0648 pF: table 0.7363, simulated 0.73647 ns (+0%, tolerance 10%) | 1.2 |
| | | | | **caught** | | 2.9 |
| lib_halved_raw | Liberty | dvt_cbsip_1 | CLK->Q (rising edge, Q rise) at grid point (6, 5): 1.097 -> 0.5485 ns in the measurements; .lib written from them | Liberty regeneration from the measurements (info) | passes: the .lib equals its regeneration from the measurements | 0.1 |
| | | | | re-simulation of the damaged point (dovetick.libcheck) | fails: CLK->Q rising_edge, Q rise at transition 2.5074 ns, load 0.18 pF: table 0.5485, simulated 1.09511 ns (+100%, tolerance 10%) | 1.2 |
| | | | | re-simulation of the damaged point (dovetick.libcheck) in the committed .lib (control) | passes: CLK->Q rising_edge, Q rise at transition 2.5074 ns, load 0.18 pF: table 1.097, simulated 1.09511 ns (-0%, tolerance 10%) | 1.1 |
| | | | | **caught** | | 2.8 |
| xor3_swap_ac | sticks | dvt_xor3_1 | planted fault 4: the inner stage's A input and the outer stage's C exchanged (labels) | kit LVS | fails: netlists do not match (log in build/damage/xor3_swap_ac/lvs) | 4.3 |
| | | | | function (extracted, tt) (info) | passes: 0 of 72 points differ from the Verilog model at tt | 4.1 |
| | | | | **caught** | | 8.5 |
| xor3_swap_bc | sticks | dvt_xor3_1 | planted fault 4: the inner stage's B input and the outer stage's C exchanged (labels) | kit LVS | fails: netlists do not match (log in build/damage/xor3_swap_bc/lvs) | 3.8 |
| | | | | function (extracted, tt) (info) | passes: 0 of 72 points differ from the Verilog model at tt | 3.9 |
| | | | | **caught** | | 7.9 |

The three planted faults of dvt_cbsip_1 run in `python -m dovetick.cbsip_suite` (reports/cbsip.md):

| fault | check | caught |
|---|---|---|
| swap_d_clk | function | yes |
| cut_split_path | LVS and function | yes |
| p1_min | VOL (NM_L of X) | yes |
