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
     - -8.11 (61.7)
     - -7.25 (68.0)
     - -7.54 (65.7)
     - -8.45 (58.3)
   * - 1
     - -8.22 (60.8)
     - -7.36 (67.0)
     - -7.67 (64.6)
     - -8.51 (57.5)
   * - 2
     - -8.31 (59.9)
     - -7.46 (66.1)
     - -7.80 (63.5)
     - -8.57 (56.8)
   * - 3
     - -8.40 (59.1)
     - -7.55 (65.2)
     - -7.92 (62.5)
     - -8.61 (56.2)
   * - 4
     - -8.47 (58.3)
     - -7.64 (64.4)
     - -8.03 (61.5)
     - -8.65 (55.6)
   * - 5
     - -8.54 (57.6)
     - -7.72 (63.6)
     - -8.13 (60.6)
     - -8.68 (55.1)
   * - 6
     - -8.61 (56.9)
     - -7.79 (62.9)
     - -8.23 (59.8)
     - -8.70 (54.6)
   * - 7
     - -8.66 (56.2)
     - -7.85 (62.2)
     - -8.32 (59.0)
     - -8.72 (54.1)
   * - 8
     - -8.72 (55.6)
     - -7.91 (61.6)
     - -8.40 (58.2)
     - -8.73 (53.7)
   * - 9
     - -8.76 (55.0)
     - -7.96 (61.0)
     - -8.48 (57.5)
     - -8.74 (53.3)
   * - 10
     - -8.80 (54.5)
     - -8.01 (60.4)
     - -8.55 (56.8)
     - -8.74 (52.9) B
   * - 11
     - -8.83 (54.0)
     - -8.04 (59.9)
     - -8.61 (56.1)
     - -8.73 (52.6)
   * - 12
     - -8.86 (53.5)
     - -8.08 (59.3)
     - -8.67 (55.4)
     - -8.72 (52.2)
   * - 13
     - -8.89 (53.0)
     - -8.10 (58.9)
     - -8.73 (54.8)
     - -8.71 (52.0)
   * - 14
     - -8.91 (52.6)
     - -8.13 (58.4)
     - -8.78 (54.2)
     - -8.68 (51.7)
   * - 15
     - -8.92 (52.1)
     - -8.14 (58.0)
     - -8.82 (53.7)
     - -8.66 (51.5)
   * - 16
     - -8.94 (51.8) C
     - -8.15 (57.8)
     - -8.86 (53.2)
     - -8.63 (51.3) C
   * - 17
     - -8.94 (51.4)
     - -8.16 (57.5)
     - -8.90 (52.6)
     - -8.59 (51.1)
   * - 18
     - -8.95 (51.0)
     - -8.16 (57.1)
     - -8.93 (52.1) C
     - -8.55 (51.0)
   * - 19
     - -8.95 (50.7) B
     - -8.17 (56.8)
     - -8.96 (51.7)
     - -8.50 (50.9)
   * - 20
     - -8.94 (50.4)
     - -8.17 (56.4) CB
     - -8.98 (51.2)
     - -8.44 (50.8)
   * - 21
     - -8.94 (50.1)
     - -8.17 (56.1)
     - -9.00 (50.8)
     - -8.38 (50.7)
   * - 22
     - -8.93 (49.8)
     - -8.16 (55.8)
     - -9.01 (50.3)
     - -8.31 (50.7)
   * - 23
     - -8.91 (49.5)
     - -8.16 (55.6)
     - -9.02 (49.9)
     - -8.23 (50.7)
   * - 24
     - -8.89 (49.2)
     - -8.15 (55.4)
     - -9.03 (49.5)
     - -8.15 (50.7)
   * - 25
     - -8.87 (49.0)
     - -8.15 (55.1)
     - -9.04 (49.1)
     - -8.05 (50.7)
   * - 26
     - -8.85 (48.7)
     - -8.14 (54.9)
     - -9.04 (48.7) B
     - -7.95 (50.8)
   * - 27
     - -8.82 (48.5)
     - -8.13 (54.6)
     - -9.04 (48.4)
     - -7.85 (50.9)
   * - 28
     - -8.79 (48.3)
     - -8.12 (54.4)
     - -9.03 (48.0)
     - -7.74 (50.9)
   * - 29
     - -8.75 (48.0)
     - -8.11 (54.2)
     - -9.02 (47.7)
     - -7.62 (51.0)
   * - 30
     - -8.71 (47.8)
     - -8.09 (54.0)
     - -9.01 (47.3)
     - -7.50 (51.1)
   * - 31
     - -8.67 (47.6)
     - -8.08 (53.8)
     - -8.99 (47.0)
     - -7.38 (51.3)
