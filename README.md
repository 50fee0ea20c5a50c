# Gigcap

Gigcap sizes, generates, lays out and signs off micropower charge-redistribution SAR converters on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim). It is meant for implant sensors that convert a few times a second and sleep in between. Its first design, `sar10`, is a 10-bit split-array converter with a bridge capacitor and an auto-zeroed comparator of three inverters. The comparator, the capacitor array, the bottom-plate switches, the level shifters, the SAR logic block and the converter top that joins them are built and laid out, with a transfer bench of the converter on the extracted array, the charge equations of the split array, a behavioural model of the converter and its two budget curves. The converter's transistor-level conversion benches are written but do not yet finish within the sign-off's budget, and signoff/pending lists what is open.

## Commands

On a fresh machine two commands do all the set-up:

    make          # venvs, the SAR logic through the flow, netlists, layouts, views and the whole sign-off of sar10
    make test     # venvs and the unit tests

| target | what it does |
|---|---|
| `make setup` | builds .venv (the package and pytest) and .venv-hdl21 (Hdl21 and ihp-hdl21) |
| `make fit` | the cap_cmim mismatch fit, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and the leakage of the sg13g2 cells of the logic at the five corners, under build/fit |
| `make size` | the unit capacitor, the bridge from the extracted array (design/cdac.parasitics.json), the node switches, input gates and their turn-on from transients of the array at track start and at the end of a conversion, the plate drivers, the ramps that hold them to that turn-on and the level shifters, the comparator checked on the predicted array by its schematic benches, and the predictions for the proof, written to design/sar10.sizing.json (CI writes it to build/sizing with `SIZED=` and signoff compares the two) |
| `make firstcut` | the first-cut transient search of the comparator inverters, outside CI, written under build/firstcut |
| `make netlists` | Hdl21 netlists under build/netlists: the cells, the converter top sar10.spice, the SPICE view of the routed SAR logic (sarlogic.spice, with its cell count) and the top with the logic as XSPICE gates for the benches (sar10_gates.spice, sarlogic_gates.spice); the logic's views take the flow's netlist, so a tree without build/sarlogic runs `make sarlogic` first |
| `make layouts` | KLayout layouts under build/gds, the converter top build/gds/sar10.gds among them, which places the routed SAR logic of `make sarlogic` |
| `make views` | the xschem symbol, the behavioural Verilog and the LEF abstract of the converter under build/views, the symbol loaded and netlisted by xschem in batch mode and the Verilog run through tb/sar10_tb.sv in Icarus Verilog; views/ holds the committed copies, which signoff compares |
| `make check-layout` | the array's own layout check of build/gds/cdac.gds: matrix, dummy ring, centroids, plates, guard lines and shield, which R and C extraction cannot see |
| `make parasitics` | the extracted C_par,MSB and C_par,LSB of the array at tt, written to design/cdac.parasitics.json for the bridge of `make size` |
| `make characterise` | the noise, autozero and decision benches on the extracted comparator and array at the five corners, written to design/comparator.figures.json for the comparator of the transfer bench (CI writes it to build/parasitics and signoff compares the two) |
| `make figures` | the floor plan of the array, doc/figures/cdac_floorplan.png, rendered from its GDS, and the DNL, INL and FFT of the transfer bench at tt, doc/figures/transfer_tt.png, on the extraction of `make parasitics` |
| `make signoff` | `signoff run signoff/sar10.toml` |
| `make datasheet` | doc/datasheet.rst from the report and spec table of the last sign-off run of sar10 |
| `make mc` | the transfer bench at tt over 500 mismatch samples by `signoff sim` into build/mc, summarised in build/mc/summary.json; `WORKERS=8` uses the whole machine |
| `make sarlogic` | the SAR logic from rtl/sarlogic.sv through the flow under `$FLOW_HOME` (flow/sarlogic/config.mk), built afresh under build/sarlogic, with the netlist, database and GDS that signoff/sarlogic.toml reads copied to build/sarlogic/synth.v, final.odb and final.gds |
| `make crossings` | the benches of the comparator, the array, the switches and the level shifters at the corner crossings, on the cells that the last sign-off run extracted |
| `make trnoise` | the transient-noise check of the comparator, outside CI: wrong decisions of the bit 0 trial against overdrive at tt on the extracted comparator and array, with a seeded noise record on the plates sized from the noise bench, fitted by a probit whose sigma must lie within 0.7 to 1.4 times the bench's vn_in_uv; about 19 min on two ngspice jobs, under build/studies/trnoise |
| `make check-equations` | the MSB node voltage of equations (1) to (4) against an ngspice transient of the split array at tt, within 0.5 mV |
| `make proof` | the predictions against ngspice at tt, with the cells extracted from build/gds: the bit weights of the equations against the weights bench on the extracted array (1 %), the DNL next to the mid-scale carry of the bridge case against a transient of that array (20 %), and the gm/ID model's noise densities at 2 MHz and 1 kHz against the noise bench on the extracted comparator and array (20 %); `PARTS` picks parts, and the default `all` also asks for the current and wake-up parts, which are not built yet and fail |
| `make studies` | the two budget curves (SNDR against unit mismatch and against comparator noise) under build/studies, with their plots copied to doc/figures |
| `make mems` | the sensor capacitance as the bit 9 capacitor of sar10: codes against pressure, the resolution over the range and against the input voltage, and the two-bit limit, under build/studies/mems, with its plots copied to doc/figures |
| `make cvstage` | the sizing of the fully differential C/V stage (CF, trim arrays, compensation, reset kT/C noise) in build/cvstage/stage.json, and its bench at tt with an ideal amplifier stand-in against Eq. (1), under build/cvstage/bench |
| `make check-states` | every state of the SAR logic's sequencer and control flip-flops loaded in an Icarus Verilog run of the synthesised netlist with the kit's cell models and stepped with PD and START low; it fails where a state does not reach idle within one conversion or reaches it with comp_en high |
| `make sarlogic-bench` | the Verilator testbench of the SAR logic, tb/sarlogic_tb.sv, on rtl/sarlogic.sv with the runs that design.json lists, built under build/sarlogic/bench |
| `make test` | pytest; a test marked as an expected failure is a listed miss, and pytest prints it with its reason |

