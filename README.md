# danpi

danpi is an incremental delta-sigma ADC channel for microcontroller analog front ends on IHP SG13G2. It converts a differential input to 10 bits at 9.77 kS/s (1024 cycles) or 8 bits at 39.1 kS/s (256 cycles) from a 10 MHz clock, with codes ratiometric to the supply (full scale ±VDDA). Its integrator is a passive charge-sharing network: a 25 fF sampling capacitor on each side dumps its charge onto a floating 12.8 pF feedback capacitor, which puts the integrator's pole where an active integrator of gain A0 = 1024 would put it. The loop therefore holds no op-amp and no bias current. A clocked dynamic comparator reads the integrator directly, and a counter sums its decisions over one conversion. The comparator, the integrator's switches and capacitors and the clock generator are drawn (Magic scripts in `layout/`) and placed as one modulator macro of 176.9 × 180.4 µm, and every transistor figure is simulated on their extracted netlists. A real-number SystemVerilog model of the modulator, with its parameters from block simulations at each corner, gives the 1024-cycle SNDR and is compared with the transistor conversions. The datasheet is doc/datasheet.rst.

```
 clk ──► danpi_clkgen ──► ph1 ph1d ph2, reference selects, reset, comparator clock
            ▲      ▲                                   │
            │      └────────── d, db ◄───────┐         ▼
  rst_int, first                             │
            │      INP ──► ┌──────────────────┐  IP, IN  ┌──────────────────┐
            │      INN ──► │ danpi_integrator │ ───────► │ danpi_comparator │ ──► d, db
            │              └──────────────────┘          └──────────────────┘
            │                                                    │ d
     ┌──────┴────────────────────────────────────────────────────▼─┐
     │ danpi_decimator (SystemVerilog on sg13g2_stdcell)            │ ──► code[9:0], valid
     └──────────────────────────────────────────────────────────────┘   (clk, rst_n, length)
```

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | analog in | differential input, full scale ±VDDA, common mode VDDA/2 ± 0.1 V |
| clk | in | conversion clock, 10 MHz (20 MHz stretch) |
| rst_n | in | asynchronous reset, active low |
| length | in | 0 selects 1024 cycles, 1 selects 256 cycles, captured in cycle 0 of each conversion |
| code[9:0] | out | count of ones, right-aligned (8-bit results in code[7:0]) |
| valid | out | high for one clock cycle when code is new |
| VDDA, VSSA | supply | modulator and reference |
| VDDD, VSSD | supply | decimator |

The ideal code of a conversion of N cycles is (N - 1)(1 + Vin/VDDA)/2, where Vin = V(INP) - V(INN).

## Modulator macro

The analog part is one drawn macro, danpi_modulator: the core (comparator, and the integrator's switches and capacitors) with the clock generator below it. `make layout` writes its GDS and its LEF abstract (Magic's LEF writer) into `build/layout`, so it places in a digital flow beside the decimator. The macro is 176.9 × 180.4 µm (0.0319 mm²), and draws 7.02 µW at tt and 10 MHz on its extracted netlist (power bench of signoff/danpi_modulator.toml).

| pin | layer, edge | direction | function |
|---|---|---|---|
| INP, INN | Metal3, west | analog in | differential input |
| clk | Metal2, west | in | conversion clock |
| rst_int | Metal2, west | in | integrator reset from the decimator, latched during ph1 |
| first | Metal2, west | in | idle share of cycle 1 from the decimator, latched during ph1 |
| d, db | Metal2, east | out | comparator decision and its complement, valid before the falling clock edge |
| VDDA, VSSA | Metal4 straps, west | supply | analog supply and reference, VSSA strap over a substrate tie |

![drawn modulator macro](doc/modulator_layout.png)

## How a conversion runs

The clock's high half is phase 1 and its low half phase 2. In phase 1 each sampling capacitor has its top plate at VSSA and its bottom plate on its input. In phase 2 the top plate joins its integrator node and the bottom plate then goes to VDDA or VSSA as the last decision d selects, so the rails are the ±VDDA reference. The comparator fires on the rise of ph1, with d = 1 when V(IN) > V(IP).

