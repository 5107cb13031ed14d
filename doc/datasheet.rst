danpi datasheet
===============

danpi is an incremental delta-sigma ADC channel for microcontroller analog front ends on IHP SG13G2. It converts a differential input to 10 bits at 9.77 kS/s (1024 cycles) or to 8 bits at 39.1 kS/s (256 cycles) from a 10 MHz clock. Its codes are ratiometric to the analog supply, with a full scale of ±VDDA. The loop has no op-amp and no bias current: a passive charge-sharing integrator (25 fF sampling capacitors onto a floating 12.8 pF feedback capacitor, A0 near 1040) feeds a clocked dynamic comparator, and a counter sums the comparator's decisions over one conversion.

.. image:: modulator_layout.png
   :alt: drawn modulator macro of danpi, core above and clock generator below

The analog part is one drawn macro, danpi_modulator (176.9 × 180.4 µm, 0.0319 mm²): the core with the comparator and the integrator's switches and capacitors, and the clock generator below it. Its LEF abstract comes from the same layout, so it places in a digital flow. The decimator is synthesised to the kit's standard cells.

Modulator macro pins
--------------------

.. list-table::
   :header-rows: 1

   * - pin
     - layer, edge
     - direction
     - function
   * - INP, INN
     - Metal3, west
     - analog in
     - differential input
   * - clk
     - Metal2, west
     - in
     - conversion clock
   * - rst_int, first
     - Metal2, west
     - in
     - integrator reset and idle share from the decimator, latched during ph1
   * - d, db
     - Metal2, east
     - out
     - comparator decision and its complement, valid before the falling clock edge
   * - VDDA, VSSA
     - Metal4 straps, west
     - supply
     - analog supply and reference

The macro draws 7.02 µW at tt and 10 MHz on its extracted netlist (power bench of signoff/danpi_modulator.toml).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - INP, INN
     - analog in
     - differential input, full scale ±VDDA, common mode VDDA/2 ± 0.1 V
   * - clk
     - in
     - conversion clock, 10 MHz (20 MHz as a stretch goal)
   * - rst_n
     - in
     - asynchronous reset, active low
   * - length
     - in
     - 0 selects 1024 cycles, 1 selects 256 cycles
   * - code[9:0]
     - out
     - count of ones, right-aligned (8-bit results in code[7:0])
   * - valid
     - out
     - high for one clock cycle when code is new
   * - VDDA, VSSA
     - supply
     - modulator and reference
   * - VDDD, VSSD
     - supply
     - decimator

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDDA and VDDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - input common mode
     - VDDA/2 ± 0.1 V
   * - input source impedance in the benches
     - 1 kOhm on each input
   * - clock
     - 10 MHz, 50 % duty cycle

Transfer function
-----------------

A conversion of N cycles (N = 1024 or 256) gives the code

   code = (N - 1)(1 + Vin/VDDA)/2, rounded, with Vin = V(INP) - V(INN),

so codes run from 0 to N - 1 and never wrap. An input beyond full scale gives the end code. The code is the number of comparator decisions that were 1 over cycles 2 to N - 1 and the first cycle of the next conversion. Comparator offset reaches the input multiplied by about 1 + A0/N, and comparator noise is averaged over the conversion.

Conversion timing
-----------------

The clock's high half is phase 1 and its low half phase 2. In phase 1 the sampling capacitors take the input and the comparator decides on the state left by the previous share. In phase 2 they share their charge with the feedback capacitor, with the rails selected by the last decision on their bottom plates.

.. list-table::
   :header-rows: 1

   * - cycle
     - integrator
     - decimator
   * - 0
     - reset in phase 2
     - samples the last decision of the previous conversion on the falling clock edge, captures length
   * - 1
     - reset again in phase 1, then an idle share with the bottom plates joined
     - loads code and holds valid high for this cycle, ignores this cycle's decision
   * - 2 to N - 1
     - a share with the reference set by the last decision
     - counts the decisions that are 1

While rst_n is low, the integrator is reset in every phase 2. rst_n is released through a two-flop synchroniser, and valid stays low until the first whole conversion after the release. The length pin passes a two-flop synchroniser and is captured in cycle 0. A change of length that is stable before the rising clock edge that starts cycle N - 1 takes effect at the next conversion. A later change takes effect one conversion after that.

Characteristics
---------------

Each row is held by ``signoff run signoff/danpi.toml`` at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). The conversions run on transistors with the comparator, the integrator and the clock generator extracted from their layouts, the kit's buffers from the kit's own layout, and the decimator's gate netlist in Icarus. The phase rows run at -40 C and 85 C at every corner. SNDR is the model's, with its parameters from block simulations at the same corner.

.. characteristics: written by python3 -m danpi.results from a signoff run; do not edit by hand

Figures from the CI run of commit 8ca2499 on a clean clone with an empty HOME (bash .ci/run, 2026-12-25, make check 1664 s on 8 cores, nothing else running) (SIGNOFF OPEN). Source is signoff's netlist column, or the model where the figure is the model's.

