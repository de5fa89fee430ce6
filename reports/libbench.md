# Characterisation speed

`make libbench` (`python -m dovetick.libbench`): dvt_cbsip_1 (setup and hold rising, D rise; min_pulse_width rise; CLK->Q) and every arc of dvt_fa_1 at three input transitions, corner tt, 4 workers; revision dd4e6e1 (old) against the working tree (new), one run.

| kind | tasks | old processes | old transients | old CPU s | new processes | new transients | new CPU s | CPU old/new | largest difference |
|---|---|---|---|---|---|---|---|---|---|
| setup | 1 | 58 | 58 | 103 | 24 | 137 | 20 | 5.20 | 2.00 ps |
| hold | 1 | 56 | 56 | 106 | 24 | 175 | 33 | 3.26 | 2.12 ps |
| mpw | 1 | 31 | 31 | 54 | 20 | 70 | 12 | 4.55 | 1.31 ps |
| clkq | 7 | 7 | 7 | 88 | 7 | 49 | 63 | 1.39 | 16.69% |
| comb | 54 | 54 | 54 | 176 | 54 | 378 | 119 | 1.48 | 7.99% |
| all | 64 | 206 | 206 | 528 | 129 | 809 | 247 | 2.14 |  |

Wall: old 133 s, new 63 s (ratio 2.12).

Last full characterisation with `python -m dovetick.liberty` (build/lib/run_tt_ss_ff.json): 16 cells at tt, ss, ff, 1899 tasks (0 from the cache), 8 workers on 8 CPUs: 1099 s wall, ngspice CPU 8698 s (clkq 1155, comb 3182, hold 2152, leak 36, mpw 423, pulse 34, setup 1716).

Last full characterisation with `python -m dovetick.liberty` (build/lib/run_tt_hv_ss_hv_ff_hv.json): 16 cells at tt_hv, ss_hv, ff_hv, 1899 tasks (1749 from the cache), 8 workers on 8 CPUs: 628 s wall, ngspice CPU 4938 s (clkq 0, comb 0, hold 2455, leak 0, mpw 505, pulse 0, setup 1978).

## Accuracy against a reference simulation

The first arc of each cell, every input transition and load, simulated with .options reltol=1e-7 trtol=1 and a 5 ps maximum step; the committed measurements of dd4e6e1 (old) and of the working tree (new) against it: the largest difference per quantity, relative to the largest magnitude of that quantity in its row (energies change sign and pass through zero).

| cell | corner | arc | quantity | old | new |
|---|---|---|---|---|---|
| dvt_inv_1 | ss | A->Y  | delay | 0.01% | 0.03% |
| dvt_inv_1 | ss | A->Y  | transition | 0.06% | 0.07% |
| dvt_inv_1 | ss | A->Y  | internal energy | 134.64% | 1.54% |
| dvt_inv_1 | ss | A->Y  | input charge | 0.01% | 0.04% |
| dvt_fa_1 | tt | A->S !B&!CI | delay | 0.01% | 0.02% |
| dvt_fa_1 | tt | A->S !B&!CI | transition | 0.02% | 0.08% |
| dvt_fa_1 | tt | A->S !B&!CI | internal energy | 75.80% | 5.21% |
| dvt_fa_1 | tt | A->S !B&!CI | input charge | 0.02% | 0.03% |
