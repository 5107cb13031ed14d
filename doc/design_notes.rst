Design notes
============

Each entry is a failure met while danpi was designed, first on the schematic and then drawn and extracted, with its cause and the fix that went in. Its figures come from single bench runs made while designing (``signoff sim`` on one bench at the corner named, or ngspice decks of the same circuit outside the project), not from the CI run that the README names.

Comparator
----------

Wrong decision at +1 mV
   The first latch had PMOS pull-ups gated by the input stage's ramp nodes and its tail on clk. It resolved before the input stage had built any difference, because the pull-ups release only near VDDA - |Vtp|, above where the ramp nodes sit. The latch now has NMOS devices driven by the ramp nodes in series with its cross-coupled pair, with its outputs precharged high while clk is low.

Offset that followed the previous decision
   At reltol = 1e-4 an offset of ±0.25 to ±0.78 mV appeared, with hysteresis that followed the last decision, because the latch resolved on integration error. The comparator bench runs at reltol = 1e-5, where the offset is 0.8 µV and the hysteresis is gone.

Slow decisions at the slow corner
   With a 0.3u/2u tail, decisions took 4.4 to 4.6 ns at slow. The tail node discharges through the pair during reset and must climb back about 0.5 V on a small current. A 0.5u/1u tail with a wider, shorter 10u/0.3u pair gives 3.2 and 3.4 ns.

Offset sigma from the second stage
   With the ramp-driven NMOS at 1u/0.5u the offset sigma was 2.6 mV, 1.7 mV of it from that pair, because the input stage's gain of 4 to 5 barely divides it. At 2u/1u that pair adds about 1 mV, and 30 samples at tt give 2.42 mV.

Buffer threshold
   A narrow, long NMOS in the output buffer did not pull its switching point much below mid-supply (0.51 V at slow, 0.62 V at tt), and the losing latch output droops to about 0.56 V at slow with a 2 µV input. The schematic states these measured values. The margin is about 50 mV and d still ends correct.

Comparison in a control section
   ``let x = a > b`` wrote a file instead of comparing, because ``>`` is output redirection in ngspice's control language. Benches compare with ``gt`` and ``lt``.

Integrator and clock generator
------------------------------

Top plates at -0.37 V at the end of phase 2
   Long rail switches (L = 1 µm) dumped their channel charge onto floating bottom plates. The rail switches are now minimum size, behind two shared always-on limiter devices that also set the bottom-plate slew.

Dips of -0.19 V at the start of a share
   Slowing the select gates with PMOS-limited ramps spread the edge time by two across corners, so edges slow enough at fast broke the 3 ns limit at slow. The limiter devices set the bottom-plate slew (about 20 µA) instead, and the select gates switch at normal speed.

A0 over cycles of 880 at tt
   The capacitance of the top plate and of the T-switch's middle node (4.6 fF, 18 % of Cs) is reset every cycle, so it leaks the state like Cs without adding signal. The T-switch is 0.3 µm wide, the top switch 0.4 µm, the top-plate wire is estimated at 0.5 fF and Cf was raised to 6.49 pF a half.

Reset residue of 0.61 mV at tt
   A 0.3 µm IP-IN switch gave a 21 ns time constant. At 0.9 µm the residue is 18.5 µV at slow.

Settling read as 103 to 394 ns
   Comparator kickback swung the common mode of IP and IN by up to 0.44 V and left it at -0.27 V after reset, because those nodes had almost no capacitance to ground. Leakage then moved the end value of the long share. A 0.5 pF capacitor from each of IP and IN to VSSA holds the common mode, and the long share now ends near zero state.

Reset pulse at the start of cycle 2
   firstl is transparent during ph1, so its old value could pulse rst as cycle 2 began. The phase-1 reset term is now first AND firstl AND ph1.

Integrator bench too slow
   With chgtol = 1e-18 throughout, the deck took 590 to 730 s a corner, because that tolerance multiplies the time steps about 13 times. The tight tolerance is now in force only from 2.05 clock periods through the long share, and the A0 runs use reltol = 1e-4 (their result moves by under 0.1 % from 1e-3 to 1e-4).