.. list-table::
   :header-rows: 1

   * - row
     - conditions
     - limit
     - tt
     - slow
     - fast
     - unit
     - source
     - status
   * - convert_neg
     - -0.45 V differential, 256 cycles, transistors, decimator included, every corner
     - at least -0.5, at most 0.5
     - 0.1225
     - -0.1471
     - -0.0134
     - %
     - configured
     - pass
   * - convert_pos
     - +0.9 V differential, 256 cycles, transistors, decimator included, every corner
     - at least -0.5, at most 0.5
     - -0.049
     - 0.098
     - -0.1693
     - %
     - configured
     - pass
   * - convert_neg_20mhz
     - -0.45 V differential, 256 cycles at 20 MHz, transistors
     - at least -0.5, at most 0.5
     - 0.1225
     - not run
     - not run
     - %
     - configured
     - stretch, met
   * - convert_pos_20mhz
     - +0.9 V differential, 256 cycles at 20 MHz, transistors
     - at least -0.5, at most 0.5
     - -0.049
     - not run
     - not run
     - %
     - configured
     - stretch, met
   * - sndr
     - real-number model with parameters from block simulations at the same corner
     - at least 55
     - 60.44
     - 60.73
     - 59.74
     - dB
     - model
     - pass
   * - agree_neg
     - model code minus transistor code at -0.45 V
     - at least -1, at most 1
     - 0
     - not run
     - not run
     - codes
     - configured
     - pass
   * - agree_pos
     - model code minus transistor code at +0.9 V
     - at least -1, at most 1
     - 0
     - not run
     - not run
     - codes
     - configured
     - pass
   * - power
     - modulator at 10 MHz, clock generation included, from a transient
     - at most 20
     - 7.054
     - not run
     - not run
     - uW
     - configured
     - pass
   * - decision_up
     - clock edge to latched decision, input 1 mV above the offset
     - at most 10
     - 3.185
     - 4.637
     - 2.39
     - ns
     - configured
     - pass
   * - decision_down
     - clock edge to latched decision, input 1 mV below the offset
     - at most 10
     - 3.321
     - 4.876
     - 2.48
     - ns
     - configured
     - pass
   * - offset_nominal
     - extracted comparator's offset without mismatch
     - at least -0.8, at most 0.8
     - -0.0668
     - -0.03677
     - -0.09933
     - mV
     - configured
     - pass
   * - offset_sigma
     - input-referred offset, sigma over fixed-seed mismatch samples
     - at most 4
     - 1.974
     - 1.911
     - 2.152
     - mV
     - configured
     - pass
   * - settle
     - charge sharing to 0.1 % of the step; the specification names the slow corner, the row holds at all three
     - at most 50
     - 9.525
     - 11.57
     - 8.744
     - ns
     - configured
     - pass
   * - a0_share
     - A0 from one share, parasitics included
     - at least 975, at most 1075
     - 1040
     - 1044
     - 1036
     - 
     - configured
     - pass
   * - a0_cycles_hicm
     - A0 over whole cycles with leakage, input common mode VDDA/2 + 0.1 V
     - at least 900
     - 935.8
     - 950.4
     - 594.4
     - 
     - configured
     - fail
   * - a0_cycles_locm
     - A0 over whole cycles with leakage, input common mode VDDA/2 - 0.1 V
     - at least 900
     - 939.7
     - 949.9
     - 808.3
     - 
     - configured
     - fail
   * - reset_residue
     - state left by the reset sequence from 64 mV
     - at most 0.2
     - 0.001317
     - 0.02486
     - 0.0006047
     - mV
     - configured
     - pass
   * - phase_gap
     - shortest non-overlap gap between the phases
     - at least 1
     - 1.37 at temp=-40; 1.786 at temp=85
     - 1.985 at temp=-40; 2.48 at temp=85
     - 1.051 at temp=-40; 1.408 at temp=85
     - ns
     - configured
     - pass
   * - phase_delay
     - longest delay from a clk edge to a phase edge
     - at most 3
     - 2.507 at temp=-40; 3.078 at temp=85
     - 3.874 at temp=-40; 4.514 at temp=85
     - 1.824 at temp=-40; 2.335 at temp=85
     - ns
     - configured
     - fail
   * - flow_setup_slow
     - worst setup slack at the slow library corner, 5 % derate, routed
     - at least 0
     - 13.26
     - not run
     - not run
     - ns
     - configured
     - pass
   * - flow_hold_slow
     - worst hold slack at the slow library corner, 5 % derate, routed
     - at least 0
     - 0.3525
     - not run
     - not run
     - ns
     - configured
     - pass
   * - flow_setup_fast
     - worst setup slack at the fast library corner, 5 % derate, routed
     - at least 0
     - 13.23
     - not run
     - not run
     - ns
     - configured
     - pass
   * - flow_hold_fast
     - worst hold slack at the fast library corner, 5 % derate, routed
     - at least 0
     - 0.1211
     - not run
     - not run
     - ns
     - configured
     - pass
   * - flow_route
     - detailed-routing violations in the final database
     - at most 0
     - 0
     - not run
     - not run
     - 
     - configured
     - pass
   * - logic_bench
     - self-checking bench of conversion control and decimator around the model
     - at most 0
     - 0
     - not run
     - not run
     - 
     - configured
     - pass
   * - logic_reset
     - outputs still unknown after reset, in Icarus
     - at most 0
     - 0
     - not run
     - not run
     - 
     - configured
     - pass

