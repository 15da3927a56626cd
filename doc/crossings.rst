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
     - 16
     - 20
     - 12
     - 9
   * - lna.s21_min_db
     - 11.33
     - 10.77
     - 10.34
     - 12.38
     - 11.57
   * - lna.nf_max_db
     - 3.468
     - 4.698
     - 4.964
     - 4.425
     - 3.37
   * - lna.s11_max_db
     - -9.27
     - -8.999
     - -9.235
     - -8.911
     - -9.484
   * - lna.power_mw
     - 17.68
     - 31.71
     - 28.4
     - 31.07
     - 28.23
   * - lna.sat_min_mv
     - 91.26
     - 57.46
     - 4.231
     - 156.8
     - 132.5
   * - lna.replica_margin_mv
     - 1218
     - 557.5
     - 594.6
     - 884.9
     - 1156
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
     - 47.05
     - 81.55
     - 102
     - 33.85
     - 37.25
