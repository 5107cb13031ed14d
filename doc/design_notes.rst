Design notes
============

Each entry is a failure met while the first transistor-level cut of danpi was designed, with its cause and the fix that went in.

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
