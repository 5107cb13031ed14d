Conversion sweep
================

Written by ``python3 -m danpi.sweep`` from the runs of

   ``python3 -m danpi.sweep --jobs 7 --folder build/sweep``

on 2026-12-25 02:28 UTC (commit ddc937e with changes not committed). Each run is one ``signoff sim`` of a noiseless conversion on the extracted core, at an input given as a share of full scale (VDD at the corner). A run that stopped was run again at ten times tighter tolerance and, separately, with its input moved at the source. CPU time is that of the whole ``signoff sim`` run.

47 of 47 conversions ran through. The largest error is +0.705 code (slow_1024_-0.0004), and the CPU time of a run ranged from 6.4 to 32.6 minutes.

.. list-table::
   :header-rows: 1

   * - corner
     - cycles
     - input (share)
     - input (V)
     - run
     - code
     - ideal
     - error (codes)
     - CPU (s)
     - outcome
   * - tt
     - 256
     - -0.9950
     - -1.194000000
     - as drawn
     - 1
     - 0.638
     - +0.362
     - 443
     - ran through
   * - tt
     - 256
     - -0.8000
     - -0.960000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 456
     - ran through
   * - tt
     - 256
     - -0.5500
     - -0.660000000
     - as drawn
     - 58
     - 57.375
     - +0.625
     - 463
     - ran through
   * - tt
     - 256
     - -0.3750
     - -0.450000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 465
     - ran through
   * - tt
     - 256
     - -0.0833
     - -0.100000000
     - as drawn
     - 117
     - 116.875
     - +0.125
     - 474
     - ran through
   * - tt
     - 256
     - -0.0770
     - -0.092400000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 456
     - ran through
   * - tt
     - 256
     - -0.0017
     - -0.002040000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 461
     - ran through
   * - tt
     - 256
     - -0.0004
     - -0.000480000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 464
     - ran through
   * - tt
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 458
     - ran through
   * - tt
     - 256
     - +0.0004
     - +0.000480000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 464
     - ran through
   * - tt
     - 256
     - +0.0017
     - +0.002040000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 478
     - ran through
   * - tt
     - 256
     - +0.2500
     - +0.300000000
     - as drawn
     - 159
     - 159.375
     - -0.375
     - 478
     - ran through
   * - tt
     - 256
     - +0.5000
     - +0.600000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 465
     - ran through
   * - tt
     - 256
     - +0.7500
     - +0.900000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 462
     - ran through
   * - tt
     - 256
     - +0.9950
     - +1.194000000
     - as drawn
     - 254
     - 254.363
     - -0.363
     - 447
     - ran through
   * - slow
     - 256
     - -0.9950
     - -1.074600000
     - as drawn
     - 1
     - 0.638
     - +0.362
     - 451
     - ran through
   * - slow
     - 256
     - -0.8000
     - -0.864000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 462
     - ran through
   * - slow
     - 256
     - -0.5500
     - -0.594000000
     - as drawn
     - 58
     - 57.375
     - +0.625
     - 473
     - ran through
   * - slow
     - 256
     - -0.3750
     - -0.405000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 478
     - ran through
   * - slow
     - 256
     - -0.0833
     - -0.090000000
     - as drawn
     - 117
     - 116.875
     - +0.125
     - 492
     - ran through
   * - slow
     - 256
     - -0.0770
     - -0.083160000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 492
     - ran through
   * - slow
     - 256
     - -0.0017
     - -0.001836000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 496
     - ran through
   * - slow
     - 256
     - -0.0004
     - -0.000432000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 494
     - ran through
   * - slow
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 493
     - ran through
   * - slow
     - 256
     - +0.0004
     - +0.000432000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 489
     - ran through
   * - slow
     - 256
     - +0.0017
     - +0.001836000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 488
     - ran through
   * - slow
     - 256
     - +0.2500
     - +0.270000000
     - as drawn
     - 159
     - 159.375
     - -0.375
     - 473
     - ran through
   * - slow
     - 256
     - +0.5000
     - +0.540000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 460
     - ran through
   * - slow
     - 256
     - +0.7500
     - +0.810000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 444
     - ran through
   * - slow
     - 256
     - +0.9950
     - +1.074600000
     - as drawn
     - 254
     - 254.362
     - -0.362
     - 428
     - ran through
   * - fast
     - 256
     - -0.9950
     - -1.313400000
     - as drawn
     - 1
     - 0.638
     - +0.362
     - 397
     - ran through
   * - fast
     - 256
     - -0.8000
     - -1.056000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 407
     - ran through
   * - fast
     - 256
     - -0.5500
     - -0.726000000
     - as drawn
     - 57
     - 57.375
     - -0.375
     - 415
     - ran through
   * - fast
     - 256
     - -0.3750
     - -0.495000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 419
     - ran through
   * - fast
     - 256
     - -0.0833
     - -0.110000000
     - as drawn
     - 117
     - 116.875
     - +0.125
     - 417
     - ran through
   * - fast
     - 256
     - -0.0770
     - -0.101640000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 422
     - ran through
   * - fast
     - 256
     - -0.0017
     - -0.002244000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 424
     - ran through
   * - fast
     - 256
     - -0.0004
     - -0.000528000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 423
     - ran through
   * - fast
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 424
     - ran through
   * - fast
     - 256
     - +0.0004
     - +0.000528000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 424
     - ran through
   * - fast
     - 256
     - +0.0017
     - +0.002244000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 426
     - ran through
   * - fast
     - 256
     - +0.2500
     - +0.330000000
     - as drawn
     - 159
     - 159.375
     - -0.375
     - 414
     - ran through
   * - fast
     - 256
     - +0.5000
     - +0.660000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 404
     - ran through
   * - fast
     - 256
     - +0.7500
     - +0.990000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 397
     - ran through
   * - fast
     - 256
     - +0.9950
     - +1.313400000
     - as drawn
     - 254
     - 254.363
     - -0.363
     - 382
     - ran through
   * - slow
     - 1024
     - -0.0004
     - -0.000432000
     - as drawn
     - 512
     - 511.295
     - +0.705
     - 1953
     - ran through
   * - fast
     - 1024
     - -0.0004
     - -0.000528000
     - as drawn
     - 512
     - 511.295
     - +0.705
     - 1747
     - ran through
