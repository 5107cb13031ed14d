danpi datasheet
===============

danpi is an incremental delta-sigma ADC channel for microcontroller analog front ends on IHP SG13G2. It converts a differential input to 10 bits at 9.77 kS/s (1024 cycles) or to 8 bits at 39.1 kS/s (256 cycles) from a 10 MHz clock. Its codes are ratiometric to the analog supply, with a full scale of ±VDDA. The loop has no op-amp and no bias current: a passive charge-sharing integrator (25 fF sampling capacitors onto a floating 12.8 pF feedback capacitor, A0 near 1040) feeds a clocked dynamic comparator, and a counter sums the comparator's decisions over one conversion.

.. image:: core_layout.png
   :alt: drawn core of danpi, comparator and integrator

The drawn core (168 × 153 µm) holds the comparator and the integrator's switches and capacitors. The clock generator is a schematic, and the decimator is synthesised to the kit's standard cells.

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

Each row is held by ``signoff run signoff/danpi.toml`` at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). The conversions run on transistors with the comparator and the integrator extracted from their layouts and the decimator's gate netlist in Icarus. SNDR is the model's, with its parameters from block simulations at the same corner.

.. characteristics: written by python3 -m danpi.results from a signoff run; do not edit by hand
.. end of characteristics

Model
-----

The real-number model (``model/danpi_model.sv``) runs with the decimator's RTL in Icarus. Each share moves the integrator state s by (1 - e)(Vref - Vin)/(A0 + 1) and keeps 1 - 1/(A0c + 1) of it, where A0 is measured from one share, A0c over 110 whole cycles with leakage (the lower of the two input common modes), and e is the settling error left at the end of phase 2. The comparator decides on -s - offset + noise, with a decision time that grows by a regeneration time for every e-fold of smaller overdrive. A decision that is not finished when the clock falls leaves d as it was, because the comparator's SR latch holds its last value. Every parameter comes from the model bench's own block simulations at the corner.

The comparator noise is an estimate. ngspice has no periodic noise analysis, so the input stage is held at its integrating point (clk high, the ramp nodes at the voltage where the latch takes over), its input-referred noise density is taken from ``.noise``, and the density is integrated through the boxcar window of the integration time, from the rate of a 1024-cycle conversion up. The latch's own noise is not included.

.. model figures: filled in from the run that the characteristics name

Curves
------

.. image:: model_spectrum.png
   :alt: spectrum of the model at typical, -1 dBFS, 1024 cycles

.. image:: model_linearity.png
   :alt: code error of the model over the input range at typical

The model's code error over the whole input range at 256 and 1024 cycles is recorded by ``make linearity`` in records/linearity.rst. Transistor runs too long for CI (conversions at both input common modes at fast, two conversions back to back, a conversion from charged integrator nodes, conversions at ten times tighter tolerance) are recorded by ``make records`` in records/.

Decimator
---------

The decimator holds 40 flip-flops: a reset synchroniser, a length synchroniser, the captured length, a 10-bit cycle counter, a 10-bit ones counter, the 10-bit output register and valid. It samples d on the falling clock edge and changes rst_int and first on the rising edge. The kit's stock OpenROAD flow takes it to a routed layout with a 20 MHz clock and a 5 % derate (``make flow``), and its logic bench and reset test run by ``make logic``.