Time step too small at fast
   The A0 runs stopped in the input buffer's internal node at reltol = 1e-3 and vntol = 1e-9. They run at reltol = 1e-4 and vntol = 1e-6.

Phase gap of 1.02 ns at fast
   The delay inverters were 1.2 µm long. At 1.3 µm the gap is 1.15 ns.

Top plates at -0.25 V at the start of cycle 2
   During the idle share the joined bottom plates float, so the T-switch's channel charge lands on a few femtofarads when it opens. ph2 now falls slowly, with a low-threshold copy of it, so the charge leaves through IP. The dip is -0.163 V at fast.

A0 over cycles at fast (open)
   At 85 C an off lv NMOS whose source sits about 0.1 V below VSSA conducts 2 to 7 nA/µm. At fast the integrator bench reads 584 at input common mode VDDA/2 + 0.1 V and 832 at VDDA/2 - 0.1 V (tt and slow read 990 to 1009). One share at fast already loses 0.945e-3 of the state, so everything else may leak only about 21.5 nS across the 13 pF of the integrator. Three attempts are recorded here, and the rows stand in the pending list.

   Attempt 1 (the circuit as built): minimum-length switches sized for the reset. Longer channels leak more in this kit at Vgs = +0.1 V (6.8 nA/µm at 0.13 µm, 94 nA/µm at 0.5 µm), and the on-conductance at slow over the off-conductance at fast is only about 6,300 at 0.13 µm, so sizing alone cannot meet both the reset and the leakage.

   Attempt 2 (a diagnosis in a copy of the design, not adopted): the reset switches were made ideal, the comparator's input pair was replaced by 20 fF, and both together. A0 at fast then read 830, 725 and 921 at the high common mode. Even leak-free reset switches leave the phase-1 switches on IP and IN at -0.08 V, so the common mode itself has to rise.

   Attempt 3 (in a copy of the design, not adopted): the two top-plate switches to VSSA were replaced by one switch joining the top plates in phase 1, and two 49 fF capacitors from IP and IN to a node driven as the inverse of rst lift the common mode by about 0.1 V when the reset ends. The integrator bench then read 955 and 956 at fast, 998 and 999 at tt, 1002 and 1003 at slow, with every other integrator row met, and 4.02 µW in the power bench at tt. The floating top plates need an initial condition in the bench for the operating point at slow. This changes the sampling scheme of the plan (top plates no longer sample at VSS), so it waits for its own review and for conversions at every corner before it goes in.

Crossings
   ``make crossings`` runs the comparator, the integrator and both conversions at slow and hot, fast and hot at low supply, and the two corners that cross transistors against passives (doc/crossings.rst). Every conversion lands within 0.25 % and every comparator and integrator row holds there, but for A0 over cycles at the two fast crossings (628 and 667 at the high input common mode), which is the known miss, and the latest phase edge at slow and hot, 3.40 ns after clk against 3 ns. The long-channel inverters that set the non-overlap gap slow down most when hot at low supply, so the gap reads 2.03 ns there against 1.60 ns at slow. The case is listed in the pending list and not mended yet. The integrator bench, which stopped with a time step too small at fast and 1.08 V in the first cut, runs there now.

Comparator at the integrator's common modes
   The integrator presents IP and IN within about 0.1 V of VSSA. At slow and fast with the inputs at -0.1, 0 and +0.1 V (``make crossings``), the extracted comparator's decision times move by under 3 % and its offset by 10 to 13 % (-0.049 to -0.057 mV at slow, -0.112 to -0.134 mV at fast). Neither moves by a fifth, so the common mode gets no row of its own.

Decimator and conversion benches
--------------------------------

Outputs on the wrong bits
   Read through ``read_slang``, Yosys wrote the ports in another order (first before rst_int), while d_cosim maps ports by position. The decimator is read with ``read_verilog -sv``, which keeps the declared order.

