S11 against the held code
=========================

Written by tools/sweep_tables.py from `make s11-sweep`, with lna_core extracted from its drawn layout
and the other blocks from their schematics. Each cell is the greatest S11 over 0.3 to 2.5 GHz in dB,
with the input resistance at 1 GHz in ohm. The code that the calibration found in the same run is
marked with C, and the code of least S11 with B.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
   * - 0
     - -9.19 (55.9)
     - -8.32 (63.1)
     - -8.56 (60.3)
     - -9.55 (51.9)
   * - 1
     - -9.28 (54.8)
     - -8.44 (62.0)
     - -8.69 (59.2)
     - -9.59 (51.1)
   * - 2
     - -9.35 (53.9)
     - -8.55 (60.9)
     - -8.81 (58.0)
     - -9.62 (50.3)
   * - 3
     - -9.42 (53.0)
     - -8.64 (59.9)
     - -8.91 (57.0)
     - -9.64 (49.5)
   * - 4
     - -9.47 (52.1)
     - -8.73 (59.0)
     - -9.01 (56.0)
     - -9.65 (48.8)
   * - 5
     - -9.51 (51.4)
     - -8.81 (58.2)
     - -9.09 (55.1)
     - -9.65 (48.2) B
   * - 6
     - -9.55 (50.6)
     - -8.88 (57.4)
     - -9.17 (54.2)
     - -9.65 (47.6)
   * - 7
     - -9.57 (49.9)
     - -8.94 (56.6)
     - -9.23 (53.3)
     - -9.64 (47.0)
   * - 8
     - -9.59 (49.3)
     - -8.99 (55.9)
     - -9.29 (52.5)
     - -9.62 (46.5)
   * - 9
     - -9.61 (48.6)
     - -9.03 (55.3)
     - -9.34 (51.8)
     - -9.61 (45.9)
   * - 10
     - -9.61 (48.0)
     - -9.06 (54.6)
     - -9.38 (51.0)
     - -9.58 (45.5)
   * - 11
     - -9.61 (47.5) CB
     - -9.09 (54.1)
     - -9.41 (50.3)
     - -9.56 (45.0) C
   * - 12
     - -9.61 (46.9)
     - -9.11 (53.5)
     - -9.44 (49.7) C
     - -9.53 (44.6)
   * - 13
     - -9.60 (46.4)
     - -9.12 (53.0) C
     - -9.45 (49.0)
     - -9.50 (44.2)
   * - 14
     - -9.58 (45.9)
     - -9.13 (52.5)
     - -9.47 (48.4)
     - -9.47 (43.8)
   * - 15
     - -9.57 (45.4)
     - -9.13 (52.1) B
     - -9.47 (47.9) B
     - -9.43 (43.5)
   * - 16
     - -9.54 (45.0)
     - -9.13 (51.9)
     - -9.47 (47.3)
     - -9.39 (43.2)
   * - 17
     - -9.52 (44.6)
     - -9.13 (51.5)
     - -9.46 (46.8)
     - -9.35 (42.8)
   * - 18
     - -9.49 (44.2)
     - -9.12 (51.2)
     - -9.45 (46.2)
     - -9.31 (42.5)
   * - 19
     - -9.46 (43.8)
     - -9.10 (50.8)
     - -9.43 (45.7)
     - -9.26 (42.2)
   * - 20
     - -9.42 (43.4)
     - -9.09 (50.5)
     - -9.41 (45.2)
     - -9.21 (42.0)
   * - 21
     - -9.38 (43.0)
     - -9.07 (50.3)
     - -9.38 (44.7)
     - -9.16 (41.7)
   * - 22
     - -9.34 (42.6)
     - -9.05 (50.0)
     - -9.35 (44.3)
     - -9.11 (41.4)
   * - 23
     - -9.30 (42.2)
     - -9.03 (49.7)
     - -9.32 (43.8)
     - -9.05 (41.2)
   * - 24
     - -9.25 (41.9)
     - -9.01 (49.5)
     - -9.28 (43.3)
     - -9.00 (40.9)
   * - 25
     - -9.20 (41.5)
     - -8.98 (49.3)
     - -9.24 (42.9)
     - -8.94 (40.7)
   * - 26
     - -9.14 (41.2)
     - -8.96 (49.1)
     - -9.19 (42.5)
     - -8.88 (40.5)
   * - 27
     - -9.09 (40.8)
     - -8.93 (48.9)
     - -9.15 (42.0)
     - -8.81 (40.3)
   * - 28
     - -9.03 (40.5)
     - -8.90 (48.7)
     - -9.10 (41.6)
     - -8.75 (40.1)
   * - 29
     - -8.98 (40.2)
     - -8.87 (48.6)
     - -9.05 (41.2)
     - -8.68 (39.9)
   * - 30
     - -8.92 (39.8)
     - -8.84 (48.4)
     - -9.00 (40.8)
     - -8.62 (39.7)
   * - 31
     - -8.86 (39.5)
     - -8.82 (48.2)
     - -8.95 (40.5)
     - -8.55 (39.5)