## Required tools

The machine must provide Python 3.11 (`python3.11`), ngspice, KLayout, Magic, Netgen, Verilator, Icarus Verilog, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Yosys, OpenROAD and the flow under `$FLOW_HOME` with its ihp-sg13g2 platform, and the sign-off command `signoff`. `signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

The requirements name numpy, scipy, sympy, spicelib, optuna, gdstk and klayout.db. Each goes into pyproject.toml with the step that first imports it. The equations (sympy 1.14.0), the behavioural model (numpy 2.4.6), the fits (scipy 1.17.1) and the search of `make size` (optuna 5.1.0) are in, and .venv also holds matplotlib 3.11.2, which the requirements do not name, for the plots of the studies. spicelib and gdstk follow with the steps that use them. .venv-hdl21 holds hdl21 7.0.0 and ihp-hdl21 7.0.0. The layout scripts use the klayout module inside the system's `klayout -zz`, not one from PyPI.

## Repository

| path | contents |
|---|---|
| gigcap/ | the Python package |
| gigcap/generators/ | Hdl21 generators, run in .venv-hdl21 |
| gigcap/layout/ | KLayout layout scripts, run with `klayout -zz` |
| gigcap/checks/ | the project's own checks (`make check-equations`, `make check-layout`) |
| gigcap/studies/ | the budget curves, the crossings run, the transient-noise check, the sensor study and the Monte Carlo summary |
| gigcap/benches/ | command benches: transfer, which signoff runs, the carries and wake-up readers, and the C/V stage bench of `make cvstage` |
| gigcap/views/ | the converter's pin table and the generators of its symbol, Verilog and LEF |
| design/ | committed sizing files, each naming the command that wrote it |
| benches/ | ngspice decks |
| design.json | the SAR logic's design for signoff: top, RTL, clock, reset and bench runs |
| rtl/ | SystemVerilog of the SAR logic |
| tb/ | the Verilator testbench of the SAR logic and the Icarus Verilog testbench of the behavioural converter |
| flow/sarlogic/ | the flow's configuration of the SAR logic: config.mk, the SDC and the Tcl that the flow sources |
| runs/ | signoff.csv, the figures of the recorded sign-off run of the SAR logic |
| signoff/ | sar10.toml, sarlogic.toml, the copies of the locked limits, and the pending list |
| doc/ | design.rst, sizing.rst, studies.rst, cvstage.rst, datasheet.rst and design_review.rst; doc/figures holds the plots that `make studies`, `make mems` and `make figures` generate |
| views/ | the committed symbol, behavioural Verilog and LEF of the converter, rebuilt by `make views` and compared by signoff |
| tests/ | pytest tests, tests/cases (own inputs), tests/fixtures (inputs from elsewhere), tests/faults (planted bugs) |
| .ci/run | CI |
