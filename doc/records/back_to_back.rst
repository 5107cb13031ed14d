Two conversions back to back at -0.45 V
=======================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_back_to_back --corner tt``

on 2026-12-24 07:48 UTC (commit 72ad7c0 with changes not committed). The command exited with status 0.

The command printed::

   convert_back_to_back tt: cycles=256, vdd_v=1.2, vin_v=-0.45, code=80, valid_count=2, code_first=80, error_pct=0.1225, select_margin_ns=1.3193
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/back_to_back/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - 0.1225
   * - select_margin_ns
     - 1.3193
   * - cycles
     - 256
   * - vdd_v
     - 1.2
   * - vin_v
     - -0.45
   * - code
     - 80
   * - valid_count
     - 2
   * - code_first
     - 80