| cycle | integrator | decimator |
|---|---|---|
| 0 | reset in phase 2 (rst_int) | samples the last decision of the previous conversion on the falling clock edge, captures length |
| 1 | reset again in phase 1, then an idle share with the two bottom plates joined (first) | loads code and holds valid high for this cycle, ignores this cycle's decision |
| 2 to N - 1 | a share with the reference set by d | counts the decisions that are 1 |

While rst_n is low, rst_int is asserted and the integrator is reset in every phase 2. rst_n is released through a two-flop synchroniser, and valid stays low until the first whole conversion after release. length passes a two-flop synchroniser and is captured in cycle 0, so a change that is stable before the rising clock edge that starts cycle N - 1 takes effect at the next conversion, and a later one at the conversion after that.

## Results

<!-- results table: written by python3 -m danpi.results from a signoff run; do not edit by hand -->
Figures from the CI run of commit 8ca2499 on a clean clone with an empty HOME (bash .ci/run, 2026-12-25, make check 1664 s on 8 cores, nothing else running). Verdicts of that run: danpi SIGNOFF OPEN, danpi_comparator SIGNOFF PASS, danpi_core SIGNOFF PASS, danpi_modulator SIGNOFF PASS. The netlist column is signoff's: layout (configured, in the models configuration) where the figure's run simulated every cell extracted from its layout, the kit's buffers from the kit's own, and schematic where any cell of the run was simulated from its schematic. A row with points at both ends of the temperature range gives each point.

