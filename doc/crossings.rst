Crossings
=========

Every bench of the whole circuit was run once at each crossing of process,
supply, temperature and resistor spread below, and the skew bench's 30
mismatch samples at the splits and the two locked extremes.
The figures come from ``make crossings`` at commit cd363de (signoff sim on the extracted core with parallel fingers merged, receivers and bias schematic).
A crossing's name gives the process, the temperature (cold is -40 C, hot is
100 C), rlow or rhigh for the resistor and capacitor spread, and vdrv_high or
vdrv_low where vdd and vdrv sit at opposite ends of 1.62 to 1.98 V. Where no
split is named both supplies are at 1.62 V, except ff_rhigh_hot at 1.98 V.
skew_samples is the mean plus 3 sigma of 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - function (max 0)
     - rlm (min 0.92)
     - rise (max 120)
     - fall (max 120)
     - full_swing (min 95)
     - vin (min 150)
     - supply_edge (max 25)
     - skew (max 30)
     - stability (min 45)
     - saturation_margin (min 50)
     - pd_current (max 10)
     - pd_wake (max 100)
     - skew_samples (max 30)
   * - ss_cold
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 39.72 (missed)
   * - ff_hot
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 40.28 (missed)
   * - ss_low_hot
     - 0
     - 0.9744
     - 56.02
     - 54.17
     - 99.74
     - 167.1
     - 5.006
     - 37.57 (missed)
     - 67.03
     - 93.11
     - 0.02336
     - 41.18
     - not run
   * - ff_low_hot
     - 0
     - 0.9744
     - 42.27
     - 46.6
     - 99.96
     - 167.4
     - 4.514
     - 13.03
     - 69.38
     - 132.7
     - 0.3579
     - 36.21
     - not run
   * - sf_cold
     - 0
     - 0.9744
     - 66.99
     - 43.82
     - 99.93
     - 163.1
     - 9.008
     - 34.78 (missed)
     - 67.1
     - 182.6
     - 0.005073
     - 41.05
     - not run
   * - sf_hot
     - 0
     - 0.9744
     - 53.05
     - 48.84
     - 99.91
     - 167.3
     - 4.69
     - 11.78
     - 68.23
     - 146.2
     - 0.02891
     - 39.46
     - not run
   * - fs_cold
     - 0
     - 0.9744
     - 45.33
     - 42.97
     - 99.95
     - 163.1
     - 6.033
     - 14.74
     - 67.06
     - 119.8
     - 0.004402
     - 36.99
     - not run
   * - fs_hot
     - 0
     - 0.9744
     - 44.04
     - 50.57
     - 99.87
     - 167.3
     - 4.268
     - 34.12 (missed)
     - 73.56
     - 67.55
     - 0.3119
     - 38.65
     - not run
   * - ss_rlow_cold
     - 0
     - 0.9744
     - 68.84
     - 48.54
     - 99.85
     - 150.6
     - 7.914
     - 10.06
     - 69.5
     - 130.2
     - 0.004724
     - 43.11
     - not run
   * - ss_rlow_hot
     - 0
     - 0.9744
     - 56.03
     - 54.17
     - 99.76
     - 154.7
     - 3.949
     - 40.15 (missed)
     - 69.33
     - 94.87
     - 0.02221
     - 43.13
     - not run
   * - fs_rlow_cold
     - 0
     - 0.9744
     - 45.33
     - 42.98
     - 99.96
     - 150.7
     - 5.434
     - 11.01
     - 68.51
     - 121.6
     - 0.004168
     - 37.79
     - not run
   * - fs_rlow_hot
     - 0
     - 0.9744
     - 44.05
     - 50.57
     - 99.89
     - 154.8
     - 3.678
     - 32.01 (missed)
     - 74.75
     - 63.87
     - 0.3113
     - 39.45
     - not run
   * - ff_rhigh_hot
     - 0
     - 0.9813
     - 31.64
     - 38.57
     - 99.98
     - 177.7
     - 2.508
     - 8.943
     - 65.84
     - 134.9
     - 0.5912
     - 34.54
     - not run
   * - ss_cold_vdrv_high
     - 0
     - 0.9806
     - 39.24
     - 55.73
     - 99.8
     - 173.3
     - 3.012
     - 11.96
     - 63.05
     - 109.2
     - 0.005013
     - 41.88
     - 43.55 (missed)
   * - ss_cold_vdrv_low
     - 0
     - 0.9743
     - 67.66
     - 32.43
     - 99.93
     - 173.2
     - 14.74
     - 24.97
     - 63.32
     - 130.8
     - 0.004936
     - 36.96
     - 46.73 (missed)
   * - ff_hot_vdrv_high
     - 0
     - 0.9809
     - 35.47
     - 54.03
     - 99.95
     - 155
     - 2.11
     - 20.07
     - 70.71
     - 134.6
     - 3.967
     - 35.79
     - 48.87 (missed)
   * - ff_hot_vdrv_low
     - 0
     - 0.9743
     - 40.21
     - 34.15
     - 99.96
     - 155
     - 4.876
     - 13.82
     - 67.47
     - 138.4
     - 1.174
     - 35.72
     - 42.68 (missed)
   * - sf_cold_vdrv_high
     - 0
     - 0.9807
     - 37.25
     - 50.36
     - 99.94
     - 163.1
     - 2.651
     - 36.7 (missed)
     - 65.59
     - 182.6
     - 0.004828
     - 41.82
     - 68.12 (missed)
   * - sf_cold_vdrv_low
     - 0
     - 0.9743
     - 66.4
     - 29.67
     - 99.95
     - 163.1
     - 13.75
     - 2.921
     - 64.45
     - 187.1
     - 0.00474
     - 38.53
     - 26.69
   * - sf_hot_vdrv_high
     - 0
     - 0.9806
     - 40.04
     - 56.69
     - 99.89
     - 167.3
     - 2.17
     - 9.32
     - 67.28
     - 146.2
     - 0.1923
     - 40.64
     - 40.3 (missed)
   * - sf_hot_vdrv_low
     - 0
     - 0.9743
     - 51.3
     - 35.22
     - 99.95
     - 167.3
     - 6.885
     - 8.01
     - 66.05
     - 149.9
     - 0.07638
     - 38.97
     - 32.87 (missed)
   * - fs_cold_vdrv_high
     - 0
     - 0.9809
     - 31.96
     - 49.81
     - 99.94
     - 163.1
     - 2.932
     - 7.359
     - 66.29
     - 119.8
     - 0.003979
     - 37.78
     - 32.21 (missed)
   * - fs_cold_vdrv_low
     - 0
     - 0.9744
     - 44.3
     - 29.6
     - 99.96
     - 163.1
     - 7.867
     - 29.8
     - 63.53
     - 124.5
     - 0.004338
     - 34.08
     - 50.37 (missed)
   * - fs_hot_vdrv_high
     - 0
     - 0.9806
     - 37.43
     - 58.95
     - 99.88
     - 167.3
     - 2.676
     - 31.93 (missed)
     - 71.56
     - 67.56
     - 3.753
     - 39.04
     - 69.43 (missed)
   * - fs_hot_vdrv_low
     - 0
     - 0.9743
     - 41.48
     - 35.98
     - 99.95
     - 167.3
     - 5.252
     - 37.22 (missed)
     - 68.18
     - 86.36
     - 0.91
     - 34.96
     - 65.62 (missed)

Missed or without a value:

- skew_samples at ss_cold: 39.72
- skew_samples at ff_hot: 40.28
- skew at ss_low_hot: 37.57
- skew at sf_cold: 34.78
- skew at fs_hot: 34.12
- skew at ss_rlow_hot: 40.15
- skew at fs_rlow_hot: 32.01
- skew_samples at ss_cold_vdrv_high: 43.55
- skew_samples at ss_cold_vdrv_low: 46.73
- skew_samples at ff_hot_vdrv_high: 48.87
- skew_samples at ff_hot_vdrv_low: 42.68
- skew at sf_cold_vdrv_high: 36.7
- skew_samples at sf_cold_vdrv_high: 68.12
- skew_samples at sf_hot_vdrv_high: 40.3
- skew_samples at sf_hot_vdrv_low: 32.87
- skew_samples at fs_cold_vdrv_high: 32.21
- skew_samples at fs_cold_vdrv_low: 50.37
- skew at fs_hot_vdrv_high: 31.93
- skew_samples at fs_hot_vdrv_high: 69.43
- skew at fs_hot_vdrv_low: 37.22
- skew_samples at fs_hot_vdrv_low: 65.62
