Conversion at +0.9 V, fast, input common mode VDDA/2 - 0.1 V, ten times tighter tolerance
=========================================================================================

Written by ``python3 -m danpi.record`` from the run of

   ``signoff sim benches/records.toml convert_tight_pos --corner fast --at cm=-0.1``

on 2026-12-24 08:04 UTC (commit 2005859 with changes not committed). The command exited with status 0.

The command printed::

   convert_tight_pos fast cm=-0.1: cycles=256, vdd_v=1.32, vin_v=0.9, code=214, valid_count=1, error_pct=-0.1693, select_margin_ns=1.1969
   Not a sign-off. Schematic of sg13g2_buf_1, danpi_clkgen; runs in build/records/common_mode_low_pos_tight/spec

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - error_pct
     - -0.1693
   * - select_margin_ns
     - 1.1969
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
