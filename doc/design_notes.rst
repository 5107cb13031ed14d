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

Integration too short at fast
   The noise estimate was 0.58 mV rms at fast against a budget of 0.38 mV, because the input stage integrated for only 1.58 ns there. A PMOS capacitor (1.5/1 µm, gate on the ramp node, diffusions and well on VDDA) now sits on each ramp node, placed in each half of the mirrored layout, so both ramps see the same wiring (1.117 and 1.118 fF extracted to VDDA). It stays inverted while the ramp climbs to the trip point (18.4 fF at tt, 16.9 fF at slow, 18.9 fF at fast), so it adds least where decisions are slowest. The integration lasts 2.89, 4.01 and 2.14 ns at tt, slow and fast, and the latch takes over lower on the ramp (0.39 V against 0.45 V at fast), so the noise falls further than the root of the time: 0.27, 0.20 and 0.35 mV. A 1 µm wide capacitor gave 0.376 mV at fast on the schematic, too close to the budget. The decision at 1 mV takes 3.32, 4.88 and 2.48 ns (slower sign) and at 30 µV 5.83 ns at slow. The offset is -0.067, -0.037 and -0.099 mV, its sigma over 30 samples 1.97, 1.91 and 2.15 mV, and the model gives 60.44, 60.74 and 59.75 dB. Figures from ``signoff sim`` runs at commit 5f8e0ca (run folders build/try/comparator-model-tt, -slow, -fast and build/try/comparator-bench3-tt, -slow, -fast).

Offset search stalled with the ramp capacitors
   With the capacitors in, one of the 30 mismatch samples at slow stopped with "timestep too small" at node ip, 6 ns after the clock, with the input 1 µV from that sample's offset. rshunt = 1e12 only moved the stop to another sample at slow and one at fast, and moved the decision time by 30 ps. The fixture had 40 fF from each input to ground, where the integrator has 0.5 pF (CCP, CCN) and 12.98 pF across. With those values every sample at every corner runs through, and the decision times move by under 1 %.

Wrong loop decisions in the power bench
   The power bench ran the closed loop at reltol = 1e-4. With the ramp capacitors it decided wrongly twice in 30 cycles at tt, at states of +0.89 and +0.77 mV, each time repeating the previous decision, so loop_state read 2.03 mV (1.06 mV before) and the power 6.39 µW. The same deck at reltol = 1e-5 decides every cycle correctly, and reads 1.05 mV and 5.87 µW (5.42 µW without the capacitors), in 80 s instead of 50 s. This is the integration error of "Offset that followed the previous decision", now larger because the ramps are slower. The power bench now runs at 1e-5 (runs build/try/comparator-power-tt and build/try/comparator-power-debug5-tt).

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

Input gates off at mid supply at slow
   The first conversion sweep (run on a working state of the design before this fix, not kept as a commit, and interrupted after 33 of its 47 points) read 121 at -0.09 V and 122 at -0.0832 V at slow, against 116.88 and 117.68, while every other point landed within 0.72 code. The decisions of the -0.09 V run, read from the latched d, settle into a pattern of 0.476 ones against 0.458, so the loop saw about -0.05 V. The input transmission gates were 0.15/0.13 µm. At ss, 1.08 V, -40 C, with both sides at 0.54 V, such a gate conducts 1.85 MΩ (114 kΩ at 0.45 V, 7.8 kΩ at 0.2 V), a time constant of 46 ns with Cs against a ph1d of about 45 ns, so the sample kept part of the reference level of the phase before and the loop locked toward alternate decisions. On the schematic integrator the same conversion read 120 with 0.15 µm gates and 117 with 1.5 µm gates (``signoff sim`` of the sweep deck at slow, made while designing). The four input gates are now 1.5 µm wide, which puts 185 kΩ at mid supply. Their charge is sampled on the bottom plates after the top plates have opened, so to first order it does not reach the integrator. The rows of the integrator bench and the conversions were run again with them.

Clock generator bench stopped at slow and -40 C
   The clock generator's own bench stopped at ss, 1.08 V, -40 C with "Timestep too small ... trouble with node rst_int" 6 ns after a rising clock edge, at a 0.5 ns step limit. At reltol 1e-5 or at a 0.25 ns step limit it runs through (edge delay 2.92 and 2.92 ns). The bench now runs at 0.25 ns, in about 18 s a run.

