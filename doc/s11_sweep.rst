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
     - -8.08 (61.9)
     - -7.23 (68.1)
     - -7.52 (65.8)
     - -8.41 (58.6)
   * - 1
     - -8.18 (61.0)
     - -7.34 (67.2)
     - -7.65 (64.7)
     - -8.48 (57.8)
   * - 2
     - -8.28 (60.1)
     - -7.44 (66.2)
     - -7.78 (63.7)
     - -8.53 (57.1)
   * - 3
     - -8.36 (59.3)
     - -7.53 (65.4)
     - -7.89 (62.7)
     - -8.57 (56.5)
   * - 4
     - -8.44 (58.5)
     - -7.62 (64.6)
     - -8.00 (61.7)
     - -8.61 (55.9)
   * - 5
     - -8.51 (57.8)
     - -7.69 (63.8)
     - -8.11 (60.8)
     - -8.64 (55.3)
   * - 6
     - -8.58 (57.1)
     - -7.77 (63.1)
     - -8.20 (60.0)
     - -8.67 (54.8)
   * - 7
     - -8.63 (56.4)
     - -7.83 (62.4)
     - -8.29 (59.1)
     - -8.68 (54.4)
   * - 8
     - -8.68 (55.8)
     - -7.89 (61.7)
     - -8.37 (58.4)
     - -8.70 (53.9)
   * - 9
     - -8.73 (55.2)
     - -7.94 (61.1)
     - -8.45 (57.6) C
     - -8.70 (53.5)
   * - 10
     - -8.77 (54.7)
     - -7.98 (60.6)
     - -8.52 (56.9)
     - -8.70 (53.2) B
   * - 11
     - -8.80 (54.2) C
     - -8.02 (60.0)
     - -8.59 (56.3)
     - -8.70 (52.8)
   * - 12
     - -8.83 (53.7)
     - -8.05 (59.5)
     - -8.65 (55.6)
     - -8.69 (52.5)
   * - 13
     - -8.86 (53.2)
     - -8.08 (59.0) C
     - -8.70 (55.0)
     - -8.67 (52.2)
   * - 14
     - -8.88 (52.8)
     - -8.10 (58.6)
     - -8.75 (54.4)
     - -8.65 (52.0)
   * - 15
     - -8.89 (52.4)
     - -8.12 (58.1)
     - -8.80 (53.8)
     - -8.63 (51.8)
   * - 16
     - -8.91 (52.0)
     - -8.12 (58.0)
     - -8.83 (53.3)
     - -8.60 (51.6)
   * - 17
     - -8.91 (51.6)
     - -8.13 (57.6)
     - -8.87 (52.8)
     - -8.56 (51.4)
   * - 18
     - -8.92 (51.2)
     - -8.14 (57.3)
     - -8.90 (52.3)
     - -8.52 (51.3)
   * - 19
     - -8.92 (50.9) B
     - -8.14 (56.9)
     - -8.93 (51.8)
     - -8.47 (51.2)
   * - 20
     - -8.91 (50.6)
     - -8.15 (56.6) B
     - -8.95 (51.4)
     - -8.41 (51.1)
   * - 21
     - -8.91 (50.3)
     - -8.15 (56.3)
     - -8.97 (50.9)
     - -8.35 (51.0)
   * - 22
     - -8.90 (50.0)
     - -8.14 (56.0)
     - -8.99 (50.5)
     - -8.28 (51.0) C
   * - 23
     - -8.88 (49.7)
     - -8.14 (55.7)
     - -9.00 (50.1)
     - -8.20 (51.0)
   * - 24
     - -8.87 (49.4)
     - -8.13 (55.5)
     - -9.01 (49.7)
     - -8.12 (51.0)
   * - 25
     - -8.85 (49.2)
     - -8.13 (55.3)
     - -9.01 (49.3)
     - -8.03 (51.0)
   * - 26
     - -8.82 (48.9)
     - -8.12 (55.0)
     - -9.01 (48.9) B
     - -7.93 (51.0)
   * - 27
     - -8.79 (48.7)
     - -8.11 (54.8)
     - -9.01 (48.5)
     - -7.82 (51.1)
   * - 28
     - -8.76 (48.5)
     - -8.10 (54.6)
     - -9.00 (48.2)
     - -7.71 (51.2)
   * - 29
     - -8.73 (48.2)
     - -8.09 (54.3)
     - -9.00 (47.8)
     - -7.60 (51.3)
   * - 30
     - -8.69 (48.0)
     - -8.07 (54.1)
     - -8.98 (47.5)
     - -7.48 (51.4)
   * - 31
     - -8.65 (47.8)
     - -8.06 (54.0)
     - -8.97 (47.1)
     - -7.36 (51.5)