.. end of characteristics

Model
-----

The real-number model (``model/danpi_model.sv``) runs with the decimator's RTL in Icarus. Each share moves the integrator state s by (1 - e)(Vref - Vin)/(A0 + 1) and keeps 1 - 1/(A0c + 1) of it, where A0 is measured from one share, A0c over 110 whole cycles with leakage (the lower of the two input common modes), and e is the settling error left at the end of phase 2. The comparator decides on -s - offset + noise, with a decision time that grows by a regeneration time for every e-fold of smaller overdrive. A decision that is not finished when the clock falls leaves d as it was, because the comparator's SR latch holds its last value. Every parameter comes from the model bench's own block simulations at the corner.

The comparator noise is an estimate. ngspice has no periodic noise analysis, so the input stage is held at its integrating point (clk high, the ramp nodes at the voltage where the latch takes over), its input-referred noise density is taken from ``.noise``, and the density is integrated through the boxcar window of the integration time, from the rate of a 1024-cycle conversion up. The latch's own noise is not included.

The model bench printed these figures in the CI run of commit 8ca2499, with the comparator's matched ramp capacitors, the 1.5 µm input gates and the drawn clock generator in place. A0 over cycles is from a difference of about 1.6 mV between two channels over 110 cycles, and the model takes the lower of the two common modes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - comparator offset, extracted, no mismatch (mV)
     - -0.067
     - -0.037
     - -0.099
   * - decision time at 1 mV, slower sign (ns)
     - 3.32
     - 4.88
     - 2.48
   * - decision time at 30 µV, slower sign (ns)
     - 3.56
     - 5.83
     - 2.65
   * - integration time of the input stage (ns)
     - 2.89
     - 4.01
     - 2.14
   * - comparator noise, estimate (mV rms)
     - 0.27
     - 0.20
     - 0.35
   * - A0 from one share
     - 1040
     - 1044
     - 1036
   * - A0 over 110 cycles, common mode VDDA/2 + 0.1 V
     - 930
     - 951
     - 553
   * - A0 over 110 cycles, common mode VDDA/2 - 0.1 V
     - 940
     - 949
     - 901
   * - SNDR, -1 dBFS, 1024 cycles, seeds 1 and 2 (dB)
     - 60.49, 60.44
     - 60.74, 60.76
     - 59.79, 59.74
   * - code at -0.45 V after a conversion at 1.08 VDDA, 256 cycles (ideal 79.69, 74.38, 84.03)
     - 80
     - 74
     - 84

The noise estimate is within its budget of 0.38 mV at every corner, and the 59 dB stretch goal is met at fast by 0.74 dB. Decisions at slow end up to 5.8 ns after the comparator's clock, which comes 3.42 ns after clk there (4.03 ns at ss and 85 C), so d can change about 9.3 ns after clk for a 30 µV input, and up to 11.6 ns after it with the 7.5 ns decision budget at ss and 85 C, the input delay that the decimator's constraints give d. The model's code error over the whole input range at typical is at most 1.03 codes (0.40 % of span) at 256 cycles and 2.0 codes (0.20 %) at 1024 cycles, at an input of exactly -VDDA (records/linearity.rst, CI run of commit 8b72e16, before the comparator change). Its gain at 1024 cycles is about 0.2 % low, from the leakage that A0 over cycles carries.

Against the transistors at typical the model gave the same codes, 80 at -0.45 V and 223 at +0.9 V (agree bench, CI run of commit 8ca2499, where both conversions ran through at the first step limit).

Curves
------

.. image:: model_spectrum.png
   :alt: spectrum of the model at typical, -1 dBFS, 1024 cycles

.. image:: model_linearity.png
   :alt: code error of the model over the input range at typical

The model's code error over the whole input range at 256 and 1024 cycles is recorded by ``make linearity`` in records/linearity.rst. Transistor runs too long for CI (conversions at both input common modes at fast, two conversions back to back, a conversion from charged integrator nodes, conversions at ten times tighter tolerance) are recorded by ``make records`` in records/.

Decimator
---------

The decimator holds 40 flip-flops: a reset synchroniser, a length synchroniser, the captured length, a 10-bit cycle counter, a 10-bit ones counter, the 10-bit output register and valid. It samples d on the falling clock edge and changes rst_int and first on the rising edge. The kit's stock OpenROAD flow takes it to a routed layout with a 20 MHz clock and a 5 % derate (``make flow``). d is constrained to change up to 11.6 ns after the rising edge. In the CI run of commit 8ca2499 the worst setup slack was 13.26 ns at the slow Liberty corner and 13.23 ns at the fast one, the worst hold slack 0.35 ns and 0.12 ns, with no routing violation. The logic bench around the model (13 cases, both lengths, length changed mid-conversion and on the edges of cycle 0, rst_n asserted mid-conversion, conversions back to back, inputs beyond full scale) found no failure, and the reset test on the gate netlist found no unknown output (``make logic``).
