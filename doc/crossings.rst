Crossings of the specification's ranges
=======================================

Written by tools/sweep_tables.py from `make crossings`, run once outside CI, on the drawn core. Where a
bench ran at several points of a corner, the worst value is shown (the largest, or for sat_min_mv and
replica_margin_mv the least).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_low_passives
     - ff_high_passives
     - ff_cold
   * - lna.code
     - 16
     - 31
     - 31
     - 16
     - 16
   * - lna.s21_min_db
     - 10.84
     - 10.42
     - 10.22
     - 12.19
     - 11.31
   * - lna.nf_max_db
     - 3.881
     - 5.129
     - 5.292
     - 4.738
     - 4.503
   * - lna.s11_max_db
     - -9.088
     - -8.243
     - -8.538
     - -8.377
     - -9.378
   * - lna.power_mw
     - 16.42
     - 27.84
     - 24.79
     - 28.64
     - 25.78
   * - lna.sat_min_mv
     - 203.6
     - -23.75
     - -45.97
     - 296.5
     - 259.8
   * - lna.replica_margin_mv
     - 1095
     - 582.2
     - 644.7
     - 674.3
     - 999.2
   * - comparator.offset_mv
     - 0.04419
     - 0.07202
     - 0.08569
     - 0.01538
     - 0.02954
   * - comparator.decide_ns
     - 21.48
     - 17.51
     - 19.08
     - 21.34
     - 14.22
   * - startup.settle_ns
     - 43.95
     - 80.25
     - 100.5
     - 31.55
     - 33.95
