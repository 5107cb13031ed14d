Conversion at slow from IP and IN charged to +-32 mV
====================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_charged --corner slow --at charge=0.032``

on 2026-12-24 07:42 UTC (commit 72ad7c0 with changes not committed). The command exited with status 0.

The command printed::

   convert_charged slow charge=0.032: cycles=256, vdd_v=1.08, vin_v=-0.45, code=74, valid_count=1, error_pct=-0.1471, select_margin_ns=1.5647
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/charged_low/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - -0.1471
   * - select_margin_ns
     - 1.5647
   * - cycles
     - 256
   * - vdd_v
     - 1.08
   * - vin_v
     - -0.45
   * - code
     - 74
   * - valid_count
     - 1
