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
     - -8.85 (58.0)
     - -8.03 (64.8)
     - -8.26 (62.2)
     - -9.20 (54.4)
   * - 1
     - -8.93 (57.0)
     - -8.14 (63.8)
     - -8.38 (61.0)
     - -9.24 (53.5)
   * - 2
     - -9.01 (56.1)
     - -8.25 (62.7)
     - -8.50 (59.9)
     - -9.28 (52.7)
   * - 3
     - -9.08 (55.2)
     - -8.34 (61.8)
     - -8.60 (58.9)
     - -9.31 (52.0)
   * - 4
     - -9.13 (54.3)
     - -8.43 (60.9)
     - -8.70 (57.9)
     - -9.33 (51.3)
   * - 5
     - -9.18 (53.5)
     - -8.50 (60.0)
     - -8.78 (56.9)
     - -9.34 (50.6)
   * - 6
     - -9.22 (52.8)
     - -8.57 (59.2)
     - -8.85 (56.1)
     - -9.35 (50.0)
   * - 7
     - -9.25 (52.1)
     - -8.63 (58.5)
     - -8.92 (55.2)
     - -9.35 (49.4) B
   * - 8
     - -9.28 (51.4)
     - -8.68 (57.8)
     - -8.98 (54.4)
     - -9.34 (48.9)
   * - 9
     - -9.29 (50.8)
     - -8.72 (57.1)
     - -9.03 (53.7)
     - -9.34 (48.4)
   * - 10
     - -9.31 (50.2)
     - -8.76 (56.5)
     - -9.07 (52.9)
     - -9.32 (47.9) C
   * - 11
     - -9.31 (49.7) C
     - -8.79 (55.9)
     - -9.10 (52.3)
     - -9.31 (47.5)
   * - 12
     - -9.32 (49.1) B
     - -8.81 (55.4)
     - -9.13 (51.6) C
     - -9.29 (47.0)
   * - 13
     - -9.31 (48.6)
     - -8.83 (54.9) C
     - -9.16 (51.0)
     - -9.27 (46.6)
   * - 14
     - -9.31 (48.1)
     - -8.84 (54.4)
     - -9.17 (50.3)
     - -9.24 (46.3)
   * - 15
     - -9.30 (47.6)
     - -8.84 (53.9)
     - -9.18 (49.8)
     - -9.21 (45.9)
   * - 16
     - -9.28 (47.2)
     - -8.84 (53.7) B
     - -9.18 (49.2) B
     - -9.18 (45.6)
   * - 17
     - -9.27 (46.8)
     - -8.84 (53.4)
     - -9.18 (48.7)
     - -9.15 (45.2)
   * - 18
     - -9.24 (46.3)
     - -8.83 (53.0)
     - -9.18 (48.1)
     - -9.12 (44.9)
   * - 19
     - -9.22 (45.9)
     - -8.82 (52.7)
     - -9.17 (47.6)
     - -9.08 (44.6)
   * - 20
     - -9.19 (45.5)
     - -8.81 (52.4)
     - -9.15 (47.1)
     - -9.04 (44.3)
   * - 21
     - -9.16 (45.1)
     - -8.80 (52.1)
     - -9.13 (46.6)
     - -8.99 (44.1)
   * - 22
     - -9.13 (44.7)
     - -8.78 (51.8)
     - -9.10 (46.1)
     - -8.95 (43.8)
   * - 23
     - -9.09 (44.3)
     - -8.76 (51.5)
     - -9.08 (45.6)
     - -8.90 (43.5)
   * - 24
     - -9.05 (44.0)
     - -8.74 (51.3)
     - -9.04 (45.2)
     - -8.85 (43.3)
   * - 25
     - -9.01 (43.6)
     - -8.72 (51.1)
     - -9.01 (44.7)
     - -8.80 (43.0)
   * - 26
     - -8.96 (43.2)
     - -8.70 (50.9)
     - -8.97 (44.3)
     - -8.74 (42.8)
   * - 27
     - -8.91 (42.9)
     - -8.68 (50.7)
     - -8.93 (43.8)
     - -8.68 (42.5)
   * - 28
     - -8.86 (42.5)
     - -8.65 (50.5)
     - -8.89 (43.4)
     - -8.62 (42.3)
   * - 29
     - -8.81 (42.2)
     - -8.63 (50.3)
     - -8.85 (43.0)
     - -8.56 (42.1)
   * - 30
     - -8.76 (41.8)
     - -8.60 (50.1)
     - -8.80 (42.6)
     - -8.50 (41.9)
   * - 31
     - -8.71 (41.5)
     - -8.58 (50.0)
     - -8.76 (42.2)
     - -8.44 (41.7)
