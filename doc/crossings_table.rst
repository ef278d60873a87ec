.. Written by scripts/crossing_table.py from the run folders of make crossings.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - ss_cold_low_plow
     - ff_hot_low_plow
     - ff_hot_low_phigh
     - sf_cold_low
     - fs_cold_low
     - ss_hot_low
     - ff_cold_high
   * - bias_startup
     - us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.2773
   * - bias_phase_margin
     - deg
     - 98.63
     - 96.9
     - 94.56
     - 96.53
     - 91.75
     - 98.09
     - 85.01
   * - loop_ugf
     - MHz
     - 156.7
     - 120.5
     - 73.41
     - 87.59
     - 103.7
     - 115.8
     - 109.3
   * - phase_margin
     - deg
     - 72.06
     - 75.14
     - 79.77
     - 79.9
     - 76.89
     - 79.68
     - 73.87
   * - cm_ugf
     - MHz
     - 59.73
     - 64.34
     - 51.9
     - 79.8
     - 69.64
     - 69.84
     - 91.01
   * - cm_phase_margin
     - deg
     - 84.08
     - 86.1
     - 90.49
     - 84.78
     - 87.71
     - 80.46
     - 93.36
   * - cm_startup
     - periods
     - 3
     - 3
     - 4
     - 4
     - 2
     - 2
     - 2
   * - threshold_high, nominal
     - mV
     - -0.1953
     - -0.1953
     - -0.1953
     - -0.1953
     - -0.1953
     - -0.1953
     - -0.1953
   * - threshold_low, nominal
     - mV
     - 0.1953
     - 0.1953
     - 0.1953
     - 0.1953
     - 0.1953
     - 0.1953
     - 0.1953
   * - sampler_stress
     - mV
     - 43.05
     - 36.48
     - 28.76
     - 32.54
     - 46
     - 38.14
     - 37.85
   * - gain_error
     - %
     - 0.2949
     - 0.4502
     - 0.4483
     - 0.4356
     - 0.2661
     - 0.3057
     - 0.2728
   * - function_corners
     - mV
     - 0.697
     - 1.217
     - 1.14
     - 0.993
     - 0.609
     - 0.812
     - 0.644
