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

These runs were made before the CMFB's switches were bootstrapped (design
failures 1.33 and 1.34) and were not repeated on the bootstrapped CMFB.
The figures below come from the drawn opamp, CMFB and bias, simulated from
their merged extractions, with the sampler, comparators, CMFB capacitors and
logic schematic. They were taken with the refresh capacitors of 6.5 x 6.5 um
and the transfer bench's memory block, in `signoff sim` runs of
benches/crossings.toml on 2026-12-21 (each bench once, nominal devices). The
benches of `make crossings` were split over three run folders, which were
merged for the table. The loop bench at ff, -40 C, 1.95 V finished in the
third folder after the table was first written (112.8 MHz, 71.7 deg), and
the stress bench there, which had not finished, was run again alone with the
same configuration and netlists (38.7 mV, 10.4 minutes); the table was then
written again from the merged folders. Every figure that was
printed meets its row. The tightest are the transfer's output common mode at
ff, -40 C, 1.95 V (4.9 mV from vcm at the end of the prelude, against the
bench's 5 mV), gain_error at ff, 105 C, 1.35 V with low passives (0.55%
against 1%), and residue_memory at the same crossing (0.14 mV against
1.0 mV). The threshold bench runs without mismatch, so its figures show only
the search's grid about a trip point that sits on the nominal threshold.

An earlier run on the schematic, before the layouts, met every row after the
sampler mend of design failure 1.16, which an even earlier run had shown
missing sampler_stress at sf, -40 C, 1.35 V (63.9 mV) and at ff, -40 C,
1.95 V (109.8 mV).

.. include:: crossings_table.rst
