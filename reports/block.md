# dvt_block: a real block with Dovetick cells

Written by `python -m dovetick.block` (2026-12-16 18:31 UTC). RTL `block/dvt_block.v`, constraints `block/dvt_block.sdc`, ORFS config `block/config.mk` (platform ihp-sg13g2); work directory `build/block/work`; our Liberty from `views/lib`.

## Verdict

| check | result |
|---|---|
| views | ok: dvt_cbsip_1 x7, dvt_cbsip_2 x1, dvt_clkph_1 x1, dvt_deff_1 x7, dvt_dpg_1 x1, dvt_epdeff_1 x5, dvt_fa_1 x2, dvt_fa_2 x2, dvt_ha_1 x1, dvt_ha_2 x1, dvt_inv_1 x1, dvt_spgff_1 x5, dvt_xnor2_1 x1, dvt_xor2_1 x1, dvt_xor2pt_1 x2, dvt_xor3_1 x4 |
| dfflibmap takes no dvt_ flop | ok |
| flow | ok (170 s wall, 2 cores) |
| synthesis keeps exactly the RTL's dvt_ cells | ok |
| kit flops from RTL | sg13g2_dfrbpq_1 x8, sg13g2_dfrbp_1 x6 |
| routed netlist keeps exactly the RTL's dvt_ cells | ok |
| router findings | none |
| DRC (kit, no density) | 0 violations |
| LVS (kit, deep) | Congratulations! Netlists match. |
| STA tt worst setup / hold | 2.832 / 0.044 ns |
| STA ss worst setup / hold | 1.686 / 0.061 ns |
| STA ff worst setup / hold | 3.228 / 0.042 ns |
| gate-level sim vs RTL | agree (392 samples, 0 mismatches, 0 unknown) |

## dfflibmap

- dfflibmap (kit + our tt .lib, no -dont_use) mapped the probe's posedge flops to: sg13g2_dfrbpq_1; with our .lib alone (exit 1) it mapped to no dvt_ cell

## Flow

- exit code 0, wall time 170 s on 2 cores
- steps (s): 1_1_yosys_canonicalize 0, 1_2_yosys 1, 1_synth 0, 2_1_floorplan 1, 2_2_floorplan_macro 0, 2_3_floorplan_tapcell 0, 2_4_floorplan_pdn 0, 3_1_place_gp_skip_io 0, 3_2_place_iop 0, 3_3_place_gp 1, 3_4_place_resized 1, 3_5_place_dp 1, 4_1_cts 5, 5_1_grt 58, 5_2_route 75, 5_3_fillcell 1, 6_1_fill 0, 6_1_merge 2, 6_report 2
- flow and sign-off together: 249 s wall (`python -m dovetick.block`)

## Cells

| master | count | area um2 |
|---|---:|---:|
| dvt_cbsip_1 | 7 | 342.9 |
| dvt_cbsip_2 | 1 | 52.6 |
| dvt_clkph_1 | 1 | 23.6 |
| dvt_deff_1 | 7 | 279.4 |
| dvt_dpg_1 | 1 | 29.0 |
| dvt_epdeff_1 | 5 | 226.8 |
| dvt_fa_1 | 2 | 72.6 |
| dvt_fa_2 | 2 | 79.8 |
| dvt_ha_1 | 1 | 23.6 |
| dvt_ha_2 | 1 | 27.2 |
| dvt_inv_1 | 1 | 5.4 |
| dvt_spgff_1 | 5 | 244.9 |
| dvt_xnor2_1 | 1 | 14.5 |
| dvt_xor2_1 | 1 | 14.5 |
| dvt_xor2pt_1 | 2 | 21.8 |
| dvt_xor3_1 | 4 | 94.3 |
| sg13g2_a21o_1 | 1 | 12.7 |
| sg13g2_a21oi_1 | 2 | 18.1 |
| sg13g2_a21oi_2 | 2 | 29.0 |
| sg13g2_a221oi_1 | 1 | 14.5 |
| sg13g2_and2_1 | 1 | 9.1 |
| sg13g2_buf_1 | 42 | 304.8 |
| sg13g2_buf_4 | 24 | 348.4 |
| sg13g2_dfrbp_1 | 6 | 315.7 |
| sg13g2_dfrbpq_1 | 8 | 391.9 |
| sg13g2_dlygate4sd3_1 | 9 | 147.0 |
| sg13g2_fill_1 | 48 | 87.1 |
| sg13g2_fill_2 | 588 | 2133.7 |
| sg13g2_inv_1 | 1 | 5.4 |
| sg13g2_inv_16 | 4 | 137.9 |
| sg13g2_inv_8 | 3 | 54.4 |
| sg13g2_nand2_1 | 3 | 21.8 |
| sg13g2_nand2b_2 | 1 | 14.5 |
| sg13g2_nand3_1 | 3 | 27.2 |
| sg13g2_nor2_1 | 3 | 21.8 |
| sg13g2_o21ai_1 | 4 | 36.3 |
| sg13g2_or2_1 | 1 | 9.1 |
| sg13g2_or2_2 | 1 | 10.9 |
| sg13g2_xnor2_1 | 15 | 217.7 |
| sg13g2_xor2_1 | 7 | 101.6 |

