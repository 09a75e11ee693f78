Sizing report
=============

Written by ``make report`` from the characterisation tables in ``data/``.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Series
     - Current (nA)
     - gm/ID (1/V)
     - VGS (V)
     - sigma(VT) (mV)
     - Rule
   * - chain
     - sg13_lv_pmos
     - 8.105
     - 3.155
     - 1
     - 1
     - 60
     - 29.9
     - 0.380
     - 0.435
     - mismatch (area), inversion of the replica
   * - replica
     - sg13_lv_pmos
     - 8.105
     - 3.155
     - 1
     - 1
     - 60
     - 29.9
     - 0.380
     - 0.435
     - copy of a chain device
   * - mc
     - sg13_lv_pmos
     - 10.22
     - 25.095
     - 2
     - 3
     - 10
     - 29.0
     - 0.296
     - 0.137
     - mismatch, inversion, floor
   * - copy
     - sg13_lv_pmos
     - 20.445
     - 8.365
     - 3
     - 1
     - 60
     - 29.1
     - 0.296
     - 0.168
     - alpha times the W/L of Mc
   * - translinear
     - sg13_lv_pmos
     - 52.59
     - 9.345
     - 6
     - 1
     - 50
     - 31.0
     - 0.262
     - 0.099
     - mismatch, inversion at Ib, headroom over Mc
   * - mirror
     - sg13_lv_nmos
     - 0.66
     - 131.88
     - 1
     - 14
     - 50
     - 8.0
     - 0.444
     - 0.418
     - strong inversion at gm/ID 8
   * - tail
     - sg13_lv_pmos
     - 1.045
     - 26.79
     - 1
     - 3
     - 100
     - 8.0
     - 0.571
     - 0.416
     - strong inversion at gm/ID 8
   * - bias
     - sg13_lv_nmos
     - 0.935
     - 93.25
     - 1
     - 10
     - 100
     - 8.0
     - 0.444
     - 0.418
     - strong inversion at gm/ID 8
   * - amp_input
     - sg13_lv_nmos
     - 201.39
     - 5.035
     - 21
     - 1
     - 100
     - 32.1
     - 0.012
     - 0.122
     - mismatch of the end voltage
   * - amp_load
     - sg13_lv_pmos
     - 1.53
     - 39.34
     - 1
     - 4
     - 100
     - 8.0
     - 0.571
     - 0.284
     - strong inversion at gm/ID 8
   * - amp_tail
     - sg13_lv_nmos
     - 1.32
     - 65.94
     - 1
     - 7
     - 200
     - 8.0
     - 0.444
     - 0.418
     - strong inversion at gm/ID 8
   * - sink
     - sg13_lv_pmos
     - 9.035
     - 13.42
     - 1
     - 2
     - 0.00599
     - 23.0
     - 0.036
     - 0.200
     - leakage at ff_hot, mismatch

Offset budget, sigma in percent of span:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Sigma (%)
   * - amplifier
     - 0.379
   * - chain
     - 0.180
   * - mc
     - 0.180
   * - translinear
     - 0.130
   * - mirror
     - 0.120
   * - sink
     - 0.100
   * - total
     - 0.500

Checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Value
     - Limit
     - Met
   * - mc squares within floor
     - 0.4073 
     - max 17.68 
     - yes
   * - amplifier injection at ff_hot
     - 6.523e-12 A
     - max 1.754e-11 A
     - yes
   * - chain gate current at tt, smallest input
     - 1.898e-11 A
     - max 1.754e-11 A
     - no
   * - chain gate current at tt_cold, smallest input
     - 1.785e-11 A
     - max 1.754e-11 A
     - no
   * - chain gate current at tt_hot, smallest input
     - 1.999e-11 A
     - max 1.754e-11 A
     - no
   * - chain gate current at ff_cold, smallest input
     - 4.928e-11 A
     - max 1.754e-11 A
     - no
   * - chain gate current at ff_hot, smallest input
     - 5.703e-11 A
     - max 1.754e-11 A
     - no
   * - chain gate current at ss_cold, smallest input
     - 6.785e-12 A
     - max 1.754e-11 A
     - yes
   * - chain gate current at ss_hot, smallest input
     - 7.105e-12 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at tt
     - -4.234e-12 A
     - min 2.004e-16 A
     - no
   * - sink excess at tt
     - -4.234e-12 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at tt_cold
     - -3.515e-12 A
     - min 3.996e-17 A
     - no
   * - sink excess at tt_cold
     - -3.515e-12 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at tt_hot
     - -3.475e-11 A
     - min 1.202e-13 A
     - no
   * - sink excess at tt_hot
     - -3.475e-11 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at ff_cold
     - -1.342e-11 A
     - min 4.165e-17 A
     - no
   * - sink excess at ff_cold
     - -1.342e-11 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at ff_hot
     - 1.215e-12 A
     - min 4.042e-13 A
     - yes
   * - sink excess at ff_hot
     - 1.215e-12 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at ss_cold
     - -9.154e-13 A
     - min 1.412e-17 A
     - no
   * - sink excess at ss_cold
     - -9.154e-13 A
     - max 1.754e-11 A
     - yes
   * - sink over leakage and idle Mc at ss_hot
     - -4.251e-11 A
     - min 4.453e-14 A
     - no
   * - sink excess at ss_hot
     - -4.251e-11 A
     - max 1.754e-11 A
     - yes
   * - offset three sigma
     - 1.499 %
     - max 1.5 %
     - yes
