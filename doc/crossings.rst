.. ==============================================================================
.. crossings.rst               Block benches at the crossing corners
.. ==============================================================================

======================================
1.5-bit Front Stage: Crossing Corners
======================================

1. Crossings
============

The sign-off corners tie process, rail, temperature and passives together
(tt at 1.65 V and 27 C, slow as ss at 1.35 V, -40 C with high passives, fast
as ff at 1.95 V, 105 C with low passives). Each block's shortest bench was also
run once, outside CI, at the crossings that the specification's ranges allow,
which are listed in the following table.

.. list-table::
   :header-rows: 1

   * - name
     - process
     - rail
     - temperature
     - passives
   * - ss_cold_low_plow
     - ss
     - 1.35 V
     - -40 C
     - low
   * - ff_hot_low_plow
     - ff
     - 1.35 V
     - 105 C
     - low
   * - ff_hot_low_phigh
     - ff
     - 1.35 V
     - 105 C
     - high
   * - sf_cold_low
     - sf
     - 1.35 V
     - -40 C
     - typical
   * - fs_cold_low
     - fs
     - 1.35 V
     - -40 C
     - typical
   * - ss_hot_low
     - ss
     - 1.35 V
     - 105 C
     - typical
   * - ff_cold_high
     - ff
     - 1.95 V
     - -40 C
     - typical

The benches are startup and biasloop (bias), loop (opamp), cmloop and cmstart
(CMFB), threshold at nominal devices (comparators), stress (sampler) and
transfer (whole stage). `make crossings` runs them through the configuration
benches/crossings.toml, which adds these corners to the stage's own, and
writes the table of section 2.

2. Results
==========

RESULTS_PLACEHOLDER
