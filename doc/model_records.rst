Model records
=============

Made on 2026-12-24 by `make model-records`. Every figure below comes from the model,
with its parameters from the model bench's block simulations at each corner (the tank's .ac, the DAC's
currents, the detector bench and .noise at the calibrated state). The phase noise is the Leeson
estimate at 1 MHz. The model's calibrated code is not a prediction of the transistors' code, because
its Rp is the tank's own and leaves out the running pair's loss.

Band codes
----------

tt (1.8 V, 27 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - band code
     - f0 (GHz)
     - tank Q
     - calibrated code
     - amplitude (V)
     - L(1 MHz) (dBc/Hz)
   * - 0
     - 2.7375
     - 11.61
     - 7
     - 1.0052
     - -121.6
   * - 1
     - 2.6725
     - 11.29
     - 7
     - 1.0252
     - -121.9
   * - 2
     - 2.6025
     - 10.82
     - 7
     - 1.0202
     - -122.1
   * - 3
     - 2.5475
     - 10.59
     - 6
     - 0.9812
     - -122.1
   * - 4
     - 2.4825
     - 10.21
     - 7
     - 1.0336
     - -122.6
   * - 5
     - 2.4325
     - 10.03
     - 6
     - 0.9925
     - -122.6
   * - 6
     - 2.3775
     - 9.74
     - 6
     - 0.9931
     - -122.8
   * - 7
     - 2.3375
     - 9.60
     - 6
     - 1.0096
     - -123.1
   * - 8
     - 2.2825
     - 9.37
     - 6
     - 1.0072
     - -123.4
   * - 9
     - 2.2425
     - 9.24
     - 6
     - 1.0228
     - -123.7
   * - 10
     - 2.2025
     - 9.04
     - 6
     - 1.0243
     - -123.9
   * - 11
     - 2.1675
     - 8.93
     - 6
     - 1.0386
     - -124.1
   * - 12
     - 2.1225
     - 8.75
     - 6
     - 1.0370
     - -124.3
   * - 13
     - 2.0925
     - 8.65
     - 5
     - 0.9880
     - -124.2
   * - 14
     - 2.0575
     - 8.51
     - 5
     - 0.9901
     - -124.4
   * - 15
     - 2.0325
     - 8.42
     - 5
     - 1.0022
     - -124.6

ss_cold (1.7 V, 0 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - band code
     - f0 (GHz)
     - tank Q
     - calibrated code
     - amplitude (V)
     - L(1 MHz) (dBc/Hz)
   * - 0
     - 2.6375
     - 12.20
     - 9
     - 1.0308
     - -122.5
   * - 1
     - 2.5725
     - 11.81
     - 8
     - 0.9918
     - -122.5
   * - 2
     - 2.4975
     - 11.24
     - 9
     - 1.0323
     - -123.0
   * - 3
     - 2.4425
     - 10.97
     - 8
     - 0.9950
     - -123.0
   * - 4
     - 2.3775
     - 10.53
     - 8
     - 0.9853
     - -123.2
   * - 5
     - 2.3275
     - 10.32
     - 8
     - 1.0000
     - -123.5
   * - 6
     - 2.2725
     - 10.00
     - 8
     - 0.9975
     - -123.7
   * - 7
     - 2.2325
     - 9.84
     - 8
     - 1.0123
     - -124.0
   * - 8
     - 2.1775
     - 9.59
     - 8
     - 1.0098
     - -124.3
   * - 9
     - 2.1425
     - 9.46
     - 8
     - 1.0240
     - -124.6
   * - 10
     - 2.0975
     - 9.24
     - 8
     - 1.0238
     - -124.8
   * - 11
     - 2.0675
     - 9.12
     - 7
     - 0.9811
     - -124.7
   * - 12
     - 2.0275
     - 8.93
     - 8
     - 1.0351
     - -125.3
   * - 13
     - 1.9925
     - 8.83
     - 7
     - 0.9919
     - -125.2
   * - 14
     - 1.9625
     - 8.67
     - 7
     - 0.9921
     - -125.4
   * - 15
     - 1.9325
     - 8.58
     - 7
     - 1.0042
     - -125.6

ss_hot (1.7 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - band code
     - f0 (GHz)
     - tank Q
     - calibrated code
     - amplitude (V)
     - L(1 MHz) (dBc/Hz)
   * - 0
     - 2.6275
     - 9.27
     - 11
     - 0.9703
     - -120.4
   * - 1
     - 2.5625
     - 8.94
     - 11
     - 0.9770
     - -120.6
   * - 2
     - 2.4925
     - 8.48
     - 12
     - 1.0042
     - -121.0
   * - 3
     - 2.4325
     - 8.25
     - 11
     - 0.9696
     - -121.1
   * - 4
     - 2.3675
     - 7.90
     - 12
     - 0.9997
     - -121.5
   * - 5
     - 2.3225
     - 7.73
     - 12
     - 1.0110
     - -121.8
   * - 6
     - 2.2675
     - 7.48
     - 12
     - 1.0045
     - -122.0
   * - 7
     - 2.2225
     - 7.35
     - 11
     - 0.9715
     - -122.0
   * - 8
     - 2.1725
     - 7.15
     - 12
     - 1.0105
     - -122.5
   * - 9
     - 2.1325
     - 7.04
     - 11
     - 0.9763
     - -122.5
   * - 10
     - 2.0925
     - 6.87
     - 11
     - 0.9741
     - -122.7
   * - 11
     - 2.0575
     - 6.78
     - 11
     - 0.9845
     - -123.0
   * - 12
     - 2.0175
     - 6.63
     - 11
     - 0.9810
     - -123.2
   * - 13
     - 1.9875
     - 6.54
     - 11
     - 0.9907
     - -123.4
   * - 14
     - 1.9525
     - 6.42
     - 11
     - 0.9894
     - -123.6
   * - 15
     - 1.9225
     - 6.35
     - 11
     - 1.0000
     - -123.9

ff_cold (1.9 V, 0 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - band code
     - f0 (GHz)
     - tank Q
     - calibrated code
     - amplitude (V)
     - L(1 MHz) (dBc/Hz)
   * - 0
     - 2.8525
     - 13.08
     - 4
     - 1.0063
     - -121.6
   * - 1
     - 2.7925
     - 12.81
     - 4
     - 1.0357
     - -122.0
   * - 2
     - 2.7225
     - 12.39
     - 4
     - 1.0410
     - -122.3
   * - 3
     - 2.6675
     - 12.18
     - 3
     - 0.9949
     - -122.2
   * - 4
     - 2.5975
     - 11.78
     - 3
     - 0.9914
     - -122.4
   * - 5
     - 2.5525
     - 11.61
     - 3
     - 1.0150
     - -122.8
   * - 6
     - 2.4975
     - 11.33
     - 3
     - 1.0199
     - -123.0
   * - 7
     - 2.4575
     - 11.19
     - 3
     - 1.0417
     - -123.3
   * - 8
     - 2.3975
     - 10.93
     - 3
     - 1.0382
     - -123.5
   * - 9
     - 2.3575
     - 10.80
     - 2
     - 0.9799
     - -123.4
   * - 10
     - 2.3175
     - 10.59
     - 2
     - 0.9836
     - -123.6
   * - 11
     - 2.2825
     - 10.49
     - 2
     - 1.0010
     - -123.9
   * - 12
     - 2.2375
     - 10.28
     - 2
     - 0.9999
     - -124.0
   * - 13
     - 2.2075
     - 10.18
     - 2
     - 1.0152
     - -124.3
   * - 14
     - 2.1725
     - 10.02
     - 2
     - 1.0195
     - -124.5
   * - 15
     - 2.1475
     - 9.93
     - 2
     - 1.0342
     - -124.7

ff_hot (1.9 V, 100 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - band code
     - f0 (GHz)
     - tank Q
     - calibrated code
     - amplitude (V)
     - L(1 MHz) (dBc/Hz)
   * - 0
     - 2.8425
     - 9.99
     - 6
     - 0.9950
     - -120.0
   * - 1
     - 2.7825
     - 9.72
     - 6
     - 1.0133
     - -120.3
   * - 2
     - 2.7125
     - 9.32
     - 6
     - 1.0069
     - -120.5
   * - 3
     - 2.6575
     - 9.11
     - 5
     - 0.9633
     - -120.4
   * - 4
     - 2.5875
     - 8.80
     - 6
     - 1.0170
     - -121.0
   * - 5
     - 2.5425
     - 8.63
     - 5
     - 0.9716
     - -120.9
   * - 6
     - 2.4875
     - 8.39
     - 5
     - 0.9703
     - -121.1
   * - 7
     - 2.4475
     - 8.26
     - 5
     - 0.9852
     - -121.4
   * - 8
     - 2.3875
     - 8.05
     - 5
     - 0.9791
     - -121.6
   * - 9
     - 2.3525
     - 7.94
     - 5
     - 0.9935
     - -121.9
   * - 10
     - 2.3075
     - 7.77
     - 5
     - 0.9932
     - -122.1
   * - 11
     - 2.2725
     - 7.67
     - 5
     - 1.0063
     - -122.3
   * - 12
     - 2.2275
     - 7.52
     - 5
     - 1.0041
     - -122.5
   * - 13
     - 2.1975
     - 7.44
     - 5
     - 1.0163
     - -122.8
   * - 14
     - 2.1625
     - 7.31
     - 5
     - 1.0177
     - -122.9
   * - 15
     - 2.1375
     - 7.23
     - 4
     - 0.9638
     - -122.7

Mismatch
--------

1000 draws at each corner and band end, seed 1. Each DAC segment's current is scaled by a
normal draw with the relative sigma measured over the tail DAC's own mismatch samples, and the
detector threshold by one with the sigma of the detector and comparator trip. Draws are
independent, so correlation between segments is left out.

Sigmas from 30 DAC samples and 30 detector samples at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - relative sigma
   * - base
     - 1.131%
   * - half
     - 2.351%
   * - t0
     - 2.140%
   * - t1
     - 1.543%
   * - t2
     - 1.354%
   * - t3
     - 0.935%
   * - detector and comparator trip
     - 0.774%

.. list-table::
   :header-rows: 1

   * - corner
     - band code
     - mean (V)
     - sigma (mV)
     - lowest (V)
     - highest (V)
     - inside 0.85 to 1.15 V
   * - tt
     - 0
     - 1.0064
     - 9.2
     - 0.9584
     - 1.0583
     - 100.0%
   * - tt
     - 8
     - 1.0078
     - 8.8
     - 0.9582
     - 1.0574
     - 100.0%
   * - tt
     - 15
     - 1.0032
     - 9.4
     - 0.9763
     - 1.0586
     - 100.0%
   * - ss_cold
     - 0
     - 1.0125
     - 22.4
     - 0.9648
     - 1.0521
     - 100.0%
   * - ss_cold
     - 8
     - 1.0095
     - 8.4
     - 0.9585
     - 1.0596
     - 100.0%
   * - ss_cold
     - 15
     - 1.0060
     - 9.7
     - 0.9595
     - 1.0608
     - 100.0%
   * - ss_hot
     - 0
     - 0.9892
     - 19.7
     - 0.9577
     - 1.0251
     - 100.0%
   * - ss_hot
     - 8
     - 0.9926
     - 19.6
     - 0.9548
     - 1.0279
     - 100.0%
   * - ss_hot
     - 15
     - 0.9969
     - 12.7
     - 0.9501
     - 1.0199
     - 100.0%
   * - ff_cold
     - 0
     - 1.0071
     - 10.0
     - 0.9820
     - 1.0651
     - 100.0%
   * - ff_cold
     - 8
     - 1.0296
     - 21.8
     - 0.9515
     - 1.0582
     - 100.0%
   * - ff_cold
     - 15
     - 1.0301
     - 17.1
     - 0.9514
     - 1.0581
     - 100.0%
   * - ff_hot
     - 0
     - 0.9952
     - 8.2
     - 0.9454
     - 1.0351
     - 100.0%
   * - ff_hot
     - 8
     - 0.9835
     - 14.0
     - 0.9561
     - 1.0467
     - 100.0%
   * - ff_hot
     - 15
     - 0.9893
     - 28.2
     - 0.9476
     - 1.0461
     - 100.0%

