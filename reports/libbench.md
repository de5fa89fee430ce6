# Characterisation speed

`make libbench` (`python -m dovetick.libbench`): dvt_cbsip_1 (setup and hold rising, D rise; min_pulse_width rise; CLK->Q) and every arc of dvt_fa_1 at three input transitions, corner tt, 8 workers; revision dd4e6e1 (old) against the working tree (new), one run.

| kind | tasks | old processes | old transients | old CPU s | new processes | new transients | new CPU s | CPU old/new | largest difference |
|---|---|---|---|---|---|---|---|---|---|
| setup | 1 | 58 | 58 | 106 | 24 | 137 | 29 | 3.66 | 2.00 ps |
| hold | 1 | 56 | 56 | 110 | 24 | 175 | 49 | 2.26 | 2.12 ps |
| mpw | 1 | 31 | 31 | 46 | 20 | 70 | 17 | 2.67 | 1.31 ps |
| clkq | 7 | 7 | 7 | 83 | 7 | 49 | 94 | 0.88 | 16.69% |
| comb | 54 | 54 | 54 | 209 | 54 | 378 | 193 | 1.08 | 7.99% |
| all | 64 | 206 | 206 | 554 | 129 | 809 | 382 | 1.45 |  |

Wall: old 110 s, new 50 s (ratio 2.22).

Last full characterisation with `python -m dovetick.liberty` (build/lib/run_tt_ss_ff.json): 16 cells at tt, ss, ff, 1899 tasks (0 from the cache), 8 workers on 8 CPUs: 1099 s wall, ngspice CPU 8698 s (clkq 1155, comb 3182, hold 2152, leak 36, mpw 423, pulse 34, setup 1716).

Last full characterisation with `python -m dovetick.liberty` (build/lib/run_tt_hv_ss_hv_ff_hv.json): 16 cells at tt_hv, ss_hv, ff_hv, 1899 tasks (1749 from the cache), 8 workers on 8 CPUs: 628 s wall, ngspice CPU 4938 s (clkq 0, comb 0, hold 2455, leak 0, mpw 505, pulse 0, setup 1978).
