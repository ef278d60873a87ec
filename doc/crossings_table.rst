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
     - 0.2705
   * - bias_phase_margin
     - deg
     - 96.63
     - 95.88
     - 93.35
     - 95.87
     - 89.72
     - 95.5
     - 83.06
   * - loop_ugf
     - MHz
     - 136.4
     - 121.5
     - 75.62
     - 92.21
     - 94.42
     - 108.5
     - 112.8
   * - phase_margin
     - deg
     - 71.41
     - 71.6
     - 77.03
     - 76.02
     - 73.02
     - 75.59
     - 71.74
   * - cm_ugf
     - MHz
     - 51.63
     - 40.76
     - 34.37
     - 59.42
     - 43.74
     - 44.68
     - 57.89
   * - cm_phase_margin
     - deg
     - 88.64
     - 93.23
     - 95.74
     - 95.68
     - 94.95
     - 93.88
     - 99.11
   * - cm_startup
     - periods
     - 8
     - 7
     - 7
     - 9
     - 3
     - 3
     - 4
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
     - 42.99
     - 35.42
     - 28.41
     - 33.45
     - 45.25
     - 37.06
     - 38.66
   * - gain_error
     - %
     - 0.3007
     - 0.546
     - 0.4991
     - 0.428
     - 0.2905
     - 0.3415
     - 0.2801
   * - residue_memory
     - mV
     - 0.108
     - 0.1428
     - 0.1001
     - 0.1091
     - 0.0245
     - 0.0772
     - 0.007
   * - function_corners
     - mV
     - 0.681
     - 1.355
     - 1.209
     - 1.005
     - 0.6611
     - 0.8406
     - 0.6807
