Conversion at -0.45 V, fast, input common mode VDDA/2 + 0.1 V
=============================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_neg --corner fast --at cm=0.1``

on 2026-12-24 07:41 UTC (commit 72ad7c0 with changes not committed). The command exited with status 0.

The command printed::

   convert_neg fast cm=0.1: cycles=256, vdd_v=1.32, vin_v=-0.45, code=84, valid_count=1, error_pct=-0.0134, select_margin_ns=1.1957
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/common_mode_high_neg/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - -0.0134
   * - select_margin_ns
     - 1.1957
   * - cycles
     - 256
   * - vdd_v
     - 1.32
   * - vin_v
     - -0.45
   * - code
     - 84
   * - valid_count
     - 1