Phase gap under 1 ns at fast and -40 C on the schematic
   Run at both ends of the temperature range, the phase_gap row reads 0.90 ns at ff, 1.32 V, -40 C, and the phase_delay row 3.42 ns at ss, 1.08 V, 85 C (2.92 ns at -40 C). The delays of the rising side split as follows at ss, 85 C and at ff, -40 C: clk to the fall of ph2 0.58 and 0.23 ns, ph2 to ph2d 0.39 and 0.14 ns, the long-channel delay pair 1.60 and 0.73 ns, the NOR 0.11 and 0.04 ns, the ph1 driver 0.38 and 0.15 ns, ph1 to ph1d 0.35 and 0.13 ns. Every part spreads by 2.2 to 2.8 times between these two points, so a gap of 1 ns at ff and -40 C puts at least 2.2 ns of gap and about 1.3 ns of the other stages into the slow edge. Three variants were simulated on the schematic (``signoff sim`` of the clock generator bench on copies of the netlist, made while designing) and none was adopted:

   .. list-table::
      :header-rows: 1

      * - variant
        - gap at ff, -40 C
        - latest edge at ss, 85 C
      * - as built
        - 0.90 ns
        - 3.42 ns
      * - every driver stage twice as wide
        - 0.95 ns
        - 3.46 ns
      * - delay pairs replaced by an rppd resistor (64 µm) into a 40 fF MIM capacitor
        - 1.19 ns
        - 3.58 ns
      * - as the last, each phase driven by its NOR directly (two stages fewer), 48 µm resistor
        - 0.95 ns
        - 3.30 ns

   Wider drivers add as much load as they remove. The RC delay spreads by 1.73 times against 2.18, but the rest of the path still spreads by 2.5 times, and ph2 falls through the weak NMOS that keeps the T-switches' channel charge off the top plates (0.54 ns at ss, 85 C), which cannot be made faster without a new review of the sampling. Drawn, the wiring lifts the gap at ff and -40 C to 1.05 ns, and the latest edge stays above 3 ns at slow (see the next entries).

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


Stops at the rising clock edge at other inputs
   A 256-cycle conversion at -0.1 V and tt stopped with "Timestep too small; time = 6.5e-07, timestep = 1.25e-20: cause unrecorded", at the clock edge that starts cycle 2. It was traced in 7.2-cycle windows of the sweep deck with the loop's nodes saved, made while designing. At 650 ns the circuit is idle: clk is low, ph2 is high at the end of the idle share, the comparator is in precharge with both latch nodes at 1.2 V, d and the clock generator's latches sit at their rails, and only the floating joined bottom plates and inner stack nodes lie between the rails, as in every cycle. The failing step is the first one after the clock source's breakpoint. With ``set ngdebug`` ngspice reports a NaN solution at every trial step down to 1e-19 s, and a NaN names no node, hence "cause unrecorded". An iteration limit of 100 (itl4) does not help. The stop comes and goes with the input: 7 of 21 runs between -0.0998 and -0.1001 V stopped, and none of 16 runs spread from -0.5 to +0.3 V. The state left by the idle share lies 6 to 7 µV from the comparator's switching point there (89.25 µV, at -0.09258 V), but the comparator's input pair is off until ph1 rises about 2 ns later, so the comparator plays no part. With the decimator replaced by sources that give the same rst_int and first, so that no XSPICE device is left and trtol stays at 1, none of 16 runs in the same band stopped. The stop is therefore the simulator's own, tied to the mixed-signal devices, and the circuit was not changed. At slow the same stop was met once, at -0.1240 V.

Stop during a balanced decision
   At -0.092578125 V and tt the state after the idle share lies within 0.1 µV of the comparator's switching point, and the run stopped at 654.335 ns, 2.3 ns after ph1 rose, with the same NaN. latch_p and latch_n had fallen together to 0.660 and 0.648 V and were parting, d still held 1.2 V, and ph1 stays high until about 700 ns. Without XSPICE devices, a bisection of the input down to 0.1 nV of state gave decisions of at most 2.6 ns (2.45 ns far from the switching point) and never stopped. In 54 windows at tt, d lay within 4.5 mV of a rail when ph1 fell. The circuit resolves, and the stop is the simulator's.

Latch held at mid-supply by the integration method
   In two windows at slow, with the state within a few tens of nanovolts of the switching point, latch_p and latch_n settled at 0.550 V and stayed there until ph1 fell 44 ns later. The comparator then made no decision, and d kept its previous value. Their difference changed sign at every time step (+1.4, -2.6, +2.9, -3.0 mV) and shrank as the steps grew from 1 to 7 ns. This is how Gear integration treats an unstable mode whose time constant is well below the step: the latch regenerates with about 0.23 ns at slow (from the decision times of the bisection), so steps above about 0.5 ns damp it instead. A real latch leaves the balance within a few nanoseconds, so this is not a circuit failure, but a noiseless deck can show a missing decision at an input that balances the latch. Neither d nor a latch of the clock generator was near mid-supply when ph1 fell.

