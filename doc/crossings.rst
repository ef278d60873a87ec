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

The figures below come from the schematic netlists, in one `make crossings`
run of 2026-12-21 on 8 cores (signoff sim, each bench once, nominal devices).
Every row was met at every crossing. The tightest figures are loop_ugf at
ff, 105 C, 1.35 V with high passives (73.4 MHz against 45 MHz), gain_error
at ff, 105 C, 1.35 V with low passives (0.45% against 1%) and
sampler_stress at fs, -40 C, 1.35 V (46.0 mV against 50 mV). The threshold
bench ran without mismatch, so its figures show only the search's 0.2 mV
grid about a trip point that sits on the nominal threshold.

An earlier run of the same benches, with the bootstrap devices MB4 at
1/0.15 um and MB5 at 2 um, missed sampler_stress at sf, -40 C, 1.35 V
(63.9 mV) and at ff, -40 C, 1.95 V (109.8 mV). The sampler was mended as
design failure 1.16 records, and the run below is the one after the mend.

.. include:: crossings_table.rst
