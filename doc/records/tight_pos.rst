Conversion at +0.9 V at ten times tighter tolerance
===================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_tight_pos --corner tt``

on 2026-12-24 07:55 UTC (commit 72ad7c0 with changes not committed). The command exited with status 0.

The command printed::

   convert_tight_pos tt: cycles=256, vdd_v=1.2, vin_v=0.9, code=223, valid_count=1, error_pct=-0.049, select_margin_ns=1.3176
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/tight_pos/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - -0.0490
   * - select_margin_ns
     - 1.3176
   * - cycles
     - 256
   * - vdd_v
     - 1.2
   * - vin_v
     - 0.9
   * - code
     - 223
   * - valid_count
     - 1