Step limit of the conversion decks (A/B runs)
   A 5 ns step limit in place of 10 ns removed every stop of the windows above: none of 16 runs in the band around -0.1 V at tt, none of 26 runs of a bisection down to 0.1 nV of state at the switching point, and none of 16 runs around -0.124 V at slow. Whole 256-cycle conversions at tt, each one ``signoff sim`` while other runs shared the machine:

   .. list-table::
      :header-rows: 1

      * - input
        - 10 ns limit (as locked)
        - 5 ns limit
      * - +0.9 V
        - 223, 324 CPU s
        - 223, 329 CPU s
      * - -0.1 V
        - stopped at 0.65 µs
        - 117 (ideal 116.88), 322 CPU s
      * - -0.092578125 V
        - stopped at 0.654 µs in a 7.2-cycle window
        - 118 (ideal 117.66), 329 CPU s

   The limit is tighter and costs under 2 % of CPU time, but it changes the time points of the whole run, and the cause of the NaN is not known, so it may move stops to other inputs rather than remove them. The conversion decks now run at the 5 ns limit, and ``make sweep`` (doc/records/sweep.rst) runs them at every corner over full scale.

Stops during the comparator's decision at reltol 1e-3
   With the drawn clock generator and the 1.5 µm input gates, three of the fifteen 256-cycle conversions at tt stopped with "Timestep too small ... cause unrecorded" at reltol 1e-3 and the 5 ns limit, at -0.0833, +0.25 and +0.995 of full scale, at 15.9553, 16.0553 and 22.2553 µs, each about 5.3 ns after a rising clock edge (the clock rises at 50 ns + n·100 ns; an earlier version of this note said falling), and the agree bench's conversion at -0.45 V stopped at 4.6553 µs in a CI run of a working state before commit d873bbc. The sweep of commit ddc937e (doc/records/sweep_reltol_1e-3.rst) stopped at the same three points at the same times, so the stops repeat exactly. None of the fifteen points at slow or at fast stopped, nor either 1024-cycle conversion, and each stopped point ran through both at ten times tighter tolerance and with its input moved by 10 µV, with codes 117, 159 and 254 each time.

   The +0.25 point was traced with ngspice on the deck of ``signoff sim benches/records.toml convert_sweep --corner tt --at vin=0.3`` with the loop's nodes saved (made while designing), which stopped at 16.0553 µs again. ph1 had risen about 2.5 ns before and stays high for another 45 ns. At the last accepted point, 5.32 ns after the clock edge, the comparator's latch_p and latch_n were falling together through 0.78 and 0.82 V, with time steps of 0.12 to 0.15 ns; its ramps stood at 0.42 V, d and db at their rails, and every latch of the clock generator (dl, firstl, rstl and their three latch nodes) at its rail. In the 155 earlier cycles of the same run the latch nodes crossed 0.6 V 5.49 to 5.93 ns after the clock edge, so the run stops in the middle of an ordinary decision, not at a balance. Neither d nor a latch of the clock generator is near mid-supply when ph1 falls, so the circuit was not changed.

   trtol cannot be set below 1 (xtrtol takes an integer: 0.5 became 0, and the run stopped at its first step). At reltol 5e-4, with nothing else changed, the three stopped decks ran through with codes 117, 159 and 254 in 419 to 432 CPU s, against 360 to 370 s for the points of the same sweep that ran through at 1e-3 (ngspice on the three decks, made while designing, while the sweep shared the machine). The conversion decks now run at reltol 5e-4, and their tight variants at 5e-5. The recorded conversion at +0.9 V, fast and the low input common mode, which stopped at 17.05 µs at 1e-3, reads 214 at 5e-4 (doc/records/common_mode_low_pos.rst).

   In the sweep at 5e-4 (doc/records/sweep.rst, run on commit ddc937e with this change not yet committed) all 47 conversions ran through, each with the code it gave at 1e-3 where that ran through, within 0.705 code of ideal (0.625 code at 256 cycles). A 256-cycle run took 382 to 496 CPU s, against 310 to 392 s in the sweep at 1e-3, and the two 1024-cycle runs 1747 and 1953 s against 1381 and 1513 s; for part of the run ten conversions shared the eight cores. The cause of the NaN was not found; at the tighter tolerance no point of the sweep met it.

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

Clock edges 2 ns late in the first drawn clock generator
   The first drawing of the clock generator (a working state, not kept as a commit) put each phase's whole chain in one row and every net that leaves a chain on M3 tracks 0.42 µm apart in the channel between the two rows. The latest edge at slow and 85 C came 5.35 ns after clk, against 3.41 ns on the schematic (runs build/try/clkgen/r1-slow-85 and build/try/clkgen/sch-slow-85). ph1b, which the 0.3/0.15 µm first inverter drives to the three latches, carried 18 fF, 7 fF of it to the ph1 track beside it, which switches the other way, and the weak outputs of the delay pairs (fb1, fb2) each crossed the channel. Each row now holds one phase's NOR and first two inverters with the other phase's last two inverters and delay pair, so the delay outputs stay inside the row and the rows meet through ph1 and ph2 only. ph1b runs on its own M3 line over the upper row's N devices (5.6 fF), the tracks are 0.8 µm apart, and the reset gate sits beside the phase generator, which shortens ph2 by 23 µm.

