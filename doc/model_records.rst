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
     - 2.7525
     - 11.56
     - 7
     - 0.9941
     - -121.5
   * - 1
     - 2.6875
     - 11.24
     - 7
     - 1.0133
     - -121.8
   * - 2
     - 2.6175
     - 10.77
     - 7
     - 1.0087
     - -122.0
   * - 3
     - 2.5625
     - 10.54
     - 7
     - 1.0281
     - -122.3
   * - 4
     - 2.4975
     - 10.16
     - 7
     - 1.0222
     - -122.5
   * - 5
     - 2.4475
     - 9.98
     - 6
     - 0.9818
     - -122.5
   * - 6
     - 2.3925
     - 9.70
     - 6
     - 0.9816
     - -122.7
   * - 7
     - 2.3525
     - 9.55
     - 6
     - 0.9981
     - -123.0
   * - 8
     - 2.2925
     - 9.32
     - 6
     - 0.9959
     - -123.3
   * - 9
     - 2.2575
     - 9.20
     - 6
     - 1.0116
     - -123.6
   * - 10
     - 2.2125
     - 9.00
     - 6
     - 1.0133
     - -123.8
   * - 11
     - 2.1825
     - 8.89
     - 6
     - 1.0275
     - -124.0
   * - 12
     - 2.1375
     - 8.71
     - 6
     - 1.0264
     - -124.2
   * - 13
     - 2.1075
     - 8.61
     - 6
     - 1.0396
     - -124.5
   * - 14
     - 2.0725
     - 8.47
     - 5
     - 0.9793
     - -124.3
   * - 15
     - 2.0425
     - 8.38
     - 5
     - 0.9913
     - -124.5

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
     - 2.6525
     - 12.15
     - 9
     - 1.0192
     - -122.4
   * - 1
     - 2.5875
     - 11.75
     - 9
     - 1.0329
     - -122.7
   * - 2
     - 2.5125
     - 11.19
     - 9
     - 1.0214
     - -122.9
   * - 3
     - 2.4575
     - 10.91
     - 8
     - 0.9831
     - -122.9
   * - 4
     - 2.3925
     - 10.49
     - 9
     - 1.0275
     - -123.4
   * - 5
     - 2.3425
     - 10.28
     - 8
     - 0.9899
     - -123.4
   * - 6
     - 2.2875
     - 9.96
     - 8
     - 0.9867
     - -123.6
   * - 7
     - 2.2475
     - 9.79
     - 8
     - 1.0006
     - -123.9
   * - 8
     - 2.1925
     - 9.55
     - 8
     - 0.9993
     - -124.2
   * - 9
     - 2.1525
     - 9.41
     - 8
     - 1.0126
     - -124.5
   * - 10
     - 2.1125
     - 9.20
     - 8
     - 1.0126
     - -124.7
   * - 11
     - 2.0775
     - 9.08
     - 8
     - 1.0255
     - -125.0
   * - 12
     - 2.0375
     - 8.89
     - 8
     - 1.0244
     - -125.2
   * - 13
     - 2.0075
     - 8.79
     - 8
     - 1.0364
     - -125.5
   * - 14
     - 1.9725
     - 8.63
     - 7
     - 0.9820
     - -125.3
   * - 15
     - 1.9425
     - 8.54
     - 7
     - 0.9931
     - -125.5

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
     - 2.6425
     - 9.23
     - 12
     - 1.0036
     - -120.5
   * - 1
     - 2.5775
     - 8.89
     - 12
     - 1.0101
     - -120.8
   * - 2
     - 2.5075
     - 8.44
     - 12
     - 0.9934
     - -120.9
   * - 3
     - 2.4475
     - 8.21
     - 12
     - 1.0029
     - -121.2
   * - 4
     - 2.3825
     - 7.87
     - 12
     - 0.9893
     - -121.4
   * - 5
     - 2.3325
     - 7.70
     - 12
     - 1.0008
     - -121.7
   * - 6
     - 2.2825
     - 7.45
     - 12
     - 0.9935
     - -121.9
   * - 7
     - 2.2375
     - 7.32
     - 12
     - 1.0054
     - -122.2
   * - 8
     - 2.1825
     - 7.11
     - 12
     - 0.9989
     - -122.4
   * - 9
     - 2.1475
     - 7.00
     - 12
     - 1.0098
     - -122.7
   * - 10
     - 2.1025
     - 6.84
     - 12
     - 1.0078
     - -122.9
   * - 11
     - 2.0725
     - 6.74
     - 11
     - 0.9737
     - -122.9
   * - 12
     - 2.0275
     - 6.59
     - 11
     - 0.9697
     - -123.1
   * - 13
     - 1.9975
     - 6.52
     - 11
     - 0.9804
     - -123.3
   * - 14
     - 1.9625
     - 6.39
     - 11
     - 0.9793
     - -123.5
   * - 15
     - 1.9375
     - 6.32
     - 11
     - 0.9889
     - -123.8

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
     - 2.8725
     - 13.02
     - 4
     - 0.9955
     - -121.5
   * - 1
     - 2.8075
     - 12.75
     - 4
     - 1.0241
     - -121.9
   * - 2
     - 2.7375
     - 12.33
     - 4
     - 1.0296
     - -122.2
   * - 3
     - 2.6825
     - 12.12
     - 3
     - 0.9835
     - -122.1
   * - 4
     - 2.6125
     - 11.73
     - 3
     - 0.9814
     - -122.4
   * - 5
     - 2.5675
     - 11.56
     - 3
     - 1.0042
     - -122.7
   * - 6
     - 2.5125
     - 11.28
     - 3
     - 1.0091
     - -122.9
   * - 7
     - 2.4725
     - 11.14
     - 3
     - 1.0301
     - -123.2
   * - 8
     - 2.4125
     - 10.88
     - 3
     - 1.0269
     - -123.4
   * - 9
     - 2.3725
     - 10.75
     - 3
     - 1.0455
     - -123.7
   * - 10
     - 2.3325
     - 10.55
     - 3
     - 1.0506
     - -123.9
   * - 11
     - 2.2975
     - 10.44
     - 2
     - 0.9897
     - -123.7
   * - 12
     - 2.2525
     - 10.23
     - 2
     - 0.9890
     - -123.9
   * - 13
     - 2.2225
     - 10.13
     - 2
     - 1.0042
     - -124.2
   * - 14
     - 2.1875
     - 9.97
     - 2
     - 1.0085
     - -124.4
   * - 15
     - 2.1575
     - 9.89
     - 2
     - 1.0232
     - -124.6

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
     - 2.8575
     - 9.94
     - 6
     - 0.9840
     - -119.9
   * - 1
     - 2.7975
     - 9.67
     - 6
     - 1.0016
     - -120.2
   * - 2
     - 2.7275
     - 9.27
     - 6
     - 0.9956
     - -120.4
   * - 3
     - 2.6725
     - 9.07
     - 6
     - 1.0129
     - -120.7
   * - 4
     - 2.6025
     - 8.76
     - 6
     - 1.0057
     - -120.9
   * - 5
     - 2.5575
     - 8.60
     - 6
     - 1.0227
     - -121.2
   * - 6
     - 2.5025
     - 8.35
     - 6
     - 1.0213
     - -121.4
   * - 7
     - 2.4625
     - 8.22
     - 5
     - 0.9748
     - -121.3
   * - 8
     - 2.4025
     - 8.01
     - 5
     - 0.9682
     - -121.5
   * - 9
     - 2.3625
     - 7.90
     - 5
     - 0.9818
     - -121.8
   * - 10
     - 2.3225
     - 7.73
     - 5
     - 0.9825
     - -122.0
   * - 11
     - 2.2875
     - 7.64
     - 5
     - 0.9956
     - -122.2
   * - 12
     - 2.2425
     - 7.48
     - 5
     - 0.9929
     - -122.4
   * - 13
     - 2.2125
     - 7.40
     - 5
     - 1.0051
     - -122.6
   * - 14
     - 2.1775
     - 7.27
     - 5
     - 1.0057
     - -122.8
   * - 15
     - 2.1475
     - 7.20
     - 5
     - 1.0176
     - -123.0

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
     - 1.0004
     - 15.7
     - 0.9741
     - 1.0567
     - 100.0%
   * - tt
     - 8
     - 1.0001
     - 13.6
     - 0.9771
     - 1.0648
     - 100.0%
   * - tt
     - 15
     - 0.9975
     - 16.9
     - 0.9690
     - 1.0569
     - 100.0%
   * - ss_cold
     - 0
     - 1.0166
     - 11.9
     - 0.9643
     - 1.0404
     - 100.0%
   * - ss_cold
     - 8
     - 1.0020
     - 11.7
     - 0.9795
     - 1.0549
     - 100.0%
   * - ss_cold
     - 15
     - 1.0009
     - 16.9
     - 0.9728
     - 1.0547
     - 100.0%
   * - ss_hot
     - 0
     - 0.9970
     - 15.1
     - 0.9542
     - 1.0178
     - 100.0%
   * - ss_hot
     - 8
     - 0.9960
     - 12.6
     - 0.9492
     - 1.0287
     - 100.0%
   * - ss_hot
     - 15
     - 0.9906
     - 7.8
     - 0.9461
     - 1.0330
     - 100.0%
   * - ff_cold
     - 0
     - 1.0024
     - 18.8
     - 0.9732
     - 1.0678
     - 100.0%
   * - ff_cold
     - 8
     - 1.0255
     - 12.3
     - 0.9510
     - 1.0531
     - 100.0%
   * - ff_cold
     - 15
     - 1.0226
     - 11.1
     - 0.9536
     - 1.0508
     - 100.0%
   * - ff_hot
     - 0
     - 0.9857
     - 9.7
     - 0.9632
     - 1.0415
     - 100.0%
   * - ff_hot
     - 8
     - 0.9866
     - 24.6
     - 0.9522
     - 1.0433
     - 100.0%
   * - ff_hot
     - 15
     - 1.0032
     - 24.3
     - 0.9423
     - 1.0361
     - 100.0%

