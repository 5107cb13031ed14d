# danpi

danpi is an incremental delta-sigma ADC channel for microcontroller analog front ends on IHP SG13G2. It converts a differential input to 10 bits at 9.77 kS/s (1024 cycles) or 8 bits at 39.1 kS/s (256 cycles) from a 10 MHz clock, with codes ratiometric to the supply (full scale ±VDDA). Its integrator is a passive charge-sharing network: a 25 fF sampling capacitor on each side dumps its charge onto a floating 12.8 pF feedback capacitor, which puts the integrator's pole where an active integrator of gain A0 = 1024 would put it. The loop therefore holds no op-amp and no bias current. A clocked dynamic comparator reads the integrator directly, and a counter sums its decisions over one conversion.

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
| length | in | 0 selects 1024 cycles, 1 selects 256 cycles, taken at the start of each conversion |
| code[9:0] | out | count of ones, right-aligned (8-bit results in code[7:0]) |
| valid | out | high for one clock cycle when code is new |
| VDDA, VSSA | supply | modulator and reference |
| VDDD, VSSD | supply | decimator |

The ideal code of a conversion of N cycles is (N - 1)(1 + Vin/VDDA)/2, where Vin = V(INP) - V(INN).

## Results

<!-- results table: written by python3 -m danpi.results from a signoff run; do not edit by hand -->
No sign-off run has been recorded yet.
<!-- end of results table -->

## Using the design

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Python 3.10 or later, and `signoff`.

`signoff` is a required tool. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

Run one typical 256-cycle conversion (+0.9 V differential):

    make convert

Run the tests (unit tests, then the whole sign-off), as CI does:

    make check

`make check` builds everything from source first: the leaf cells are netlisted from their xschem schematics and the decimator is synthesised by Yosys to the kit's standard cells and compiled for Icarus.

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (danpi_integrator, danpi_comparator, danpi_clkgen) |
| spice/ | hand-written levels above them (danpi_modulator, danpi) |
| rtl/ | the decimator in SystemVerilog and its synthesis script |
| benches/ | ngspice testbenches |
| python/danpi/ | measurement code, with its tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
