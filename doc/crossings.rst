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
     - 6
     - 31
     - 31
     - 10
     - 10
   * - lna.s21_min_db
     - 10.84
     - 10.42
     - 10.22
     - 12.22
     - 11.37
   * - lna.nf_max_db
     - 3.874
     - 5.133
     - 5.293
     - 4.726
     - 4.476
   * - lna.s11_max_db
     - -8.448
     - -8.217
     - -8.51
     - -8.233
     - -9.334
   * - lna.power_mw
     - 15.8
     - 27.84
     - 24.79
     - 28.16
     - 25.25
   * - lna.sat_min_mv
     - 203.6
     - -23.75
     - -45.97
     - 338.5
     - 265.5
   * - lna.replica_margin_mv
     - 920.4
     - 308.4
     - 397.4
     - 425.4
     - 815.6
   * - comparator.offset_mv
     - -0.0354
     - 0.05347
     - 0.01831
     - -0.01001
     - -0.02808
   * - comparator.decide_ns
     - 20.22
     - 15.31
     - 16.71
     - 20.12
     - 13.03
   * - startup.settle_ns
     - 43.95
     - 80.25
     - 100.5
     - 31.55
     - 33.95