Many top-level modules in Icarus
   Without ``-s``, iverilog makes every unused kit cell a top-level module, and d_cosim takes the first one as the design. The Makefile names the top module. This was caught before it failed.

Conversion deck stopped before time zero
   The operating point of the whole converter did not converge at slow (gmin and source stepping failed, then "timestep too small"). The transient starts with ``uic``, and rst_n holds the loop in reset for three cycles.

Conversion at 11 s a cycle
   With reltol = 1e-4, chgtol = 1e-17 and a 0.5 ns step a conversion would take about 50 minutes. At reltol = 1e-3, chgtol = 1e-16 and a 2 ns step it takes about 18 minutes, and the codes at tt (223 at +0.9 V, 80 at -0.45 V) are the same with ten times tighter tolerances.

Measure lines read as figures
   A ``meas`` line per code bit printed values that were read as figures and could fail. The code is read with vector operations, so no measure can fail.

Conversion time
   A 256-cycle conversion of the first cut cost about 18 CPU minutes at reltol = 1e-3, chgtol = 1e-16, a 2 ns step and trtol 1, which ngspice forces once any XSPICE device is in the circuit. Three quarters of it is PSP evaluation, and every clock edge takes 300 to 400 time steps because the clock generator's gates switch one after another. The settings were chosen by the A/B runs below.

Conversions stopped with a time step too small
   Every looser setting stopped some conversions with "Timestep too small ... cause unrecorded", at a rising clock edge or a few nanoseconds after it, where the comparator decides. Three causes were found. On the schematic, the comparator is exactly symmetric and the reset cycle hands it an exactly zero input, so it stays metastable and the solver stalls there (traced in a 40-cycle run at fast, trtol 1, chgtol 1e-14, which stopped at 0.155 µs with both latch outputs near mid-supply). The extracted comparator has an offset of about -0.1 mV and resolves. With the supplies stepped from zero under ``uic``, two runs stopped at their first time point, so the conversion decks ramp the supplies over 10 ns. The remaining stops follow the bridges' events: changing the bridges' delays only moved them, and a larger trtol, trapezoidal integration or chgtol = 1e-14 brought them back.

Conversion settings (A/B runs)
   Each run is one ``signoff sim`` of a 256-cycle conversion on the extracted comparator and integrator with ramped supplies, made while designing. Eight to fourteen runs shared the eight cores, so the CPU seconds read longer than a run alone. Codes are given as +0.9 V / -0.45 V.

   .. list-table::
      :header-rows: 1

      * - setting
        - tt
        - slow
        - fast
        - CPU s a run
      * - trtol 1, reltol 1e-3, chgtol 1e-16, 2 ns (first cut)
        - 223 / 80
        - 234 / 74
        - 214 / 84
        - 679 to 828
      * - trtol 1, reltol 1e-3, chgtol 1e-15, 10 ns (chosen)
        - 223 / 80
        - 234 / 74
        - 214 / 84
        - 433 to 482
      * - trapezoidal, trtol 1, chgtol 1e-15, 10 ns
        - 223 / stopped at 4.05 µs
        - 234 / 74
        - 214 / not run
        - 340 to 371
      * - xtrtol 7, reltol 1e-3, chgtol 1e-15, 10 ns
        - stopped at 17.8 and 18.9 µs
        - stopped at 24.1 and 19.6 µs
        - not run
        -
      * - xtrtol 7, reltol 1e-3, chgtol 1e-14, 10 ns (supplies stepped)
        - stopped at 22.7 and 9.8 µs
        - stopped at 4.25 µs / 76
        - 216 / stopped at 17.2 µs
        - 135 and 168 (the two that finished)

   The chosen setting gives the codes of the first cut's setting at every corner in about 60 % of its time. On the schematic, before the supplies were ramped, it stopped once in six runs (tt, -0.45 V, at 22.4 µs). At ten times tighter tolerance (reltol 1e-4, chgtol 1e-16, trtol 1, 10 ns) the six conversions gave the same codes again, at 1420 to 1719 CPU seconds each. A conversion still costs more than the 6 CPU minutes aimed at, and the pending list keeps that as ``conversion-cpu``.


