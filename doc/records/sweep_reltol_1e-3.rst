Conversion sweep
================

Written by ``python3 -m danpi.sweep`` from the runs of

   ``python3 -m danpi.sweep --jobs 7 --folder build/sweep``

on 2026-12-25 01:34 UTC (commit ddc937e). Each run is one ``signoff sim`` of a noiseless conversion on the extracted core, at an input given as a share of full scale (VDD at the corner). A run that stopped was run again at ten times tighter tolerance and, separately, with its input moved at the source. CPU time is that of the whole ``signoff sim`` run.

44 of 47 conversions ran through. The largest error is +0.705 code (slow_1024_-0.0004), and the CPU time of a run ranged from 3.7 to 25.2 minutes.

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
     - 347
     - ran through
   * - tt
     - 256
     - -0.8000
     - -0.960000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 359
     - ran through
   * - tt
     - 256
     - -0.5500
     - -0.660000000
     - as drawn
     - 58
     - 57.375
     - +0.625
     - 364
     - ran through
   * - tt
     - 256
     - -0.3750
     - -0.450000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 370
     - ran through
   * - tt
     - 256
     - -0.0833
     - -0.100000000
     - as drawn
     - 
     - 
     - 
     - 232
     - stopped at 15.9553 us: Timestep too small; time = 1.59553e-05, timestep = 6.25e-21: cause unrecorded
   * - tt
     - 256
     - -0.0833
     - -0.100000000
     - ten times tighter tolerance
     - 117
     - 116.875
     - +0.125
     - 1172
     - ran through
   * - tt
     - 256
     - -0.0833
     - -0.099990000
     - input moved
     - 117
     - 116.876
     - +0.124
     - 352
     - ran through
   * - tt
     - 256
     - -0.0770
     - -0.092400000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 366
     - ran through
   * - tt
     - 256
     - -0.0017
     - -0.002040000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 361
     - ran through
   * - tt
     - 256
     - -0.0004
     - -0.000480000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 365
     - ran through
   * - tt
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 360
     - ran through
   * - tt
     - 256
     - +0.0004
     - +0.000480000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 367
     - ran through
   * - tt
     - 256
     - +0.0017
     - +0.002040000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 361
     - ran through
   * - tt
     - 256
     - +0.2500
     - +0.300000000
     - as drawn
     - 
     - 
     - 
     - 223
     - stopped at 16.0553 us: Timestep too small; time = 1.60553e-05, timestep = 6.25e-21: cause unrecorded
   * - tt
     - 256
     - +0.2500
     - +0.300000000
     - ten times tighter tolerance
     - 159
     - 159.375
     - -0.375
     - 1166
     - ran through
   * - tt
     - 256
     - +0.2500
     - +0.300010000
     - input moved
     - 159
     - 159.376
     - -0.376
     - 362
     - ran through
   * - tt
     - 256
     - +0.5000
     - +0.600000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 353
     - ran through
   * - tt
     - 256
     - +0.7500
     - +0.900000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 349
     - ran through
   * - tt
     - 256
     - +0.9950
     - +1.194000000
     - as drawn
     - 
     - 
     - 
     - 287
     - stopped at 22.2553 us: Timestep too small; time = 2.22553e-05, timestep = 6.25e-21: cause unrecorded
   * - tt
     - 256
     - +0.9950
     - +1.194000000
     - ten times tighter tolerance
     - 254
     - 254.363
     - -0.363
     - 1108
     - ran through
   * - tt
     - 256
     - +0.9950
     - +1.194010000
     - input moved
     - 254
     - 254.364
     - -0.364
     - 343
     - ran through
   * - slow
     - 256
     - -0.9950
     - -1.074600000
     - as drawn
     - 1
     - 0.638
     - +0.362
     - 352
     - ran through
   * - slow
     - 256
     - -0.8000
     - -0.864000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 372
     - ran through
   * - slow
     - 256
     - -0.5500
     - -0.594000000
     - as drawn
     - 58
     - 57.375
     - +0.625
     - 384
     - ran through
   * - slow
     - 256
     - -0.3750
     - -0.405000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 387
     - ran through
   * - slow
     - 256
     - -0.0833
     - -0.090000000
     - as drawn
     - 117
     - 116.875
     - +0.125
     - 392
     - ran through
   * - slow
     - 256
     - -0.0770
     - -0.083160000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 387
     - ran through
   * - slow
     - 256
     - -0.0017
     - -0.001836000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 387
     - ran through
   * - slow
     - 256
     - -0.0004
     - -0.000432000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 389
     - ran through
   * - slow
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 388
     - ran through
   * - slow
     - 256
     - +0.0004
     - +0.000432000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 391
     - ran through
   * - slow
     - 256
     - +0.0017
     - +0.001836000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 388
     - ran through
   * - slow
     - 256
     - +0.2500
     - +0.270000000
     - as drawn
     - 159
     - 159.375
     - -0.375
     - 384
     - ran through
   * - slow
     - 256
     - +0.5000
     - +0.540000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 379
     - ran through
   * - slow
     - 256
     - +0.7500
     - +0.810000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 371
     - ran through
   * - slow
     - 256
     - +0.9950
     - +1.074600000
     - as drawn
     - 254
     - 254.362
     - -0.362
     - 354
     - ran through
   * - fast
     - 256
     - -0.9950
     - -1.313400000
     - as drawn
     - 1
     - 0.638
     - +0.362
     - 337
     - ran through
   * - fast
     - 256
     - -0.8000
     - -1.056000000
     - as drawn
     - 26
     - 25.500
     - +0.500
     - 335
     - ran through
   * - fast
     - 256
     - -0.5500
     - -0.726000000
     - as drawn
     - 57
     - 57.375
     - -0.375
     - 344
     - ran through
   * - fast
     - 256
     - -0.3750
     - -0.495000000
     - as drawn
     - 80
     - 79.688
     - +0.312
     - 347
     - ran through
   * - fast
     - 256
     - -0.0833
     - -0.110000000
     - as drawn
     - 117
     - 116.875
     - +0.125
     - 344
     - ran through
   * - fast
     - 256
     - -0.0770
     - -0.101640000
     - as drawn
     - 118
     - 117.683
     - +0.317
     - 337
     - ran through
   * - fast
     - 256
     - -0.0017
     - -0.002244000
     - as drawn
     - 127
     - 127.283
     - -0.283
     - 336
     - ran through
   * - fast
     - 256
     - -0.0004
     - -0.000528000
     - as drawn
     - 128
     - 127.449
     - +0.551
     - 333
     - ran through
   * - fast
     - 256
     - +0.0000
     - +0.000000000
     - as drawn
     - 128
     - 127.500
     - +0.500
     - 334
     - ran through
   * - fast
     - 256
     - +0.0004
     - +0.000528000
     - as drawn
     - 128
     - 127.551
     - +0.449
     - 328
     - ran through
   * - fast
     - 256
     - +0.0017
     - +0.002244000
     - as drawn
     - 128
     - 127.717
     - +0.283
     - 325
     - ran through
   * - fast
     - 256
     - +0.2500
     - +0.330000000
     - as drawn
     - 159
     - 159.375
     - -0.375
     - 327
     - ran through
   * - fast
     - 256
     - +0.5000
     - +0.660000000
     - as drawn
     - 191
     - 191.250
     - -0.250
     - 320
     - ran through
   * - fast
     - 256
     - +0.7500
     - +0.990000000
     - as drawn
     - 223
     - 223.125
     - -0.125
     - 316
     - ran through
   * - fast
     - 256
     - +0.9950
     - +1.313400000
     - as drawn
     - 254
     - 254.363
     - -0.363
     - 310
     - ran through
   * - slow
     - 1024
     - -0.0004
     - -0.000432000
     - as drawn
     - 512
     - 511.295
     - +0.705
     - 1513
     - ran through
   * - fast
     - 1024
     - -0.0004
     - -0.000528000
     - as drawn
     - 512
     - 511.295
     - +0.705
     - 1381
     - ran through
