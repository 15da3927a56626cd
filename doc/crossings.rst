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
     - 10
     - 18
     - 23
     - 12
     - 9
   * - lna.s21_min_db
     - 11.54
     - 10.95
     - 10.53
     - 12.54
     - 11.72
   * - lna.nf_max_db
     - 3.414
     - 4.546
     - 4.879
     - 4.364
     - 3.28
   * - lna.s11_max_db
     - -9.291
     - -8.922
     - -9.2
     - -8.896
     - -9.48
   * - lna.power_mw
     - 18.1
     - 32.24
     - 28.76
     - 31.7
     - 28.89
   * - lna.sat_min_mv
     - 117.5
     - 34.05
     - -14.48
     - 198.7
     - 162.5
   * - lna.replica_margin_mv
     - 1194
     - 540.8
     - 587.3
     - 853.7
     - 1132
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
     - 47.15
     - 81.85
     - 102.5
     - 33.85
     - 37.35
