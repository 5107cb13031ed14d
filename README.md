# danpi

danpi is an incremental delta-sigma ADC channel for microcontroller analog front ends on IHP SG13G2. It converts a differential input to 10 bits at 9.77 kS/s (1024 cycles) or 8 bits at 39.1 kS/s (256 cycles) from a 10 MHz clock, with codes ratiometric to the supply (full scale ±VDDA). Its integrator is a passive charge-sharing network: a 25 fF sampling capacitor on each side dumps its charge onto a floating 12.8 pF feedback capacitor, which puts the integrator's pole where an active integrator of gain A0 = 1024 would put it. The loop therefore holds no op-amp and no bias current. A clocked dynamic comparator reads the integrator directly, and a counter sums its decisions over one conversion. The comparator and the integrator's switches and capacitors form the drawn core (168 × 153 µm, Magic scripts in `layout/`), and every figure of the two is simulated on their extracted netlists. A real-number SystemVerilog model of the modulator, with its parameters from block simulations at each corner, gives the 1024-cycle SNDR and is compared with the transistor conversions. The datasheet is doc/datasheet.rst.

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
Figures from the CI run of commit 8b72e16 on a clean clone with an empty HOME (bash .ci/run, 2026-12-24, make check 1725 s on 8 cores). Verdicts of that run: danpi SIGNOFF OPEN, danpi_comparator SIGNOFF PASS, danpi_core SIGNOFF PASS. The netlist column is signoff's: layout where the figure's run simulated every cell of the project extracted from its layout, schematic where any cell of the run was simulated from its schematic.

| configuration | row | limit | unit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|---|---|
| danpi | a0_cycles_hicm | at least 900 |  | 936.6 | 950.6 | 600.8 | schematic | fail |
| danpi | a0_cycles_locm | at least 900 |  | 942.3 | 951.6 | 811.8 | schematic | fail |
| danpi | a0_share | at least 975, at most 1075 |  | 1040 | 1034 | 1036 | schematic | pass |
| danpi | agree_neg | at least -1, at most 1 | codes | 0 | not run | not run | schematic | pass |
| danpi | agree_pos | at least -1, at most 1 | codes | 0 | not run | not run | schematic | pass |
| danpi | convert_neg | at least -0.5, at most 0.5 | % | 0.1225 | -0.1471 | -0.0134 | schematic | pass |
| danpi | convert_neg_20mhz | at least -0.5, at most 0.5 | % | 0.1225 | not run | not run | schematic | stretch, met |
| danpi | convert_neg_tt | at least -0.5, at most 0.5 | % | 0.1225 | not run | not run | schematic | pass |
| danpi | convert_pos | at least -0.5, at most 0.5 | % | -0.049 | 0.098 | -0.1693 | schematic | pass |
| danpi | convert_pos_20mhz | at least -0.5, at most 0.5 | % | -0.049 | not run | not run | schematic | stretch, met |
| danpi | convert_pos_tt | at least -0.5, at most 0.5 | % | -0.049 | not run | not run | schematic | pass |
| danpi | decision_down | at most 10 | ns | 2.448 | 3.65 | 1.864 | schematic | pass |
| danpi | decision_up | at most 10 | ns | 2.31 | 3.406 | 1.771 | schematic | pass |
| danpi | flow_hold_fast | at least 0 | ns | 0.1244 | not run | not run | configured | pass |
| danpi | flow_hold_slow | at least 0 | ns | 0.3622 | not run | not run | configured | pass |
| danpi | flow_route | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | flow_setup_fast | at least 0 | ns | 14.8 | not run | not run | configured | pass |
| danpi | flow_setup_slow | at least 0 | ns | 14.78 | not run | not run | configured | pass |
| danpi | logic_bench | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | logic_reset | at most 0 |  | 0 | not run | not run | configured | pass |
| danpi | loop_sign_down | at least 1 |  | 1 | 1 | 1 | schematic | pass |
| danpi | loop_sign_up | at least 1 |  | 1 | 1 | 1 | schematic | pass |
| danpi | loop_state | at most 2.5 | mV | 1.062 | not run | not run | schematic | pass |
| danpi | offset_nominal | at least -0.8, at most 0.8 | mV | -0.08933 | -0.05179 | -0.1194 | schematic | pass |
| danpi | offset_sigma | at most 4 | mV | 1.976 | 1.965 | 2.036 | schematic | pass |
| danpi | phase_delay | at most 3 | ns | 2.157 | 2.903 | 1.841 | schematic | pass |
| danpi | phase_gap | at least 1 | ns | 1.334 | 1.6 | 1.204 | schematic | pass |
| danpi | power | at most 20 | uW | 5.377 | not run | not run | schematic | pass |
| danpi | reset_residue | at most 0.2 | mV | 0.001211 | 0.02137 | 0.0007056 | schematic | pass |
| danpi | select_margin | at least 0.3 | ns | 1.315 | 1.577 | 1.195 | schematic | pass |
| danpi | settle | at most 50 | ns | 8.644 | 10.32 | 7.999 | schematic | pass |
| danpi | sndr | at least 55 | dB | 59.66 | 60.26 | 58.98 | schematic | pass |
| danpi | sndr_stretch | at least 59 | dB | 59.66 | 60.26 | 58.98 | schematic | stretch, missed |
| danpi | top_plate_n | at least -0.2 | V | -0.1085 | -0.0868 | -0.1297 | schematic | pass |
| danpi | top_plate_p | at least -0.2 | V | -0.1101 | -0.08795 | -0.1317 | schematic | pass |
| danpi_comparator | corners | tt, slow, fast |  |  |  |  |  | pass |
| danpi_comparator | decision_up | at most 10 | ns | 2.306 | 3.404 | 1.769 | layout | pass |
| danpi_core | corners | tt, slow, fast |  |  |  |  |  | pass |
| danpi_core | settle | at most 50 | ns | 8.662 | 10.35 | 8.012 | layout | pass |

