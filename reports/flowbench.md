# Flow benchmark: kit only against kit + Dovetick

Written by `python -m dovetick.flowbench` (`make flowbench`), 2026-12-17 07:52 UTC. ORFS on ihp-sg13g2, `CORNERS = slow typ fast`, one seed (`flowbench/common.mk`). The kit + Dovetick run includes `views/orfs/dovetick.mk` as shipped and nothing else differs; the third run turns its adder map on (`DOVETICK_ADDERS=1`). All runs in one invocation, 4 flows at once on 8 cores.

Cell area, buffers and power are ORFS's own final figures (6_report, on the platform's copy of the kit Liberty; power at `typ` with OpenSTA's default activities). Slack and TNS are the sign-off STA's: OpenSTA on 6_final.v with 6_final.spef and the kit's libs.ref Liberty (ours added in our runs).

## arith

| arith | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 16398.5 | 16398.5 (1.000x) | 16262.5 (0.992x) |
| utilisation | 0.467 | 0.467 | 0.490 |
| instances | 1089 | 1089 | 957 |
| timing-repair buffers | 178 | 178 | 213 |
| clock buffers | 49 | 49 | 49 |
| power tt mW | 3.630 | 3.630 (1.000x) | 3.680 (1.014x) |
| worst setup slack tt ns (TNS) | 1.983 (0.000) | 1.983 (0.000) +0 ps | 1.817 (0.000) -165 ps |
| worst hold slack tt ns (TNS) | 0.304 (0.000) | 0.304 (0.000) +0 ps | 0.290 (0.000) -14 ps |
| worst setup slack ss ns (TNS) | 0.247 (0.000) | 0.247 (0.000) +0 ps | 0.007 (0.000) -240 ps |
| worst hold slack ss ns (TNS) | 0.486 (0.000) | 0.486 (0.000) +0 ps | 0.466 (0.000) -20 ps |
| worst setup slack ff ns (TNS) | 2.999 (0.000) | 2.999 (0.000) +0 ps | 2.913 (0.000) -86 ps |
| worst hold slack ff ns (TNS) | 0.204 (0.000) | 0.204 (0.000) +0 ps | 0.194 (0.000) -10 ps |
| our cells after synthesis | none | none | dvt_fa_1 x36 |
| our cells after routing | none | none | dvt_fa_1 x24, dvt_fa_2 x12 |
| flow / flow + sign-off s | 750 / 1125 | 762 / 1132 | 1252 / 1530 |
| sign-off | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches |

- kit + Dovetick against kit only: area <= 1.00x met, tt power <= 1.00x met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 1.000x and 1.000x.
- kit + Dovetick, adder map on against kit only: area <= 1.00x met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps NOT met; aim 0.90x area and power: 0.992x and 1.014x.
- kit + Dovetick, adder map on, timing at ss: worst setup slack 0.007 ns >= 0 met.

## gcd

| gcd | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 6651.6 | 6651.6 (1.000x) | 6900.2 (1.037x) |
| utilisation | 0.299 | 0.299 | 0.309 |
| instances | 501 | 501 | 545 |
| timing-repair buffers | 143 | 143 | 147 |
| clock buffers | 9 | 9 | 11 |
| power tt mW | 2.060 | 2.060 (1.000x) | 2.140 (1.039x) |
| worst setup slack tt ns (TNS) | 0.615 (0.000) | 0.615 (0.000) +0 ps | 0.555 (0.000) -60 ps |
| worst hold slack tt ns (TNS) | 0.302 (0.000) | 0.302 (0.000) +0 ps | 0.306 (0.000) +4 ps |
| worst setup slack ss ns (TNS) | -0.318 (-10.116) | -0.318 (-10.116) +0 ps | -0.431 (-14.118) -113 ps |
| worst hold slack ss ns (TNS) | 0.479 (0.000) | 0.479 (0.000) +0 ps | 0.484 (0.000) +5 ps |
| worst setup slack ff ns (TNS) | 1.168 (0.000) | 1.168 (0.000) +0 ps | 1.134 (0.000) -35 ps |
| worst hold slack ff ns (TNS) | 0.202 (0.000) | 0.202 (0.000) +0 ps | 0.205 (0.000) +4 ps |
| our cells after synthesis | none | none | dvt_fa_1 x25 |
| our cells after routing | none | none | dvt_fa_1 x1, dvt_fa_2 x1 |
| flow / flow + sign-off s | 473 / 783 | 583 / 784 | 554 / 787 |
| sign-off | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches |

- kit + Dovetick against kit only: area <= 1.00x met, tt power <= 1.00x met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 1.000x and 1.000x.
- kit + Dovetick, adder map on against kit only: area <= 1.00x NOT met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps NOT met; aim 0.90x area and power: 1.037x and 1.039x.