| configuration | row | limit | unit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|---|---|
| danpi | a0_cycles_hicm | at least 900 |  | 935.8 | 950.4 | 594.4 | configured | fail |
| danpi | a0_cycles_locm | at least 900 |  | 939.7 | 949.9 | 808.3 | configured | fail |
| danpi | a0_share | at least 975, at most 1075 |  | 1040 | 1044 | 1036 | configured | pass |
| danpi | agree_neg | at least -1, at most 1 | codes | 0 | not run | not run | configured | pass |
| danpi | agree_pos | at least -1, at most 1 | codes | 0 | not run | not run | configured | pass |
| danpi | convert_neg | at least -0.5, at most 0.5 | % | 0.1225 | -0.1471 | -0.0134 | configured | pass |
| danpi | convert_neg_20mhz | at least -0.5, at most 0.5 | % | 0.1225 | not run | not run | configured | stretch, met |
| danpi | convert_neg_tt | at least -0.5, at most 0.5 | % | 0.1225 | not run | not run | configured | pass |
| danpi | convert_pos | at least -0.5, at most 0.5 | % | -0.049 | 0.098 | -0.1693 | configured | pass |
| danpi | convert_pos_20mhz | at least -0.5, at most 0.5 | % | -0.049 | not run | not run | configured | stretch, met |
| danpi | convert_pos_tt | at least -0.5, at most 0.5 | % | -0.049 | not run | not run | configured | pass |
| danpi | decision_down | at most 10 | ns | 3.321 | 4.876 | 2.48 | configured | pass |
| danpi | decision_up | at most 10 | ns | 3.185 | 4.637 | 2.39 | configured | pass |
| danpi | flow_hold_fast | at least 0 | ns | 0.1211 | not run | not run | configured | pass |
| danpi | flow_hold_slow | at least 0 | ns | 0.3525 | not run | not run | configured | pass |
| danpi | flow_route | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | flow_setup_fast | at least 0 | ns | 13.23 | not run | not run | configured | pass |
| danpi | flow_setup_slow | at least 0 | ns | 13.26 | not run | not run | configured | pass |
| danpi | logic_bench | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | logic_reset | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | loop_sign_down | at least 1 |  | 1 | 1 | 1 | configured | pass |
| danpi | loop_sign_up | at least 1 |  | 1 | 1 | 1 | configured | pass |
| danpi | loop_state | at most 2.5 | mV | 1.051 | not run | not run | configured | pass |
| danpi | offset_nominal | at least -0.8, at most 0.8 | mV | -0.0668 | -0.03677 | -0.09933 | configured | pass |
| danpi | offset_sigma | at most 4 | mV | 1.974 | 1.911 | 2.152 | configured | pass |
| danpi | phase_delay | at most 3 | ns | 2.507 at temp=-40; 3.078 at temp=85 | 3.874 at temp=-40; 4.514 at temp=85 | 1.824 at temp=-40; 2.335 at temp=85 | configured | fail |
| danpi | phase_gap | at least 1 | ns | 1.37 at temp=-40; 1.786 at temp=85 | 1.985 at temp=-40; 2.48 at temp=85 | 1.051 at temp=-40; 1.408 at temp=85 | configured | pass |
| danpi | power | at most 20 | uW | 7.054 | not run | not run | configured | pass |
| danpi | reset_residue | at most 0.2 | mV | 0.001317 | 0.02486 | 0.0006047 | configured | pass |
| danpi | select_margin | at least 0.3 | ns | 1.774 | 2.285 | 1.537 | configured | pass |
| danpi | settle | at most 50 | ns | 9.525 | 11.57 | 8.744 | configured | pass |
| danpi | sndr | at least 55 | dB | 60.44 | 60.73 | 59.74 | configured | pass |
| danpi | sndr_stretch | at least 59 | dB | 60.44 | 60.73 | 59.74 | configured | stretch, met |
| danpi | top_plate_n | at least -0.2 | V | -0.09559 | -0.07692 | -0.1147 | configured | pass |
| danpi | top_plate_p | at least -0.2 | V | -0.1287 | -0.1002 | -0.168 | configured | pass |
| danpi_comparator | corners | tt, slow, fast |  |  |  |  |  | pass |
| danpi_comparator | decision_up | at most 10 | ns | 3.185 | 4.637 | 2.39 | layout | pass |
| danpi_core | corners | tt, slow, fast |  |  |  |  |  | pass |
| danpi_core | settle | at most 50 | ns | 9.113 | 10.82 | 8.498 | layout | pass |
| danpi_modulator | corners | tt, slow, fast |  |  |  |  |  | pass |
| danpi_modulator | power | at most 20 | uW | 7.018 | not run | not run | layout | pass |

| configuration | check | cell | status | result |
|---|---|---|---|---|
| danpi_comparator | drc | danpi_comparator | pass | no violation |
| danpi_comparator | lvs | danpi_comparator | pass | 33 devices and 7 ports match |
| danpi_comparator | pex | danpi_comparator | pass | 34.12 fF and 0 resistors of wiring in build/signoff/danpi_comparator/netlists/danpi_comparator.spice |
| danpi_core | drc | danpi_core | pass | no violation |
| danpi_core | lvs | danpi_core | pass | 62 devices and 19 ports match |
| danpi_core | pex | danpi_core | pass | 384.8 fF and 0 resistors of wiring in build/signoff/danpi_core/netlists/danpi_core.spice |
| danpi_modulator | drc | danpi_modulator | pass | no violation |
| danpi_modulator | lvs | danpi_modulator | pass | 156 devices and 9 ports match |
| danpi_modulator | pex | danpi_modulator | pass | 562.1 fF and 0 resistors of wiring in build/signoff/danpi_modulator/netlists/danpi_modulator.spice |

Minutes of each bench at each corner in that run, from the times of each run's deck (or command line) and log files. Every ngspice run is on one thread, so a deck's minutes read as its CPU time when no more runs than cores share the machine. The model and agree benches run up to four simulations at once and the flow runs on two cores, so theirs are wall minutes. Mismatch samples are summed.

