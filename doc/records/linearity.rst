Linearity of the model at typical
=================================

Written by ``python3 -m danpi.record`` from the run of

   ``python3 -m danpi.linearity --params build/records/model_tt/spec/model/tt/model/parameters.txt --vdda 1.2 --folder build/records/linearity``

on 2026-12-24 07:47 UTC (commit a4419b9 with changes not committed). The command exited with status 0.

The command printed::

   linearity: 513 conversions of 256 cycles
   worst_error_codes_256 = 1.0312
   worst_error_pct_256 = 0.4044
   worst_vin_v_256 = -1.125000
   cpu_s_256 = 2.168
   linearity: 513 conversions of 1024 cycles
   worst_error_codes_1024 = 2.0000
   worst_error_pct_1024 = 0.1955
   worst_vin_v_1024 = -1.200000
   cpu_s_1024 = 5.936
   linearity: wrote build/records/linearity/linearity.csv

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst_error_codes_256
     - 1.0312
   * - worst_error_pct_256
     - 0.4044
   * - worst_vin_v_256
     - -1.125000
   * - cpu_s_256
     - 2.168
   * - worst_error_codes_1024
     - 2.0000
   * - worst_error_pct_1024
     - 0.1955
   * - worst_vin_v_1024
     - -1.200000
   * - cpu_s_1024
     - 5.936
