Conversion at +0.9 V, fast, input common mode VDDA/2 - 0.1 V
============================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_pos --corner fast --at cm=-0.1``

on 2026-12-24 07:39 UTC (commit 72ad7c0 with changes not committed). The command exited with status 1, so the run failed and its figures may be incomplete.

The command printed::

   convert_pos fast cm=-0.1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.705e-05, timestep = 1.25e-20: cause unrecorded., run simulation(s) aborted and 1 more; see build/records/common_mode_low_pos/spec/convert_pos/fast_cm_-0.1/run.log
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/common_mode_low_pos/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cycles
     - 256
   * - vdd_v
     - 1.32
   * - vin_v
     - 0.9
   * - code
     - -1
   * - valid_count
     - 0