Latest edge above 2.7 ns with the drawn clock generator (open)
   With the clock generator drawn and extracted (a working state with the integrator's wider input gates, not kept as a commit), the clock generator bench reads the latest edge and the gap as follows (runs build/try/clkgen/merged-CORNER-TEMP):

   .. list-table::
      :header-rows: 1

      * - corner
        - edge_delay_ns
        - gap_ns
      * - ss, 1.08 V, 85 C
        - 4.51
        - 2.48
      * - ss, 1.08 V, -40 C
        - 3.87
        - 1.99
      * - ff, 1.32 V, 85 C
        - 2.33
        - 1.41
      * - ff, 1.32 V, -40 C
        - 1.82
        - 1.05

   The schematic already misses 2.7 ns at slow (3.42 ns at 85 C, see "Phase gap under 1 ns at fast and -40 C on the schematic"). The drawn cell's wiring adds about 1.4 ns at slow and 85 C. The deck of a run on a working state of the drawn cell, not kept as a commit (build/try/clkgen/final-slow-85, 4.49 ns), rerun by ngspice with every wiring capacitance of the clock generator removed, reads 3.13 ns (build/try/clkgen/exp/f_none, and 4.49 ns for the unchanged copy). Removing the wiring of one group of nets at a time gives back 0.47 ns for the four delay-pair nodes (fb1a, fb1, fb2a, fb2, 1.1 to 1.3 fF each), 0.29 ns for the six other inner nodes of the chains (about 1 fF each), 0.25 ns for ph2 (7.4 fF), 0.23 ns for ph2d (11.3 fF) and 0.15 ns for ph1 (14.5 fF). Most of the loss is the 1 fF that any drawn node carries on the weak delay pair, and the same wiring lifts the gap at ff and -40 C from 0.90 to 1.05 ns. Meeting 2.7 ns needs a change of the circuit, such as a shorter delay pair that counts the wiring's own delay, within what the gap at fast allows.

Magic's rules against the kit's deck
   Magic's full DRC flags TopMetal1 wider than 30 µm on the Cf plates (Slt.c) and MIM.e between plate straps in the top cell and contacts inside the device cells. The kit's KLayout deck, which is the one held in CI, exempts MIM plates and passes both.

Own rule scripts
   The KLayout DRC language has no ``minkowski_sum``, so LU.b grows the substrate ties through the underlying region. A first wide-spacing script merged every gap polygon, so short horizontal and vertical gaps meeting at a corner added up past 1 µm and gave false markers on a kit SRAM macro. Gaps are merged by direction and their run measured along it. KLayout exits 0 when it cannot write a report, and writes an empty report when a script fails, so ``layout/rules/check.py`` passes absolute paths, removes old reports first and fails on a missing, empty or unreadable report.

Planted circuit fault no longer reached the simulation
   The planted fault of the first cut lengthened the comparator's tail in its schematic only. Once the comparator is drawn, every configuration simulates its extracted layout, so a schematic-only slip changes nothing that runs and only breaks LVS. The circuit fault now shortens the delay inverters of the clock generator and is caught by the phase gap row. Since the clock generator is drawn as well, the fault changes its layout script's device table together with its schematic (0.21 ns of gap at ff, -40 C, run build/try/clkgen/fault-fast--40).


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

Agree bench's conversion stopped in CI
   In a CI run of a working state before commit d873bbc (not kept as a commit) the agree bench's transistor conversion at -0.45 V and tt stopped at 4.655 µs with "Timestep too small ... cause unrecorded", and both agreement rows went unmeasured. The same deck run by ``signoff sim`` as convert_neg gave code 80 on that state, but the agree bench composes it with the kit's standard-cell netlist around signoff's header, so its time points differ. The stopped deck at a 2.5 ns step limit gave 80 in 461 CPU s (ngspice on the CI run's own deck, made while designing). The agree bench now runs a conversion that stops once more at 2.5 ns, as the model bench does for its A0 runs, and prints which attempt gave the code.

Length captured a conversion late
   The logic bench showed that a change of length is captured in cycle 0 from the second synchroniser stage, which took its value at the rising edge that starts cycle N - 1. A change after that edge reaches the conversion after next. The decimator is right to do so (the synchroniser is needed), and the README and the datasheet now say when a change takes effect.