| configuration | check | cell | status | result |
|---|---|---|---|---|
| danpi_comparator | drc | danpi_comparator | pass | no violation |
| danpi_comparator | lvs | danpi_comparator | pass | 31 devices and 7 ports match |
| danpi_comparator | pex | danpi_comparator | pass | 32.49 fF and 0 resistors of wiring in build/signoff/danpi_comparator/netlists/danpi_comparator.spice |
| danpi_core | drc | danpi_core | pass | no violation |
| danpi_core | lvs | danpi_core | pass | 60 devices and 19 ports match |
| danpi_core | pex | danpi_core | pass | 382.4 fF and 0 resistors of wiring in build/signoff/danpi_core/netlists/danpi_core.spice |

Minutes of each bench at each corner in that run, from the times of each run's deck (or command line) and log files. Every ngspice run is on one thread, so a deck's minutes read as its CPU time when no more runs than cores share the machine. The model and agree benches run up to four simulations at once and the flow runs on two cores, so theirs are wall minutes. Mismatch samples are summed.

| configuration | bench | tt | slow | fast |
|---|---|---|---|---|
| danpi | agree | 11.2 |  |  |
| danpi | comparator | 5.9 | 5.9 | 5.9 |
| danpi | convert20_neg | 7.3 |  |  |
| danpi | convert20_pos | 7.2 |  |  |
| danpi | convert_neg | 7.1 | 7.9 | 6.8 |
| danpi | convert_pos | 7.4 | 7.8 | 7.2 |
| danpi | flow | 2.1 |  |  |
| danpi | integrator | 4.4 | 4.7 | 4.7 |
| danpi | logic | 0.0 |  |  |
| danpi | model | 9.0 | 12.9 | 9.1 |
| danpi | power | 2.1 |  |  |
| danpi_comparator | comparator | 0.2 | 0.2 | 0.2 |
| danpi_core | integrator | 0.4 | 0.4 | 0.3 |

The bench runs add up to 138.2 minutes. make check used 171.6 CPU minutes in all, summed over every process it ran (builds, tests, layout checks, simulations and planted faults), as CI printed it.
<!-- end of results table -->

In signoff/danpi.toml the clock generator has no layout, so signoff marks its figures schematic. The comparator and the integrator are extracted from their layouts in every run of that configuration (the decision times there agree within 0.01 ns with those of the drawn comparator alone), and the clock generator and the kit's buffers around the benches are simulated from their schematics. Wire loads of the clock generator and of the core's ph1 route are estimated in its schematic. The sndr row is the model's, with its parameters from the model bench's own block simulations at each corner, and the agreement rows compare the model with the two transistor conversions at typical.

