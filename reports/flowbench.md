# Flow benchmark: kit only against kit + Dovetick

Written by `python -m dovetick.flowbench` (`make flowbench`), 2026-12-16 17:55 UTC. ORFS on ihp-sg13g2, `CORNERS = slow typ fast`, one seed (`flowbench/common.mk`). The kit + Dovetick run includes `views/orfs/dovetick.mk` as shipped and nothing else differs; the third run turns its adder map on (`DOVETICK_ADDERS=1`). All runs in one invocation, 2 flows at once on 8 cores.

Cell area, buffers and power are ORFS's own final figures (6_report, on the platform's copy of the kit Liberty; power at `typ` with OpenSTA's default activities). Slack and TNS are the sign-off STA's: OpenSTA on 6_final.v with 6_final.spef and the kit's libs.ref Liberty (ours added in our runs).

## gcd

| gcd | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 6651.6 | 6651.6 (1.000x) | 6945.5 (1.044x) |
| utilisation | 0.299 | 0.299 | 0.314 |
| instances | 501 | 501 | 563 |
| timing-repair buffers | 143 | 143 | 165 |
| clock buffers | 9 | 9 | 11 |
| power tt mW | 2.060 | 2.060 (1.000x) | 2.130 (1.034x) |
| worst setup slack tt ns (TNS) | 0.615 (0.000) | 0.615 (0.000) +0 ps | 0.522 (0.000) -93 ps |
| worst hold slack tt ns (TNS) | 0.302 (0.000) | 0.302 (0.000) +0 ps | 0.301 (0.000) -2 ps |
| worst setup slack ss ns (TNS) | -0.318 (-10.116) | -0.318 (-10.116) +0 ps | -0.474 (-17.700) -156 ps |
| worst hold slack ss ns (TNS) | 0.479 (0.000) | 0.479 (0.000) +0 ps | 0.477 (0.000) -3 ps |
| worst setup slack ff ns (TNS) | 1.168 (0.000) | 1.168 (0.000) +0 ps | 1.115 (0.000) -54 ps |
| worst hold slack ff ns (TNS) | 0.202 (0.000) | 0.202 (0.000) +0 ps | 0.203 (0.000) +1 ps |
| our cells after synthesis | none | none | dvt_fa_1 x25 |
| our cells after routing | none | none | dvt_fa_1 x2 |
| flow / flow + sign-off s | 276 / 403 | 278 / 405 | 381 / 515 |
| sign-off | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches | clean: DRC 0, LVS match, sim 1495 samples 0 mismatches |

- kit + Dovetick against kit only: area <= 1.00x met, tt power <= 1.00x met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 1.000x and 1.000x.
- kit + Dovetick, adder map on against kit only: area <= 1.00x NOT met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps NOT met; aim 0.90x area and power: 1.044x and 1.034x.

## arith

| arith | kit only | kit + Dovetick | kit + Dovetick, adder map on |
|---|---:|---:|---:|
| cell area um2 | 16398.5 | 16398.5 (1.000x) | 15943.1 (0.972x) |
| utilisation | 0.467 | 0.467 | 0.497 |
| instances | 1089 | 1089 | 965 |
| timing-repair buffers | 178 | 178 | 220 |
| clock buffers | 49 | 49 | 50 |
| power tt mW | 3.630 | 3.630 (1.000x) | 3.640 (1.003x) |
| worst setup slack tt ns (TNS) | 1.983 (0.000) | 1.983 (0.000) +0 ps | 1.631 (0.000) -352 ps |
| worst hold slack tt ns (TNS) | 0.304 (0.000) | 0.304 (0.000) +0 ps | 0.273 (0.000) -32 ps |
| worst setup slack ss ns (TNS) | 0.247 (0.000) | 0.247 (0.000) +0 ps | -0.281 (-0.798) -528 ps |
| worst hold slack ss ns (TNS) | 0.486 (0.000) | 0.486 (0.000) +0 ps | 0.447 (0.000) -40 ps |
| worst setup slack ff ns (TNS) | 2.999 (0.000) | 2.999 (0.000) +0 ps | 2.791 (0.000) -208 ps |
| worst hold slack ff ns (TNS) | 0.204 (0.000) | 0.204 (0.000) +0 ps | 0.172 (0.000) -31 ps |
| our cells after synthesis | none | none | dvt_fa_1 x36 |
| our cells after routing | none | none | dvt_fa_1 x35, dvt_fa_2 x1 |
| flow / flow + sign-off s | 381 / 565 | 331 / 503 | 406 / 553 |
| sign-off | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches | clean: DRC 0, LVS match, sim 596 samples 0 mismatches |

- kit + Dovetick against kit only: area <= 1.00x met, tt power <= 1.00x met, ss worst setup slack >= kit's -20 ps met; aim 0.90x area and power: 1.000x and 1.000x.
- kit + Dovetick, adder map on against kit only: area <= 1.00x met, tt power <= 1.00x NOT met, ss worst setup slack >= kit's -20 ps NOT met; aim 0.90x area and power: 0.972x and 1.003x.

