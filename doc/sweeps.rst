THD sweeps
==========

These tables come from ``make sweeps`` (make sweeps, 2026-12-24 06:36 UTC, commit 33018a6),
which runs the sweeps bench (bench/sweeps.tcl) at each corner. The bench fits the Verilog-A VCII to
the extracted core at that corner and runs the row decks thd_bp and thd_lp on the model at each
input level. Each THD is taken over the last five of 20 periods at the code's f0. This file is
written by doc/sweeps.tcl.

BP THD at f0 against the input at VIN
-------------------------------------

THD in % on the model. The column at 20 mVpp is the level of the specification's row
(limit 3.0 %), and a figure there above the limit is marked "over". The last column is the
input at which THD reaches 3 %, in mVpp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 5
     - 10
     - 20
     - 30
     - 50
     - 70
     - 100
     - 3 % at
   * - tt
     - 0
     - 0.41
     - 0.82
     - 1.64
     - 2.46
     - 4.13
     - 5.85
     - 8.54
     - 36.4
   * - tt
     - 8
     - 0.28
     - 0.56
     - 1.12
     - 1.68
     - 2.82
     - 3.99
     - 5.85
     - 53.1
   * - tt
     - 15
     - 0.23
     - 0.46
     - 0.92
     - 1.39
     - 2.33
     - 3.30
     - 4.83
     - 63.8
   * - slow_cold
     - 0
     - 0.49
     - 0.97
     - 1.95
     - 2.94
     - 4.97
     - 7.09
     - 10.47
     - 30.6
   * - slow_cold
     - 8
     - 0.33
     - 0.65
     - 1.31
     - 1.97
     - 3.33
     - 4.76
     - 7.07
     - 45.1
   * - slow_cold
     - 15
     - 0.27
     - 0.53
     - 1.07
     - 1.61
     - 2.71
     - 3.87
     - 5.74
     - 54.9
   * - fast_hot
     - 0
     - 0.37
     - 0.74
     - 1.49
     - 2.23
     - 3.74
     - 5.28
     - 7.64
     - 40.1
   * - fast_hot
     - 8
     - 0.26
     - 0.51
     - 1.03
     - 1.55
     - 2.60
     - 3.66
     - 5.32
     - 57.6
   * - fast_hot
     - 15
     - 0.22
     - 0.43
     - 0.87
     - 1.31
     - 2.19
     - 3.09
     - 4.48
     - 68.1
   * - slow_hot
     - 0
     - 0.31
     - 0.63
     - 1.25
     - 1.88
     - 3.16
     - 4.46
     - 6.49
     - 47.5
   * - slow_hot
     - 8
     - 0.21
     - 0.42
     - 0.84
     - 1.26
     - 2.12
     - 2.99
     - 4.35
     - 70.2
   * - slow_hot
     - 15
     - 0.17
     - 0.34
     - 0.69
     - 1.03
     - 1.73
     - 2.44
     - 3.54
     - 85.2
   * - fast_cold
     - 0
     - 0.58
     - 1.16
     - 2.32
     - 3.49
     - 5.89
     - 8.36
     - 12.22
     - 25.8
   * - fast_cold
     - 8
     - 0.40
     - 0.80
     - 1.61
     - 2.43
     - 4.10
     - 5.84
     - 8.61
     - 36.8
   * - fast_cold
     - 15
     - 0.34
     - 0.68
     - 1.36
     - 2.05
     - 3.45
     - 4.91
     - 7.24
     - 43.6

LP THD at f0 against the input at IIN
-------------------------------------

THD in % on the model. The column at 2 uApp is the level of the specification's row
(limit 2.0 %), and a figure there above the limit is marked "over". The last column is the
input at which THD reaches 3 %, in uApp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 0.5
     - 1
     - 2
     - 3
     - 4
     - 5
     - 3 % at
   * - tt
     - 0
     - 0.28
     - 0.56
     - 1.13
     - 1.69
     - 2.26
     - 2.83
     - above 5
   * - tt
     - 8
     - 0.15
     - 0.29
     - 0.59
     - 0.88
     - 1.18
     - 1.48
     - above 5
   * - tt
     - 15
     - 0.10
     - 0.21
     - 0.42
     - 0.62
     - 0.83
     - 1.04
     - above 5
   * - slow_cold
     - 0
     - 0.35
     - 0.70
     - 1.41
     - 2.11
     - 2.83
     - 3.55
     - 4.24
   * - slow_cold
     - 8
     - 0.18
     - 0.36
     - 0.73
     - 1.09
     - 1.46
     - 1.83
     - above 5
   * - slow_cold
     - 15
     - 0.13
     - 0.25
     - 0.51
     - 0.76
     - 1.01
     - 1.27
     - above 5
   * - fast_hot
     - 0
     - 0.24
     - 0.49
     - 0.97
     - 1.46
     - 1.95
     - 2.44
     - above 5
   * - fast_hot
     - 8
     - 0.13
     - 0.26
     - 0.52
     - 0.78
     - 1.03
     - 1.29
     - above 5
   * - fast_hot
     - 15
     - 0.09
     - 0.18
     - 0.37
     - 0.55
     - 0.74
     - 0.92
     - above 5
   * - slow_hot
     - 0
     - 0.23
     - 0.46
     - 0.91
     - 1.37
     - 1.83
     - 2.29
     - above 5
   * - slow_hot
     - 8
     - 0.12
     - 0.24
     - 0.47
     - 0.71
     - 0.94
     - 1.18
     - above 5
   * - slow_hot
     - 15
     - 0.08
     - 0.16
     - 0.33
     - 0.49
     - 0.66
     - 0.82
     - above 5
   * - fast_cold
     - 0
     - 0.37
     - 0.75
     - 1.50
     - 2.25
     - 3.01
     - 3.77
     - 3.99
   * - fast_cold
     - 8
     - 0.20
     - 0.40
     - 0.80
     - 1.20
     - 1.60
     - 2.00
     - above 5
   * - fast_cold
     - 15
     - 0.14
     - 0.28
     - 0.57
     - 0.85
     - 1.14
     - 1.42
     - above 5

Model against transistors
-------------------------

One point of each sweep, at code 8 and tt, also run on the extracted core in the same bench.

.. list-table::
   :header-rows: 1

   * - Point
     - Model THD (%)
     - Transistor THD (%)
   * - BP 20 mVpp, code 8, tt
     - 1.12
     - 1.38
   * - LP 2 uApp, code 8, tt
     - 0.59
     - 0.72
