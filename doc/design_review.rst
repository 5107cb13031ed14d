Design review
=============

The plan of danpi was read by reviewers who had no part in it, working concrete cases by hand and with a behavioural model of the loop. The plan was fixed for each finding, and no requirement was eased. A second reading of the plan and the specification added cases 12 to 15. A review of a proposed common-mode lift of the integrator, which is not adopted, added cases 16 to 18. A review of the plan's steps beyond the specification (the drawn modulator, the comparator's noise at fast, conversions at any input and a fine decimation mode), checked with a loop model and with no circuit simulated, added cases 19 to 23. The table keeps each failing case with the test or run that now covers it. Where that test is not built or not met, the case stands in ``signoff/pending`` under the key given.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Read the other way round (d = 1 when IP > IN), the loop is positive feedback. At +0.9 V and tt the state runs away and the code is 0 instead of 223.1.
     - serious
     - d = 1 answers V(IN) > V(IP), so IN is the non-inverting input.
     - The comparator bench prints ``sign_up`` and ``sign_down`` from inputs 1 mV either side of the offset, so a swapped pair reads 0. The power bench runs the modulator closed loop for 42 cycles and prints ``loop_state_max_mv``, which stays near one share (about 1.2 mV) only with the right sign.
   * - 2
     - With the comparator fired on clk's rising edge, ph2d can still be high for 3 ns at slow. A decision that changes d then swaps the rails before the share ends, and 0.5 fC lost per event fails convert_neg.
     - serious
     - The comparator is clocked by ph1, which follows the fall of ph2d. d, first and rst_int are latched in danpi_clkgen while ph1 is high.
     - The integrator bench prints ``select_margin_ns``, the shortest time from the fall of ph2d to a change of any latched select, held to 0.3 ns by a row of the project's own configuration. Every conversion deck writes the latched selects and ph2d over the whole conversion, and its post script prints the same margin over every cycle (``select_margin_ns``, not a row).
   * - 3
     - At fast and +0.9 V the negative bottom plate falls by 1.1 V. With a top path no stronger than the input path its top plate reaches about -0.55 V, and the off ph2 switch drains IN during the decision.
     - serious
     - Top switches close and open first. The top path has at most 1/12 of the bottom path's resistance, or the bottom edge is slowed to 12 time constants (case 14). ph2 is a T-switch held at VSS in phase 1.
     - The integrator bench prints ``top_min_p_v`` and ``top_min_n_v`` at ±0.9 V and the high input common mode over both decisions, held to -0.2 V by a goal of the project's own configuration.
   * - 4
     - Measured across Cs, a 2 % charge loss moves the settled value by only 0.002 %. The 1 mV band equals the default reltol times the signal, and the default chgtol is 40 % of one share.
     - serious
     - settle_ns is taken on V(IP) - V(IN) against a share ten times longer, with reltol at most 1e-5 and chgtol at most 1e-18 in that deck. Conversion codes must not move at ten times tighter tolerance.
     - Unit tests of ``danpi.settle`` (an exponential reads 6.9 time constants, a planted 2 % loss is caught, a garbled waveform fails). Both conversions gave the same codes at every corner with ten times tighter tolerances (223 and 80 at tt, 234 and 74 at slow, 214 and 84 at fast; single runs outside CI while designing, design notes, Conversion settings). The conversions at ten times tighter tolerance are recorded by ``make records`` (doc/records/tight_neg.rst and tight_pos.rst). The model bench measures A0 over cycles at reltol 1e-3 against the integrator bench's 1e-4 (595.6 against 596.7 over 20 cycles at fast, design notes). A second run of the whole integrator deck at another tolerance is not made (key ``review-tolerance-runs``).
   * - 5
     - After an 8 % overload the state is -64 mV. A 1 kOhm reset switch leaves enough for the next -0.45 V conversion to read 84 (+1.7 %). A conversion after power-up or after rst_n mid-conversion starts from any charge, and a false valid can follow the release.
     - serious
     - rst_n asserts rst_int asynchronously. The integrator is reset in phase 2 of cycle 0 and in phase 1 of cycle 1, clearing 64 mV to 0.2 mV at slow. rst_n is released through a two-flop synchroniser and valid waits for a whole conversion.
     - The integrator bench prints ``reset_residue_mv`` from a 64 mV start, and the planted fault ``integrator_reset_width`` (a reset switch drawn at minimum width) must fail that row. The conversion decks release rst_n in the middle of a cycle. ``make records`` runs conversions at slow from IP and IN charged to ±0.3 V and ±32 mV (doc/records/charged_high.rst and charged_low.rst). The logic bench asserts rst_n mid-conversion and releases it mid-cycle, and the model bench prints an overload conversion followed by -0.45 V (``after_overload_error_codes``).
   * - 6
     - rst_int and first changing in the tail of phase 2 let the idle share end on the rails of the cycle-1 decision, which raises the worst sweep error at tt from 0.86 to 1.11 codes.
     - minor
     - The same ph1 latches as finding 2.
     - Two conversions back to back in one deck, both codes printed, recorded by ``make records`` (doc/records/back_to_back.rst). The logic bench runs conversions back to back around the model.
   * - 7
     - Off switches leak the held state at fast and 85 C. A conductance of about 1.3 µS per node (1 % a cycle) moves +0.9 V at fast from 214 to 213, and A0 from one share does not show it.
     - serious above about 40 nA a node
     - A0 is measured over whole cycles, at least 900 at every corner, and the model takes that A0.
     - The integrator bench prints ``a0_cycles_hicm`` and ``a0_cycles_locm`` at every corner, measured with the reference active as in case 12.
   * - 8
     - length read live: switching to 256 at cycle 600 of a 1024-cycle conversion reports 127 where 159 is right, and flags it valid.
     - minor
     - length is synchronised and captured once per conversion in cycle 0.
     - The decimator captures length in cycle 0. The logic bench changes length mid-conversion and on both edges of cycle 0 and checks every code and valid pulse, and the planted fault ``decimator_length_live`` (length read live) must fail it.
   * - 9
     - Ten transistor conversions and faults on conversion rows put CI at about 36 minutes against 30.
     - serious
     - Circuit faults aim only at short rows, a 16-cycle slice is timed first, no .tran step limit below 0.2 ns, each bench's time limit is twice its measured run, and the 20 MHz pair can move to a make target.
     - The CPU table in the README, from the timed CI run it names.
   * - 10
     - An offset of ±1 mV is not enough once the other errors are added: at tt, -0.45 V and A0 = 1150, +0.9 mV gives 81 against 79.69 (+0.52 %).
     - minor
     - Total systematic offset ±0.8 mV: ±0.5 mV on the schematic and ±0.3 mV for the layout.
     - The comparator bench prints the nominal ``offset_mv`` at three corners, and the row ``offset_nominal`` of the project's own configuration holds the extracted comparator to ±0.8 mV at every corner.
   * - 11
     - At 1.08 V, A0 = 1150 and 0.5 mV rms noise the 59 dB stretch has no margin.
     - minor
     - Noise budget 0.4 mV rms, A0 975 to 1075.
     - The model bench runs two seeds at every corner and prints both SNDRs and the lower as ``sndr_db``.
   * - 12
     - A0 measured with the reference idled by the joined bottom plates leaves IP and IN near 0 V whatever the input common mode. At fast, 85 C and common mode VDDA/2 + 0.1 V the nodes really sit near -0.1 V, where the off switches leak about 12 times more, so an A0 of 900 may really be about 390. Holding first high also resets the integrator every phase 1.
     - serious
     - Leakage is measured with the reference active, as the decay of the difference between two starting states under the same d sequence, at input common mode VDDA/2 ± 0.1 V.
     - The integrator bench's ``a0_cycles_hicm`` and ``a0_cycles_locm``, and the model bench's A0 over 110 cycles at both common modes. Conversions at fast at both common-mode limits are recorded by ``make records`` (doc/records/common_mode_*.rst). The one at +0.9 V and the low common mode stopped with a time step too small at the conversion decks' earlier reltol of 1e-3 (doc/records/common_mode_low_pos_reltol_1e-3.rst); at their present 5e-4 it reads 214 (doc/records/common_mode_low_pos.rst), the code it gave at ten times tighter tolerance. The other records were made at 1e-3 and have not been run again.
   * - 13
     - The extracted comparator is bound on two figures and the drawn core is the comparator with the integrator's switches and capacitors. Cells checked apart pass even when the core swaps IP and IN between them, which makes the drawn loop positive feedback.
     - serious
     - An analog configuration for the assembled core, with DRC, LVS and an extracted loop-polarity check, and decision times, offset sigma and settling held on extracted netlists.
     - The configuration signoff/danpi_core.toml runs DRC and LVS on the core as drawn, with both cells placed and wired, and simulates its extracted netlist in the integrator bench. The planted fault ``core_swapped_inputs`` crosses IP and IN between the blocks and must fail LVS there. Every figure of signoff/danpi.toml runs on the extracted comparator and integrator.
   * - 14
     - A top path at a quarter of the bottom path's resistance puts a fifth of a 1.21 V bottom-plate step on the top plate: -0.24 V at VDDA = 1.32 V, common mode 0.76 V and +0.9 V, on top of the -0.1 V the node already sits at.
     - serious
     - The top path has at most 1/12 of the bottom path's resistance, or the bottom edge takes at least 12 time constants, and -0.2 V is a row at the worst input and common mode.
     - As finding 3: ``top_min_p_v`` and ``top_min_n_v`` with their goal.
   * - 15
     - No run covers fast and hot at low supply (ff, 85 C, 1.08 V), where leakage is high and full scale smallest. A fixed input error of 0.45 % at 1.32 V becomes 0.55 % there.
     - serious
     - ff, 85 C, 1.08 V joins the crossing runs of every block, with a 256-cycle conversion.
     - ``make crossings`` runs the comparator, the integrator and both 256-cycle conversions at ff, 85 C and 1.08 V, and at the other crossings, once outside CI. The runs are recorded in doc/crossings.rst.
   * - 16
     - The proposed lift replaces the top plates' switches to VSSA by one switch that joins them in phase 1 and raises the integrator common mode by about 0.1 V when the reset ends. The T-switch middle node (about 0.7 fF) is reset to VSSA every phase 1 and rejoins IP in phase 2, against about 0.56 pF a node, so 1.25e-3 of the lift is lost a cycle: 0.104 V after reset falls to 0.076 V at cycle 256 and 0.029 V at cycle 1023, and switch charge piles up 41 times more than in the circuit as built.
     - serious
     - Not adopted. A lift would need a common-mode restore every cycle (tens of fF, the differential signal untouched), shown first by 1024-cycle transistor conversions at fast and slow and both input common modes, printing the common mode every 64 cycles.
     - The circuit as built samples its top plates at VSSA, so the case does not arise. The attempt is recorded in the design notes (A0 over cycles at fast, attempt 3).
   * - 17
     - A 16-cycle window cannot show A0 over a long conversion. At A0 = 955 a 2 mV state decays by 33.5 µV in 16 cycles, and the whole margin to 900 is 2 µV, the size of reltol times the signal plus vntol and of the kickback of 16 decisions. The slope as built (584 at the high input common mode, 832 at the low one, fast) puts the end of a 1024-cycle conversion below 900.
     - serious
     - The model takes the worst A0 measured over at least 100 cycles at the common mode that the conversion reaches.
     - The model bench measures A0 from a difference of state of about 1.6 mV between two channels (both near +3.6 mV, away from the comparator's switching point) over 110 cycles at both input common modes and every corner, and the model takes the lower. The integrator bench keeps its 16-cycle window for its own rows.
   * - 18
     - With the lift, floating top plates need an initial condition in every deck: at slow the operating point fails without one, in the conversion, power and agreement decks as well as the integrator bench.
     - minor
     - Applies only if the lift is adopted.
     - Not adopted, so nothing covers it. Every deck runs at slow in CI.
   * - 19
     - The fine decimation mode's figures were optimistic. A loop model with the leakage as measured and the comparator's noise as built gives 58.2 to 58.8 dB at 256 cycles and 68.6 to 69.3 dB at 1024 cycles at fast, under the budgets of 60 and 70 dB, and 60.6 to 61.5 dB at 256 cycles at tt. A derivation of the ideal fine code without the sum of the integrator states comes out 2/K too steep.
     - serious
     - Budgets rebuilt with the measured leakage and a comparator noise of 0.38 mV (61.4 and 72.4 dB at fast). The ideal fine code is K(K + 1)(1 + Vin/VDDA)/4. The fine-mode rows wait for the comparator change.
     - Not built yet: the fine mode is not in the decimator or the model (key ``review-fine-mode``). The comparator change that its budgets assume is in, and the model bench prints its noise estimate at every corner.
   * - 20
     - At 20 MHz the two reset windows are half as long. Scaled from the measured residues, a 64 mV overload leaves about 1.4 mV at slow (0.35 mV at tt) against 0.2 mV, which moves the next count code by about 0.7 code.
     - serious
     - The top of the clock range is set where the reset residue meets 0.2 mV at every corner, or the reset takes more cycles and every code formula carries the new K.
     - Not built yet: the integrator bench's reset residue runs at 10 MHz only, and no overload at 20 MHz is recorded (key ``review-clock-range``).
   * - 21
     - A noise source at the comparator input would be an ideal source between the IP's blocks and would make each locked conversion row one random draw. Over 2000 seeds of a loop model at fast and +0.9 V the error ranges from -1.43 to +0.57 code against 1.27.
     - serious
     - The locked decks stay noiseless at their present or tighter tolerances. Each stop of a conversion is traced to its node, and a latch near mid-supply at the fall of ph1 is a circuit finding.
     - ``make sweep`` runs 256-cycle conversions at inputs spread over full scale at every corner and 1024-cycle conversions at slow and fast, and keeps every run, stopped points rerun at ten times tighter tolerance and with the input moved by 10 µV (doc/records/sweep.rst). The traced stops are in the design notes. A first sweep found the input gates too weak at mid supply at slow (design notes, Input gates off at mid supply at slow). At reltol 1e-3 three points at tt stopped in the middle of a comparator decision, with d and every latch of the clock generator at a rail (doc/records/sweep_reltol_1e-3.rst; design notes, Stops during the comparator's decision at reltol 1e-3). The conversion decks now run at reltol 5e-4, and all 47 conversions of the sweep at that setting ran through (doc/records/sweep.rst).
   * - 22
     - The comparator change was costed at the fast corner's integration time. At slow the first stage integrates for 2.82 ns of a 3.4 ns decision, so doubling its capacitance gives about 6.2 ns, and doubling gives 0.41 mV at fast, above 0.4 mV. The ramp nodes swing rail to rail, which costs about 0.7 µW, and d changes up to about 10 ns after clk at slow, past the decimator's 8 ns input constraint.
     - serious
     - Ramp capacitance sized for 0.38 mV at fast (about 2.3 times the integration time), slow decision at most 7.5 ns, modulator power at most 7 µW, and d's input delay raised to the ph1 delay plus the slow decision time with the flow run again.
     - The model bench's noise estimate at every corner, the comparator bench's decision times and offset sigma on the extracted comparator, the power rows of both configurations, and the flow's slack at slow and fast with the new constraint. In the CI run of commit 8ca2499 the noise estimate is 0.275, 0.203 and 0.354 mV at tt, slow and fast, the decision at 30 µV takes 5.83 ns at slow, the offset sigma is at most 2.15 mV and the nominal offset -0.099 mV, the flow's worst setup slack is 13.2 ns with d's input delay at 11.6 ns, and the macro draws 7.02 µW at tt, just over the 7 µW budget (key ``modulator-power-budget``).
   * - 23
     - Drawing the clock generator would make its slow edges later. The phase_delay row is met at slow with 0.10 ns to spare, the schematic estimates loads only on its outputs, drawing the integrator already moved ph1d from 2.65 to 3.64 ns, and slow at 85 C reads 3.40 ns. The gap cannot give the time back, because it is 1.20 ns at fast against 1 ns.
     - serious
     - Internal loads estimated before drawing, the delay taken out of the driver stages, and 0.3 ns of margin to 3 ns at slow at both ends of the temperature range.
     - The clock generator bench, on the drawn and extracted clock generator loaded by the drawn core, runs phase_delay and phase_gap at every corner at -40 C and 85 C. phase_gap is met (1.05 ns at ff, -40 C). phase_delay is not: 3.87 ns at slow, 4.51 ns at ss and 85 C and 3.08 ns at tt and 85 C, after three resized variants on the schematic (design notes, Phase gap under 1 ns at fast and -40 C on the schematic, and Latest edge above 2.7 ns with the drawn clock generator; key ``danpi:spec:phase_delay``).