Layout and extraction
---------------------

Comparator input ramps loaded unequally
   In the first finger order of the interdigitated pair the drains of the outer fingers faced the dummies, which gave ramp_p about 0.7 fF more to VDDA than ramp_n. The fingers are turned so that each drain faces a drain of the other side and the sources face the dummies. The ramps now match within 0.002 fF.

Comparator offset from the clock strap
   With the clk strap beside the cross-coupled latch wires (about 0.75 fF to each) the extracted offset was 0.2 to 0.4 mV, and moving the strap by 0.08 µm moved it to -2.2 mV, because 0.05 fF of imbalance in clk-to-latch coupling is worth 0.4 mV at tt. The strap sits at x = 19.4 µm and clk reaches the clock inverter over the NMOS row, so no clock metal runs beside the latch. The extracted offset is -0.05, -0.09 and -0.12 mV at slow, tt and fast.

VSSA load on one latch node
   The Metal3 strap that takes the clock inverter's source to VSSA added 0.26 fF to latch_n only. A second VSSA strap at the same distance from latch_p balances it.

Substrate tie under the pSD area rule
   A 0.4 µm substrate tie in the integrator gives a pSD area under 0.25 µm² (pSD.k). The ties are 0.54 µm wide.

IP loaded more than IN
   With the integrator's supply rails only on its south edge, CF2's bottom plate (IP) faced the VDDA rail and IP had 1.6 fF more to VDDA than IN. The rails are mirrored on the north edge.

False A0 and reset residue on the first extraction
   The integrator's control lines ran in parallel at 0.8 µm pitch over 87 µm and coupled 12.8 fF from ph1 into ph2. The rising ph1 lifted the held-low ph2 by 0.12 V, which the bench took for ph2's rise, so a0_share read 0.56 and the reset residue 1.26 mV. VSSA shields between the lines cut the coupling but tripled the line loads. Thin risers 2 µm apart, with ph1d and ph1db nearest the switches and ph2 beside the quiet rst, fix it at a third of that load.

Clock edges late with the drawn loads
   The drawn integrator loads each control line with 8 to 17.5 fF, and the core's route from ph1 to the comparator's clock is about 230 µm. With the schematic's estimates the latest phase edge at slow was 2.65 ns after clk. Extracted, ph1d rose 3.64 ns after clk through its 0.15/0.25 µm PMOS, against 3 ns. The estimated loads of the clock generator now stand only for wiring outside the drawn cells (2 fF a line, 20 fF on ph1 for the core's route), ph1 is driven by a 0.6/1.2 µm inverter, ph1d by a 0.3/0.6 µm inverter behind a 0.3/0.6 µm stage, and ph1db's NMOS is 0.3 µm long. The latest edge is 2.90 ns at slow, the gap is 1.20 ns at fast, and the top plates still stay above -0.132 V at fast, because they dip with the bottom-plate edges and not with the input gates' turn-on.

A0 over cycles lower extracted
   The top plate (1.67 fF, mostly fringe of the Cs plate itself) and the T-switch middle node (0.78 fF) are reset every cycle. Extracted, A0 over cycles at slow is 951 against 1026 on the schematic. Any drawing of this device carries about 1.8 fF a side, so the A0 over cycles budget must count it.

Magic's rules against the kit's deck
   Magic's full DRC flags TopMetal1 wider than 30 µm on the Cf plates (Slt.c) and MIM.e between plate straps in the top cell and contacts inside the device cells. The kit's KLayout deck, which is the one held in CI, exempts MIM plates and passes both.

Own rule scripts
   The KLayout DRC language has no ``minkowski_sum``, so LU.b grows the substrate ties through the underlying region. A first wide-spacing script merged every gap polygon, so short horizontal and vertical gaps meeting at a corner added up past 1 µm and gave false markers on a kit SRAM macro. Gaps are merged by direction and their run measured along it. KLayout exits 0 when it cannot write a report, and writes an empty report when a script fails, so ``layout/rules/check.py`` passes absolute paths, removes old reports first and fails on a missing, empty or unreadable report.