| configuration | bench | tt | slow | fast |
|---|---|---|---|---|
| danpi | agree | 11.4 |  |  |
| danpi | clkgen | 0.9 | 0.8 | 0.8 |
| danpi | comparator | 4.3 | 4.6 | 4.6 |
| danpi | convert20_neg | 7.7 |  |  |
| danpi | convert20_pos | 7.5 |  |  |
| danpi | convert_neg | 7.8 | 8.1 | 7.4 |
| danpi | convert_pos | 7.6 | 7.8 | 7.3 |
| danpi | flow | 1.4 |  |  |
| danpi | integrator | 3.8 | 4.3 | 4.0 |
| danpi | logic | 0.0 |  |  |
| danpi | model | 7.7 | 8.0 | 7.8 |
| danpi | power | 3.4 |  |  |
| danpi_comparator | comparator | 0.1 | 0.1 | 0.1 |
| danpi_core | integrator | 0.3 | 0.3 | 0.3 |
| danpi_modulator | power | 1.4 |  |  |

The bench runs add up to 131.7 minutes. make check used 153.4 CPU minutes in all, summed over every process it ran (builds, tests, layout checks, simulations and planted faults), as CI printed it.
<!-- end of results table -->

In signoff/danpi.toml the comparator, the integrator and the clock generator are extracted from their layouts in every run, and the kit's sg13g2_buf_1 cells between the decimator and the modulator take the kit's own layout, so no transistor figure of that configuration is simulated from a schematic (signoff's "configured"). Only the wiring between the clock generator and the core, and the core's ph1 route to the comparator, are estimated, in spice/danpi_modulator.spice; the macro's own extraction holds them drawn. The sndr row is the model's, with its parameters from the model bench's own block simulations at each corner, and the agreement rows compare the model with the two transistor conversions at typical.

Rows that fail are listed in `signoff/pending` with their reasons. A0 over whole cycles misses 900 at the fast corner (switch leakage on the integrator nodes, after three recorded attempts), while the conversion rows hold there and the model gives 59.74 dB. The latest phase edge of the drawn clock generator misses 3 ns at slow (3.87 ns at -40 C, 4.51 ns at 85 C) and at tt and 85 C (3.08 ns), after three resized variants on the schematic; the gap holds at every corner and both temperatures. The 20 MHz rows and the 59 dB SNDR row are stretch rows and gate nothing, and all of them are met. The pending list also holds the macro's power against the plan's 7 µW budget (7.02 µW), the integrator deck at a second tolerance, the conversion's CPU time, and the fine decimation mode and the top of the clock range, which are not built.

A 256-cycle conversion at reltol 5e-4 and the 5 ns step limit took 7.3 to 8.1 minutes a run in that CI run, where eight runs shared the eight cores, and 6.4 to 8.3 CPU minutes a run in `make sweep`, over the 6 minutes aimed at. make check used 153.4 CPU minutes, under the 200 aimed at, and took 28 minutes (1664 s), under the 30 aimed at. The model and agree benches run a stopped A0 run again at another step limit and a stopped conversion again at a 2.5 ns step limit (design notes, A0 run stalled in the comparator's latch, and Agree bench's conversion stopped in CI); in that run every A0 run and both conversions ran through at the first attempt.

Conversions at inputs other than those of the rows are run by `make sweep` and recorded in doc/records/sweep.rst: 256-cycle conversions at 15 inputs over full scale at every corner and 1024-cycle conversions at slow and fast. At the conversion decks' reltol of 5e-4 all 47 ran through, within 0.705 code of ideal (0.625 code at 256 cycles), at 6.4 to 8.3 CPU minutes a 256-cycle run. At the earlier reltol of 1e-3 three points at tt stopped with a time step too small in the middle of a comparator decision and ran through at ten times tighter tolerance and with the input moved by 10 µV, with the same codes (doc/records/sweep_reltol_1e-3.rst; design notes, Stops during the comparator's decision at reltol 1e-3). The other records of `make records` were made at 1e-3, except the conversion at +0.9 V, fast and the low input common mode, which stopped there and reads 214 at 5e-4. An earlier sweep found conversions at slow reading 4 codes high near mid-scale, because the input gates were too weak at mid supply; they are now 1.5 µm wide (design notes, Input gates off at mid supply at slow).