Rows that fail are listed in `signoff/pending` with their reasons: A0 over whole cycles misses 900 at the fast corner (switch leakage on the integrator nodes, after three recorded attempts), while the conversion rows hold there and the model, which takes the lower A0 over 110 cycles (567 at fast), gives 59.0 dB. The 20 MHz rows and the 59 dB SNDR row are stretch rows and gate nothing; the 59 dB row is met at tt (59.7 dB) and slow (60.3 dB) and missed at fast (59.0 dB). The pending list also holds the comparator noise estimate at fast (0.58 mV against the 0.4 mV budget), the crossing at slow and hot where the latest phase edge comes 3.40 ns after clk (doc/crossings.rst), a recorded common-mode conversion that stopped with a time step too small, the integrator deck at a second tolerance, and the conversion's CPU time.

A 256-cycle conversion cost 6.8 to 7.9 minutes a run in that CI run, where more runs than cores shared the machine, 9.1 minutes for `make convert` alone on a fresh clone (commit 20abe8d, tt, +0.9 V, code 223), and 433 to 482 CPU seconds in the A/B runs of the design notes (Conversion settings). That is over the 6 minutes aimed at. make check took 28.8 minutes on 8 cores and 171.6 CPU minutes in all, against the 30 minutes and 200 CPU minutes aimed at, so the two 20 MHz conversions stay in CI. The model and agree benches' A0 runs take about five minutes each, and a run that stops with a time step too small is run again at another step limit (design notes, A0 run stalled in the comparator's latch), which added one A0 run at slow in that CI run.

## Using the design

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 or later with its venv module and access to PyPI, and `signoff`. `make` installs the measurement package with numpy, scipy, pytest and the klayout module into `build/venv` and runs the measurement code from there.

`signoff` is a required tool. It runs every bench at every corner and holds each figure to the specification, and for the drawn cells it also runs the kit's DRC deck, LVS and extraction. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

Run one typical 256-cycle conversion (+0.9 V differential) on the extracted core:

    make convert

Run the tests (unit tests, the own layout rules, then the whole sign-off of every configuration in `signoff/`), as CI does:

    make check

`make check` builds everything from source first: the leaf cells are netlisted from their xschem schematics, the comparator, the integrator and the core are drawn by their Magic scripts into `build/layout`, and the decimator is synthesised by Yosys to the kit's standard cells and compiled for Icarus.

| configuration | kind | what it holds |
|---|---|---|
| signoff/danpi.toml | models | every row of the specification: the transistor benches with the comparator and the integrator extracted from their layouts and the clock generator as a schematic, the model, the agreement of model and transistors, the logic bench and the OpenROAD flow |
| signoff/danpi_comparator.toml | analog | the drawn comparator alone: DRC, LVS and its decision time extracted |
| signoff/danpi_core.toml | analog | the drawn core (integrator and comparator as placed): DRC, LVS and settling extracted |

The model bench (`python3 -m danpi.model_bench`) simulates the comparator and the integrator at its corner for offset, decision time against overdrive, the noise estimate, A0 from one share and over 110 cycles at both input common modes, settling and the reset, then runs the model for 1024 conversions of 1024 cycles with a -1 dBFS sine near 1 kHz at two seeds and prints the lower SNDR. The agree bench runs both 256-cycle transistor conversions and the model at typical. Other targets run parts on their own:

| target | what it runs |
|---|---|
| `make logic` | the self-checking logic bench around the model, and the reset test on the gate netlist |
| `make flow` | the decimator through the stock OpenROAD flow, timed routed at the slow and fast Liberty corners |
| `make linearity` | the model's code error over the whole input range at 256 and 1024 cycles, recorded in doc/records/linearity.rst |
| `make records` | transistor runs too long for CI, each recorded in doc/records/ |
| `make crossings` | the crossings of the specification's ranges, recorded in doc/crossings.rst |
| `make layout-rules` | the kit's LU.b and wide-line spacing rules, measured on the core by the project's own KLayout scripts in `layout/rules` |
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
