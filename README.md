# Dovetick

Double-edge flip-flops and arithmetic standard cells for the open IHP SG13G2 130 nm process
(1.2 V, `sg13_lv` devices), drawn to abut the kit's `sg13g2_stdcell` library.

```
make          # venv, every cell (GDS, CDL, SPICE, PNG), views (LEF, Liberty) and one-page datasheets
make test     # the full check (below); 27 min on 8 cores, about an hour on 2 cores (fresh clone; issue 18)
```

Both work on a fresh machine of the `chip` kind (Debian 13 with KLayout, ngspice, Magic, Icarus, Yosys,
OpenROAD, OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP kit under `$PDK_ROOT`). `make` creates its own
venv in `build/venv` from PyPI; every tool call sets `PDK=ihp-sg13g2` itself (the machine sets
`PDK=sky130A`). `.ci/run` runs `make test`. Work is spread over the CPUs the process may use
(`os.sched_getaffinity`), and every ngspice runs one thread (`set num_threads=1`).

`make test` runs, in order: kit DRC (alone, mirrored pair, two-row array between kit cells) and LVS per
cell; Magic extraction; extracted netlists against the Verilog models at tt/ss/ff; the clock cells' DC
levels, windows and pulse widths; the CBS_ip suite (D-to-Q against `sg13g2_dfrbp_1`, pulse window, VOL,
clocked transistors, planted faults); drive 2 against drive 1; the datasheets (our cells and the kit's in
the same benches; the adder and XOR cells also against the kit cells a synthesis tool would use instead,
kit schematic and kit layout extracted by our Magic flow, verdicts of issue 12 in `docs/datasheets.md`);
the Liberty checks (regeneration of all six corners' text from the measurements, one arc per cell and
corner re-simulated, OpenSTA reading all six, a planted fault) and a fixed, seeded 20 % sample of the
library characterised again from scratch (`dovetick/librechar.py`: every number equal to the committed one
after the writer's rounding; the whole library, 2.4 CPU hours of ngspice at three corners, does not fit
CI's budget on two cores); the block (ORFS place and route with the kit's cells,
kit DRC and deep LVS of the merged GDS, OpenSTA at tt/ss/ff, gate-level simulation against the RTL);
the damaged copies (a GDS with a Metal1 space cut below M1.b, a gate's only contact removed in a GDS
and in the sticks, two flop inputs swapped, an inner node cut, a LEF pin moved off its shape, a Liberty
delay halved in the .lib alone and in the measurements and .lib alike) and the fourth planted fault
(dvt_xor3_1's inner-stage inputs exchanged with C), each given to the checks that must catch it
(`reports/damage.md`); then pytest, which fails on any verdict of the above and holds the compiler's and views' unit tests.

Then, before pytest: ORFS's synthesis of `gcd` (its abc9 path) with the shipped drop-in configuration
(below) and of `flowbench/arith` with its adder map on, which must finish and map the adders onto our
cells, and each again with one setting of the configuration removed, which the check must catch.
`.ci/run` prints the list of open figures, `reports/open.md`, at the end of every run.

Other targets: `make lib` characterises the Liberty afresh into `views/lib` at six corners (LIB_CELLS=,
LIB_JOBS=), `make libbench` times the characterisation against the revision before issue 11 on a subset
(`reports/libbench.md`),
`make block-test` runs the block alone, `make flowbench` runs the flow benchmark (below; not a test,
about 25 min on 8 cores), `make reports` copies the generated reports over the committed ones (after
`make test`).

## Using the cells in an ORFS design

After `make` in a checkout, add three lines to your design's `config.mk` (platform `ihp-sg13g2`):

```
export DOVETICK = /path/to/dovetick
export DOVETICK_ADDERS = 0            # 1: map Yosys's extracted full adders onto dvt_fa_1
include $(DOVETICK)/views/orfs/dovetick.mk
```

`views/orfs/dovetick.mk` adds our LEF, GDS (`build/library/dovetick.gds`), Liberty at tt/ss/ff and the
kit's CDL with ours (`build/library/dovetick_with_kit.cdl`, as `CDL_FILE`). It keeps synthesis off the cells
that are not for logic mapping (`DONT_USE_CELLS`): the double-edge flops, which Yosys cannot infer, the
clock-phase and pulse cells (instantiate all of these in your RTL), and every single-output logic cell
of ours: `dvt_inv_1`, `dvt_xnor2_1` and `dvt_xor2pt_1` measured no better than the kit cell a synthesis
tool uses instead; `dvt_xor2_1` and `dvt_xor3_1` are no slower than the kit cells they would replace
(`dvt_xor3_1` against two `sg13g2_xor2_1`, in 0.81x their area), but with them free for synthesis the
flow benchmark's blocks came out with more power (`reports/flowbench_xor_free.md`). The Liberty marks
the same cells `dont_use`; reasons in `dovetick/usage.py`, numbers in `docs/datasheets.md`. It
lets ORFS's abc9 path (`SWAP_ARITH_OPERATORS`, `SYNTH_WRAPPED_OPERATORS`) pass our pulse cell
(`UNSET_ABC9_BOX_CELLS`: its output is a pulse, not a Boolean function). With `DOVETICK_ADDERS = 1`
it sets `ADDER_MAP_FILE` (`views/orfs/dovetick_adders.v`): full adders become `dvt_fa_1` (less area
than the kit cells, carry and sum no slower in the cell bench; see `reports/flowbench.md` for what it
does to a block before turning it on). Every cell has a `cell_footprint`;
swaps with kit cells use the kit's `libs.ref` names (xor2, xnor2, inv), which ORFS's own older copy of
the kit Liberty does not share, so in ORFS our cells swap only among themselves.

What the library does to a real block is measured by `make flowbench` (`reports/flowbench.md`): ORFS's
`gcd` (used where it lies in `$FLOW_HOME`) and our adder/XOR/parity design `flowbench/arith`, each run
kit-only, kit + Dovetick as shipped, and with the adder map on, same seed and period, each signed off
(kit DRC, deep LVS, STA at tt/ss/ff, gate-level simulation against the RTL).

## Library

- Name `dovetick`, cell prefix `dvt_`: cells are `dvt_<function>_<drive>` (never `sg13g2_`).
- Template: 3.78 um rows, 0.48 um `CoreSite`, VDD/VSS rails and pins on Metal1, ptap/ntap under the rails,
  NWell/pSD/prBoundary as the kit's cells have (`dovetick/tech.py`).
- Cells: flip-flops (all double-edge) `dvt_cbsip_1`, `dvt_cbsip_2`, `dvt_deff_1` (duplicated TG latches),
  `dvt_epdeff_1` (explicit-pulsed), `dvt_spgff_1` (reference only, do not use); clock and pulse cells
  `dvt_clkph_1`, `dvt_dpg_1`; `dvt_xor2_1` (inverters and a transmission-gate mux), `dvt_xor2pt_1`
  (pass transistor), `dvt_xnor2_1`, `dvt_xor3_1` (transmission-gate core and mux); adders `dvt_ha_1/2`
  (NAND2 and OAI21 XNOR), `dvt_fa_1/2` (mirror carry with two-finger A and B legs under CI, loading
  only the CO inverter; sum from a static XNOR and a CI transmission-gate stage); `dvt_inv_1`.
- Design notes: `docs/sticks.md` (the stick format), `docs/cbsip.md` (the CBS_ip port, its VOL check).

## Committed views and reports

| file | what | made by |
|---|---|---|
| `views/dovetick.v` | behavioural Verilog with specify blocks (Icarus: with the kit's `sg13g2_udp.v`, `sg13g2_stdcell.v`) | hand-written |
| `views/lef/dovetick.lef`, `views/lef/<cell>.lef` | LEF abstracts from the compiled GDS | `python -m dovetick.lef` (`make` writes `build/lef`) |
| `views/lib/dovetick_{tt_1p20V_27C,ss_1p08V_125C,ff_1p32V_m40C}.lib`, and at the kit's 1.50 V corners `dovetick_{tt_1p50V_25C,ss_1p35V_125C,ff_1p65V_m40C}.lib` | Liberty from our ngspice runs on the extracted cells; every flop `dont_use` | `make lib` (`make` writes `build/liberty` from the measurements) |
| `views/lib/raw/<corner>.json.gz` | the measurements the .lib files are written from | `make lib` |
| `reports/cells.md`, `reports/cbsip.md`, `reports/block.md`, `reports/damage.md`, `docs/datasheets.md` | cell table (and the XOR against every kit cell of the same width), CBS_ip suite, the block, the damaged copies, datasheet key numbers | `make test` into `build/`, then `make reports` |
| `views/orfs/dovetick.mk`, `views/orfs/dovetick_adders.v` | the drop-in ORFS configuration and its adder map | hand-written (tests/test_orfs.py holds its dont_use list equal to the Liberty's) |
| `reports/flowbench.md` | the flow benchmark | `make flowbench` |
| `reports/flowbench_xor_free.md` | the flow benchmark with dvt_xor2_1 and dvt_xor3_1 free for synthesis (why they stay `dont_use`) | `make flowbench` on that configuration, with a header |
| `reports/open.md` | every figure not yet met: what, measured value, goal, issue (`.ci/run` prints it) | by hand, from the reports |

`make test` proves the LEF byte-equal to a regeneration, the Liberty text equal to what the writer makes
of the measurements (and two cells' numbers equal to a fresh characterisation), and `reports/cells.md`
and `docs/datasheets.md` equal to this run; `reports/cbsip.md`, `reports/block.md` and `reports/damage.md` carry wall times
and dates, so they are a record of the run that made them.

## How a cell is made

Each cell has a folder `cells/<cell>/` with
- `<cell>.sticks`: the hand-written stick diagram (format: `docs/sticks.md`), compiled by our compiler
  on `klayout.db` into rule-correct geometry. Layout connectivity comes only from the sticks.
- `netlist.py`: the schematic, an Hdl21 module of `ihp-hdl21` devices with each size's reason; it
  exports SPICE (ngspice) and CDL (LVS). Layout is never derived from it.

| module | concern |
|---|---|
| `dovetick/tech.py` | kit paths, GDS layers, rule values read from the kit's `sg13g2_tech_mod.json`, the template |
| `dovetick/sticks.py` | stick format: parsing, checks, nets and transistors the grid draws |
| `dovetick/layout.py` | compaction and geometry on `klayout.db` |
| `dovetick/netlist.py` | Hdl21 modules, SPICE and CDL |
| `dovetick/verify.py` | the kit's DRC and LVS decks, abutment arrays |
| `dovetick/spice.py` | ngspice runs at the corners |
| `dovetick/extract.py` | Magic extraction with coupling caps, wrapped to the schematic's port order |
| `dovetick/function.py` | one random stimulus into Icarus (Verilog model) and ngspice (extracted netlist) |
| `dovetick/dtoq.py`, `cbsip.py`, `cbsip_suite.py` | D-to-Q sweep, pulse window and VOL, the CBS_ip suite and faults |
| `dovetick/clockcells.py` | the clock-phase and pulse cells: DC levels, windows, pulse widths |
| `dovetick/drive.py` | drive 2 against drive 1 at a fixed load |
| `dovetick/bench.py`, `datasheet.py` | shared benches for our cells and the kit's; one-page PDF datasheets |
| `dovetick/versus.py` | our adder and XOR cells against the kit cells synthesis would use (mappings, kit cells extracted from the kit GDS, verdicts); run by the datasheets, or alone to print the table |
| `dovetick/lef.py`, `lefcheck.py` | LEF from the compiled GDS; an independent check of a LEF against its GDS |
| `dovetick/damage.py` | damaged copies of the views and the checks that must catch them |
| `dovetick/kitxor.py` | XOR of every cell against every kit cell of the same width (no copies) |
| `dovetick/liberty.py`, `characterise.py`, `constraint.py`, `libwrite.py`, `libcheck.py`, `librechar.py`, `libbench.py` | Liberty: command line and measurement files; characterisation (ngspice sessions); the setup/hold/min_pulse_width search; writer; its checks (regeneration, re-simulation, OpenSTA, planted fault); the seeded sample characterised again in CI; speed against an older revision |
| `dovetick/orfs.py`, `signoff.py` | running an ORFS flow and reading its results; sign-off of a routed block (kit DRC, deep LVS, OpenSTA, gate-level simulation) |
| `dovetick/block.py`, `blockreport.py`, `pinaccess.py` | the block: views, flow, sign-off, both clock edges in STA; its report; pin access at our cells (audit, router findings) |
| `dovetick/flowbench.py` | the flow benchmark (kit only against kit + Dovetick) and the CI synthesis check of the drop-in config |
| `dovetick/usage.py` | each cell's `cell_footprint` and whether synthesis may pick it (`dont_use`, with the reason) |
| `dovetick/build.py`, `check.py`, `compile.py` | build and check every cell in parallel; compile sticks files alone |
| `dovetick/render.py` | PNG of a cell |

## Outputs (all under `build/`, never committed)

`build/gds/<cell>.gds`, `build/cdl/<cell>.cdl`, `build/spice/<cell>.spice`, `build/png/<cell>.png`,
`build/check/<cell>.json` (DRC counts and LVS verdict), `build/check/<cell>/` (deck run directories),
`build/extract/`, `build/sim/`, `build/lef/`, `build/liberty/`, `build/datasheets/<cell>.pdf`,
`build/block/` (flow work directory, DRC/LVS/STA runs), `build/block.png` (the routed block),
`build/library/` (the whole library as one GDS and one CDL, and the kit's CDL with ours, for
`views/orfs/dovetick.mk`), `build/flowbench/` (the flow benchmark's and the CI synthesis runs).

## Packages the project installs

Into `build/venv` from PyPI (`requirements.txt`): `hdl21` and `ihp-hdl21` 7.0.0 (both served; if Hdl21
cannot be imported, `dovetick/netlist.py` falls back to a plain writer with the same output and
`make` says which one ran), `klayout` (for `klayout.db` and PNG rendering), `matplotlib` (datasheets), `pytest`.
No Debian packages beyond what the machine has.
