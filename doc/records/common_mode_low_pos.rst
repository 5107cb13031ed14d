Conversion at +0.9 V, fast, input common mode VDDA/2 - 0.1 V
============================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_pos --corner fast --at cm=-0.1``

on 2026-12-25 01:45 UTC (commit ddc937e with changes not committed). The command exited with status 0.

The command printed::

   convert_pos fast cm=-0.1: cycles=256, vdd_v=1.32, vin_v=0.9, code=214, valid_count=1, error_pct=-0.1693, select_margin_ns=1.5084
   Not a sign-off. Configured netlists; runs in build/records/common_mode_low_pos/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - -0.1693
   * - select_margin_ns
     - 1.5084
   * - cycles
     - 256
   * - vdd_v
     - 1.32
   * - vin_v
     - 0.9
   * - code
     - 214
   * - valid_count
     - 1