Planted circuit fault no longer reached the simulation
   The planted fault of the first cut lengthened the comparator's tail in its schematic only. Once the comparator is drawn, every configuration simulates its extracted layout, so a schematic-only slip changes nothing that runs and only breaks LVS. The circuit fault now shortens the delay inverters of the clock generator, which stays a schematic, and is caught by the phase gap row.


Model, logic and flow
---------------------

Decision times lost between runs
   The model bench first read the decision times after all six runs, but each ``meas`` result lives in the plot of its own transient, which the next ``reset`` and ``tran`` replace, so every time read as undefined. The offset search also destroys its plots, so the supply could not be read from them either. Each run now prints its figure right after its measure and reads the supply from its own transient.

A0 over 110 cycles stopped at reltol 1e-3
   The A0 runs of the integrator bench use reltol = 1e-4, which over 110 cycles takes about five minutes a run. At 1e-3, 20 cycles at fast and the high input common mode read 595.6 against 596.7 in half the time, so the model's A0 runs were first set to 1e-3. In the first CI run with them, the run at slow and the high common mode stopped at 10.4 µs with a time step too small in the clock generator's clkb, and the run at fast and the low common mode at 7.05 µs in rst_int, so the model bench failed at both corners. The runs are back at 1e-4, with vntol = 1e-6 as in the integrator bench.

A0 run stalled in the comparator's latch
   At reltol = 1e-4 the run at slow and the low common mode then stopped at 4.2 µs in latch_p of a channel's comparator. Both channels took 1 mV with d toggling, so their states swung through the comparator's switching point, and a latch left balanced within a few microvolts stalls the solver. The channels now take -0.9 V and -0.35 V for three shares, which leaves them about 1.6 mV apart, and then -4 mV, which holds both states near +3.6 mV, at least 0.3 mV from the switching point at every decision. Two runs still stopped, at tt and the high common mode at 3.60 µs and at slow and the low common mode at 10.0 µs, in the internal node of a bench buffer, and did so again with minbreak = 1e-12 and with itl4 = 100. With rshunt = 1e12 (1 pS from every node to ground, which takes under 1e-8 of the state a cycle) both ran through and read 930.9 and 950.9, but the run at slow and the high common mode, which had run through without it, then stopped at 9.71 µs in the same buffer. The same run with a 2 ns step limit ran through and read 950.96, against 950.99 from the run without the shunt. The stops follow the time points and not the circuit, so the model bench runs each A0 deck at a 5 ns step limit with the shunt, and a run that stops is run again at 2 ns with the shunt, then at 5 ns with a shunt of 1e15, and prints which attempt gave its figure.

Comparator noise estimate above its budget at fast
   In the CI run of commit 8e210af the noise estimate is 0.40 mV rms at tt and 0.29 mV at slow, but 0.58 mV at fast, against the plan's budget of 0.4 mV. At fast and 85 C the input stage integrates for only 1.58 ns (2.05 ns at tt, 2.82 ns at slow) and its white noise density is higher, and the estimate goes as the density over the root of twice the integration time. The model at fast still gives 59.0 dB, so the sndr row holds and only the 59 dB stretch row is missed there. A longer integration needs more capacitance on the ramp nodes or less tail current, which would slow the decisions at slow and means redrawing the comparator. The case stands in the pending list.

A0 over cycles at fast over 110 cycles
   Over 110 cycles the model bench reads A0 of 567 at fast and the high input common mode and 903 at the low one (CI run of commit 8e210af), below the 601 and 812 of the integrator bench's 16-cycle window at the high common mode and above it at the low one. The two benches differ in window, starting state and input, and the cause of the difference was not traced. The model takes the lower value, and gives 59.0 dB at fast.

Length captured a conversion late
   The logic bench showed that a change of length is captured in cycle 0 from the second synchroniser stage, which took its value at the rising edge that starts cycle N - 1. A change after that edge reaches the conversion after next. The decimator is right to do so (the synchroniser is needed), and the README and the datasheet now say when a change takes effect.
