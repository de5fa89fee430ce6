# Flow benchmark trial: dvt_xor2_1 and dvt_xor3_1 free for synthesis

The report below is `python -m dovetick.flowbench --jobs 3` (cores 0-5) as written into build/flowbench.md, on the issue-12 cells, with one change to `views/orfs/dovetick.mk` and the Liberty: dvt_xor2_1 and dvt_xor3_1 were not `dont_use` (in "kit + Dovetick" and in the adder-map run). With them free, gcd got worse in area and power and arith in power, so both stay `dont_use` as shipped (`dovetick/usage.py`); `reports/flowbench.md` is the run as shipped. The gcd adder-map run stopped in global routing here (congestion after timing repair).

## Flow benchmark: kit only against kit + Dovetick

Written by `python -m dovetick.flowbench` (`make flowbench`), 2026-12-17 07:12 UTC. ORFS on ihp-sg13g2, `CORNERS = slow typ fast`, one seed (`flowbench/common.mk`). The kit + Dovetick run includes `views/orfs/dovetick.mk` as shipped and nothing else differs; the third run turns its adder map on (`DOVETICK_ADDERS=1`). All runs in one invocation, 3 flows at once on 6 cores.

Cell area, buffers and power are ORFS's own final figures (6_report, on the platform's copy of the kit Liberty; power at `typ` with OpenSTA's default activities). Slack and TNS are the sign-off STA's: OpenSTA on 6_final.v with 6_final.spef and the kit's libs.ref Liberty (ours added in our runs).

### gcd

| gcd | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 6651.6 | 6822.1 (1.026x) | - |
| utilisation | 0.299 | 0.297 | - |
| instances | 501 | 510 | - |
| timing-repair buffers | 143 | 146 | - |
| clock buffers | 9 | 11 | - |
| power tt mW | 2.060 | 2.150 (1.044x) | - |
| worst setup slack tt ns (TNS) | 0.615 (0.000) | 0.639 (0.000) +24 ps | - (-) |
| worst hold slack tt ns (TNS) | 0.302 (0.000) | 0.296 (0.000) -7 ps | - (-) |
| worst setup slack ss ns (TNS) | -0.318 (-10.116) | -0.282 (-8.373) +36 ps | - (-) |
| worst hold slack ss ns (TNS) | 0.479 (0.000) | 0.468 (0.000) -12 ps | - (-) |
| worst setup slack ff ns (TNS) | 1.168 (0.000) | 1.190 (0.000) +21 ps | - (-) |
| worst hold slack ff ns (TNS) | 0.202 (0.000) | 0.199 (0.000) -3 ps | - (-) |
| our cells after synthesis | none | dvt_xor2_1 x134, dvt_xor3_1 x13 | none |
| our cells after routing | none | dvt_xor2_1 x27, dvt_xor3_1 x5 | none |
| flow / flow + sign-off s | 467 / 702 | 534 / 782 | 230 / - |
| sign-off | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | FAIL: [ERROR GRT-0116] Global routing finished with congestion. Check the congestion regions in the DRC Viewer.; Error: global_route.tcl, 121 GRT-0116 |

- kit + Dovetick against kit only: area <= 1.00x NOT met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 1.026x and 1.044x.

### arith

| arith | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 16398.5 | 16044.7 (0.978x) | 15801.6 (0.964x) |
| utilisation | 0.467 | 0.463 | 0.492 |
| instances | 1089 | 1026 | 890 |
| timing-repair buffers | 178 | 172 | 188 |
| clock buffers | 49 | 49 | 49 |
| power tt mW | 3.630 | 3.700 (1.019x) | 3.720 (1.025x) |
| worst setup slack tt ns (TNS) | 1.983 (0.000) | 2.046 (0.000) +64 ps | 1.860 (0.000) -122 ps |
| worst hold slack tt ns (TNS) | 0.304 (0.000) | 0.304 (0.000) -0 ps | 0.286 (0.000) -18 ps |
| worst setup slack ss ns (TNS) | 0.247 (0.000) | 0.321 (0.000) +74 ps | 0.054 (0.000) -193 ps |
| worst hold slack ss ns (TNS) | 0.486 (0.000) | 0.486 (0.000) -0 ps | 0.458 (0.000) -29 ps |
| worst setup slack ff ns (TNS) | 2.999 (0.000) | 3.063 (0.000) +64 ps | 2.940 (0.000) -59 ps |
| worst hold slack ff ns (TNS) | 0.204 (0.000) | 0.203 (0.000) -0 ps | 0.192 (0.000) -11 ps |
| our cells after synthesis | none | dvt_xor2_1 x1, dvt_xor3_1 x51 | dvt_fa_1 x36, dvt_xor2_1 x1, dvt_xor3_1 x50 |
| our cells after routing | none | dvt_xor2_1 x1, dvt_xor3_1 x51 | dvt_fa_1 x28, dvt_fa_2 x8, dvt_xor2_1 x1, dvt_xor3_1 x50 |
| flow / flow + sign-off s | 753 / 1055 | 735 / 1035 | 1043 / 1350 |
| sign-off | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches |

- kit + Dovetick against kit only: area <= 1.00x met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 0.978x and 1.019x.
- kit + Dovetick, adder map on against kit only: area <= 1.00x met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps NOT met; aim 0.90x area and power: 0.964x and 1.025x.
- kit + Dovetick, adder map on, timing at ss: worst setup slack 0.054 ns >= 0 met.