## Using the design

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 or later with its venv module and access to PyPI, and `signoff`. `make` installs the measurement package with numpy, scipy, pytest and the klayout module into `build/venv` and runs the measurement code from there.

`signoff` is a required tool. It runs every bench at every corner and holds each figure to the specification, and for the drawn cells it also runs the kit's DRC deck, LVS and extraction. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

Run one typical 256-cycle conversion (+0.9 V differential) on the extracted core:

    make convert

Run the tests (unit tests, the own layout rules, then the whole sign-off of every configuration in `signoff/`), as CI does:

    make check

`make check` builds everything from source first: the leaf cells are netlisted from their xschem schematics, the comparator, the integrator, the clock generator, the core and the modulator macro are drawn by their Magic scripts into `build/layout`, and the decimator is synthesised by Yosys to the kit's standard cells and compiled for Icarus.

| configuration | kind | what it holds |
|---|---|---|
| signoff/danpi.toml | models | every row of the specification: the transistor benches with the comparator, the integrator and the clock generator extracted from their layouts, the model, the agreement of model and transistors, the logic bench and the OpenROAD flow |
| signoff/danpi_comparator.toml | analog | the drawn comparator alone: DRC, LVS and its decision time extracted |
| signoff/danpi_core.toml | analog | the drawn core (integrator and comparator as placed): DRC, LVS and settling extracted |
| signoff/danpi_modulator.toml | analog | the drawn modulator macro (core and clock generator as placed): DRC, LVS, extraction, its LEF abstract and its power at tt extracted |

The model bench (`python3 -m danpi.model_bench`) simulates the comparator and the integrator at its corner for offset, decision time against overdrive, the noise estimate, A0 from one share and over 110 cycles at both input common modes, settling and the reset, then runs the model for 1024 conversions of 1024 cycles with a -1 dBFS sine near 1 kHz at two seeds and prints the lower SNDR. The agree bench runs both 256-cycle transistor conversions and the model at typical. Other targets run parts on their own:

| target | what it runs |
|---|---|
| `make logic` | the self-checking logic bench around the model, and the reset test on the gate netlist |
| `make flow` | the decimator through the stock OpenROAD flow, timed routed at the slow and fast Liberty corners |
| `make linearity` | the model's code error over the whole input range at 256 and 1024 cycles, recorded in doc/records/linearity.rst |
| `make records` | transistor runs too long for CI, each recorded in doc/records/ |
| `make sweep` | 256-cycle conversions at 15 inputs over full scale at every corner and 1024-cycle conversions at slow and fast, each stopped run rerun at ten times tighter tolerance and with its input moved by 10 µV, recorded in doc/records/sweep.rst (`SWEEP_JOBS` runs at a time) |
| `make crossings` | the crossings of the specification's ranges, recorded in doc/crossings.rst |
| `make layout-rules` | the kit's LU.b and wide-line spacing rules, measured on the modulator macro by the project's own KLayout scripts in `layout/rules` |
| `make plots` | the pictures of the datasheet |

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells: danpi_comparator is drawn by hand, danpi_integrator and danpi_clkgen are typed out by cells/draw_schematics.py (`make schematics`) |
| spice/ | hand-written levels above them (danpi_core, danpi_modulator, danpi) |
| layout/ | Magic Tcl scripts of the drawn cells, the own rule scripts and the layout picture script |
| rtl/ | the decimator in SystemVerilog and its synthesis script |
| model/ | the real-number model of the modulator and its testbench |
| flow/ | the OpenROAD flow's configuration, constraints and script |
| benches/ | ngspice testbenches, the logic testbenches and the records' configuration |
| python/danpi/ | measurement code, with its tests in tests/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossing runs, records and pictures (`make plots`) |
