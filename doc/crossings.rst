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
     - 21
     - 13
     - 10
   * - lna.s21_min_db
     - 11.32
     - 10.78
     - 10.35
     - 12.37
     - 11.55
   * - lna.nf_max_db
     - 3.474
     - 4.628
     - 4.956
     - 4.434
     - 3.349
   * - lna.s11_max_db
     - -9.58
     - -9.244
     - -9.47
     - -9.226
     - -9.661
   * - lna.power_mw
     - 17.95
     - 32.14
     - 28.84
     - 31.55
     - 28.72
   * - lna.sat_min_mv
     - 91.26
     - 58.87
     - 3.552
     - 156.8
     - 132.5
   * - lna.replica_margin_mv
     - 1216
     - 558.9
     - 594
     - 887.2
     - 1158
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
     - 52.75
     - 86.05
     - 107.8
     - 38.25
     - 42.75
