Model records
=============

Made on 2026-12-23 by `make model-records`. Every figure below comes from the model,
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
     - 2.7575
     - 13.90
     - 3
     - 0.9890
     - -121.5
   * - 1
     - 2.6925
     - 13.18
     - 3
     - 0.9763
     - -121.6
   * - 2
     - 2.6225
     - 12.55
     - 4
     - 1.0343
     - -122.2
   * - 3
     - 2.5675
     - 12.05
     - 4
     - 1.0288
     - -122.3
   * - 4
     - 2.5075
     - 11.60
     - 4
     - 1.0187
     - -122.5
   * - 5
     - 2.4575
     - 11.23
     - 4
     - 1.0185
     - -122.7
   * - 6
     - 2.4075
     - 10.90
     - 4
     - 1.0152
     - -122.9
   * - 7
     - 2.3625
     - 10.62
     - 4
     - 1.0172
     - -123.1
   * - 8
     - 2.3075
     - 10.36
     - 4
     - 1.0137
     - -123.3
   * - 9
     - 2.2675
     - 10.13
     - 4
     - 1.0168
     - -123.5
   * - 10
     - 2.2275
     - 9.91
     - 4
     - 1.0171
     - -123.7
   * - 11
     - 2.1925
     - 9.71
     - 4
     - 1.0199
     - -123.9
   * - 12
     - 2.1575
     - 9.52
     - 4
     - 1.0193
     - -124.1
   * - 13
     - 2.1225
     - 9.36
     - 4
     - 1.0229
     - -124.3
   * - 14
     - 2.0925
     - 9.19
     - 4
     - 1.0240
     - -124.5
   * - 15
     - 2.0625
     - 9.05
     - 4
     - 1.0282
     - -124.7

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
     - 14.55
     - 5
     - 1.0296
     - -122.6
   * - 1
     - 2.5725
     - 13.68
     - 5
     - 1.0069
     - -122.7
   * - 2
     - 2.5075
     - 12.96
     - 5
     - 0.9881
     - -122.8
   * - 3
     - 2.4475
     - 12.39
     - 5
     - 0.9777
     - -122.9
   * - 4
     - 2.3875
     - 11.90
     - 6
     - 1.0287
     - -123.5
   * - 5
     - 2.3375
     - 11.49
     - 6
     - 1.0241
     - -123.7
   * - 6
     - 2.2875
     - 11.13
     - 6
     - 1.0190
     - -123.9
   * - 7
     - 2.2425
     - 10.82
     - 6
     - 1.0184
     - -124.1
   * - 8
     - 2.1925
     - 10.57
     - 6
     - 1.0169
     - -124.3
   * - 9
     - 2.1525
     - 10.32
     - 6
     - 1.0180
     - -124.5
   * - 10
     - 2.1125
     - 10.08
     - 6
     - 1.0169
     - -124.7
   * - 11
     - 2.0775
     - 9.88
     - 6
     - 1.0190
     - -125.0
   * - 12
     - 2.0425
     - 9.68
     - 6
     - 1.0176
     - -125.2
   * - 13
     - 2.0075
     - 9.51
     - 6
     - 1.0209
     - -125.4
   * - 14
     - 1.9775
     - 9.34
     - 6
     - 1.0211
     - -125.6
   * - 15
     - 1.9475
     - 9.19
     - 6
     - 1.0242
     - -125.8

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
     - 10.63
     - 8
     - 1.0022
     - -120.6
   * - 1
     - 2.5625
     - 10.00
     - 8
     - 0.9786
     - -120.6
   * - 2
     - 2.4975
     - 9.48
     - 9
     - 1.0095
     - -121.1
   * - 3
     - 2.4375
     - 9.06
     - 9
     - 0.9975
     - -121.2
   * - 4
     - 2.3775
     - 8.70
     - 9
     - 0.9838
     - -121.4
   * - 5
     - 2.3275
     - 8.40
     - 9
     - 0.9775
     - -121.6
   * - 6
     - 2.2775
     - 8.14
     - 9
     - 0.9708
     - -121.7
   * - 7
     - 2.2325
     - 7.91
     - 9
     - 0.9686
     - -121.9
   * - 8
     - 2.1825
     - 7.72
     - 10
     - 1.0142
     - -122.5
   * - 9
     - 2.1475
     - 7.54
     - 10
     - 1.0131
     - -122.7
   * - 10
     - 2.1075
     - 7.37
     - 10
     - 1.0113
     - -122.9
   * - 11
     - 2.0725
     - 7.22
     - 10
     - 1.0122
     - -123.1
   * - 12
     - 2.0325
     - 7.07
     - 10
     - 1.0093
     - -123.3
   * - 13
     - 2.0025
     - 6.95
     - 10
     - 1.0114
     - -123.5
   * - 14
     - 1.9675
     - 6.82
     - 10
     - 1.0104
     - -123.7
   * - 15
     - 1.9425
     - 6.71
     - 10
     - 1.0124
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
     - 2.8925
     - 16.17
     - 0
     - 0.9699
     - -121.5
   * - 1
     - 2.8275
     - 15.49
     - 0
     - 0.9693
     - -121.7
   * - 2
     - 2.7625
     - 14.85
     - 1
     - 1.0557
     - -122.4
   * - 3
     - 2.7075
     - 14.36
     - 1
     - 1.0592
     - -122.6
   * - 4
     - 2.6425
     - 13.86
     - 1
     - 1.0524
     - -122.8
   * - 5
     - 2.5925
     - 13.48
     - 1
     - 1.0574
     - -123.0
   * - 6
     - 2.5425
     - 13.11
     - 1
     - 1.0575
     - -123.2
   * - 7
     - 2.4975
     - 12.81
     - 0
     - 0.9718
     - -122.9
   * - 8
     - 2.4425
     - 12.51
     - 0
     - 0.9687
     - -123.1
   * - 9
     - 2.4025
     - 12.25
     - 0
     - 0.9741
     - -123.3
   * - 10
     - 2.3625
     - 12.00
     - 0
     - 0.9759
     - -123.5
   * - 11
     - 2.3275
     - 11.78
     - 0
     - 0.9819
     - -123.7
   * - 12
     - 2.2875
     - 11.54
     - 0
     - 0.9802
     - -123.8
   * - 13
     - 2.2525
     - 11.35
     - 0
     - 0.9857
     - -124.0
   * - 14
     - 2.2225
     - 11.16
     - 0
     - 0.9882
     - -124.2
   * - 15
     - 2.1925
     - 11.00
     - 0
     - 0.9938
     - -124.4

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
     - 2.8825
     - 11.82
     - 2
     - 0.9559
     - -119.7
   * - 1
     - 2.8175
     - 11.21
     - 3
     - 1.0182
     - -120.2
   * - 2
     - 2.7525
     - 10.68
     - 3
     - 1.0023
     - -120.3
   * - 3
     - 2.6925
     - 10.26
     - 3
     - 0.9972
     - -120.5
   * - 4
     - 2.6325
     - 9.86
     - 3
     - 0.9837
     - -120.6
   * - 5
     - 2.5825
     - 9.56
     - 3
     - 0.9827
     - -120.8
   * - 6
     - 2.5325
     - 9.27
     - 3
     - 0.9780
     - -121.0
   * - 7
     - 2.4875
     - 9.03
     - 3
     - 0.9793
     - -121.2
   * - 8
     - 2.4325
     - 8.80
     - 3
     - 0.9723
     - -121.4
   * - 9
     - 2.3925
     - 8.61
     - 3
     - 0.9742
     - -121.6
   * - 10
     - 2.3525
     - 8.42
     - 3
     - 0.9734
     - -121.7
   * - 11
     - 2.3175
     - 8.26
     - 3
     - 0.9766
     - -121.9
   * - 12
     - 2.2775
     - 8.09
     - 3
     - 0.9730
     - -122.1
   * - 13
     - 2.2475
     - 7.95
     - 3
     - 0.9771
     - -122.3
   * - 14
     - 2.2125
     - 7.81
     - 3
     - 0.9771
     - -122.4
   * - 15
     - 2.1825
     - 7.69
     - 3
     - 0.9808
     - -122.6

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
     - 0.785%
   * - half
     - 2.770%
   * - t0
     - 1.984%
   * - t1
     - 1.688%
   * - t2
     - 0.971%
   * - t3
     - 1.244%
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
     - 0.9923
     - 14.8
     - 0.9723
     - 1.0643
     - 100.0%
   * - tt
     - 8
     - 1.0135
     - 6.5
     - 0.9559
     - 1.0320
     - 100.0%
   * - tt
     - 15
     - 1.0242
     - 15.8
     - 0.9531
     - 1.0470
     - 100.0%
   * - ss_cold
     - 0
     - 1.0240
     - 17.7
     - 0.9588
     - 1.0457
     - 100.0%
   * - ss_cold
     - 8
     - 1.0168
     - 7.6
     - 0.9568
     - 1.0344
     - 100.0%
   * - ss_cold
     - 15
     - 1.0203
     - 15.1
     - 0.9572
     - 1.0413
     - 100.0%
   * - ss_hot
     - 0
     - 0.9993
     - 12.1
     - 0.9431
     - 1.0218
     - 100.0%
   * - ss_hot
     - 8
     - 0.9920
     - 22.0
     - 0.9544
     - 1.0304
     - 100.0%
   * - ss_hot
     - 15
     - 0.9934
     - 21.7
     - 0.9502
     - 1.0310
     - 100.0%
   * - ff_cold
     - 0
     - 1.0101
     - 42.3
     - 0.9553
     - 1.0761
     - 100.0%
   * - ff_cold
     - 8
     - 1.0156
     - 42.7
     - 0.9515
     - 1.0742
     - 100.0%
   * - ff_cold
     - 15
     - 0.9942
     - 9.3
     - 0.9709
     - 1.0799
     - 100.0%
   * - ff_hot
     - 0
     - 0.9937
     - 35.0
     - 0.9430
     - 1.0447
     - 100.0%
   * - ff_hot
     - 8
     - 0.9778
     - 17.4
     - 0.9517
     - 1.0478
     - 100.0%
   * - ff_hot
     - 15
     - 0.9818
     - 8.3
     - 0.9597
     - 1.0502
     - 100.0%