- die [0.0, 0.0, 120.0, 120.0], core [20.16, 22.68, 99.84, 98.28] um: core area 6023.8 um2
- standard-cell area (fillers excluded) 3803.0 um2: utilisation 63.1 %; of it our cells 1553.1 um2 in 42 instances

## Timing (OpenSTA, routed netlist + SPEF)

Worst slack in ns: setup/hold over all paths (ports included); then register to register per launch edge -> capture edge of `core_clock` (10 ns).

| corner | setup | hold | setup r->r | setup r->f | setup f->r | setup f->f | hold r->r | hold r->f | hold f->r | hold f->f |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 2.832 | 0.044 | 7.975 | 2.924 | 3.061 | 8.010 | 0.117 | 5.131 | 5.039 | 0.044 |
| ss | 1.686 | 0.061 | 6.774 | 1.686 | 1.927 | 6.838 | 0.205 | 5.220 | 5.049 | 0.061 |
| ff | 3.228 | 0.042 | 8.667 | 3.637 | 3.724 | 8.695 | 0.081 | 5.101 | 5.036 | 0.042 |

- tt: worst setup path clk -> pulse_o; worst hold r1_c2/Q -> r2_p2/D
  - tt: a double-edge flop capturing on clk rise: worst setup 3.061 ns at r2_m3/D
  - tt: a double-edge flop launching on clk rise: worst setup 2.924 ns from r1_b1/Q
  - tt: a double-edge flop capturing on clk fall: worst setup 2.924 ns at r2_m3/D
  - tt: a double-edge flop launching on clk fall: worst setup 3.061 ns from r1_b1/Q
- ss: worst setup path r1_b1/Q -> r2_m3/D; worst hold r1_c2/Q -> r2_p2/D
  - ss: a double-edge flop capturing on clk rise: worst setup 1.927 ns at r2_m3/D
  - ss: a double-edge flop launching on clk rise: worst setup 1.686 ns from r1_b1/Q
  - ss: a double-edge flop capturing on clk fall: worst setup 1.686 ns at r2_m3/D
  - ss: a double-edge flop launching on clk fall: worst setup 1.927 ns from r1_b1/Q
- ff: worst setup path clk -> pulse_o; worst hold r1_c2/Q -> r2_p2/D
  - ff: a double-edge flop capturing on clk rise: worst setup 3.724 ns at r2_m3/D
  - ff: a double-edge flop launching on clk rise: worst setup 3.394 ns from r2_s3/Q
  - ff: a double-edge flop capturing on clk fall: worst setup 3.637 ns at r2_m3/D
  - ff: a double-edge flop launching on clk fall: worst setup 3.397 ns from r2_s2/Q

## DRC (kit deck, --no_density)

- 0 violations (71 s)

## LVS (kit deck, deep)

- MATCH (6 s): `LVS dvt_block: MATCH (6.0 s, exit 0, run_dir /tmp/ci2/build/block/lvs)`

## Gate-level simulation (Icarus)

- routed netlist vs RTL, 392 samples of every output (before each clock edge): 0 mismatches, 0 unknown samples

## Router findings at cell pins

- none: no GRT/DRT warning or error names a cell, and the detailed router's DRC report is empty

## Picture

- `build/block.png` (KLayout render of `6_final.gds`)

