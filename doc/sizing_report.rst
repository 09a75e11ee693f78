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
     - 3.955
     - 4.83
     - 1
     - 1
     - 60
     - 25.1
     - 0.337
     - 0.503
     - mismatch (area), square within the replica's floor
   * - replica
     - sg13_lv_pmos
     - 3.955
     - 4.83
     - 1
     - 1
     - 60
     - 25.1
     - 0.337
     - 0.503
     - copy of a chain device
   * - dummy
     - sg13_lv_pmos
     - 3.955
     - 4.83
     - 1
     - 1
     - 0
     - 0.0
     - 0.000
     - 0.503
     - gate area of the chain, source and drain on dn
   * - mc
     - sg13_lv_pmos
     - 10.31
     - 25.305
     - 2
     - 3
     - 10
     - 29.0
     - 0.296
     - 0.136
     - mismatch, inversion, floor
   * - copy
     - sg13_lv_pmos
     - 20.625
     - 8.435
     - 3
     - 1
     - 60
     - 29.1
     - 0.296
     - 0.167
     - alpha times the W/L of Mc
   * - translinear
     - sg13_lv_pmos
     - 90.3
     - 5.535
     - 10
     - 1
     - 50
     - 31.8
     - 0.229
     - 0.098
     - mismatch, inversion at Ib, headroom over Mc and the tail at ss_hot
   * - mirror
     - sg13_lv_nmos
     - 0.665
     - 133
     - 1
     - 14
     - 50
     - 8.0
     - 0.444
     - 0.415
     - strong inversion at gm/ID 8
   * - tail
     - sg13_lv_pmos
     - 9.525
     - 18.09
     - 1
     - 2
     - 100
     - 20.0
     - 0.379
     - 0.168
     - moderate inversion at gm/ID 20
   * - bias
     - sg13_lv_nmos
     - 0.94
     - 94.05
     - 1
     - 10
     - 100
     - 8.0
     - 0.444
     - 0.415
     - strong inversion at gm/ID 8
   * - amp_input
     - sg13_lv_nmos
     - 103.015
     - 10
     - 11
     - 1
     - 100
     - 33.0
     - 0.122
     - 0.122
     - mismatch of the end voltage
   * - amp_load
     - sg13_lv_pmos
     - 35.8
     - 17.9
     - 4
     - 2
     - 100
     - 26.6
     - 0.321
     - 0.087
     - mismatch referred to the input
   * - amp_second
     - sg13_lv_pmos
     - 10
     - 5
     - 1
     - 1
     - 100
     - 26.7
     - 0.322
     - 0.311
     - current density of the loads
   * - amp_sink
     - sg13_lv_nmos
     - 0.94
     - 94.05
     - 1
     - 10
     - 100
     - 8.0
     - 0.444
     - 0.415
     - strong inversion at gm/ID 8
   * - amp_tail
     - sg13_lv_nmos
     - 1.33
     - 66.5
     - 1
     - 7
     - 200
     - 8.0
     - 0.444
     - 0.415
     - strong inversion at gm/ID 8
   * - cancel_mc
     - sg13_lv_pmos
     - 2
     - 10.89
     - 1
     - 2
     - 0.0659
     - 32.1
     - 0.155
     - 0.471
     - twice a copy
   * - cancel_copy
     - sg13_lv_pmos
     - 1
     - 10.89
     - 1
     - 2
     - 0.0329
     - 32.1
     - 0.155
     - 0.667
     - mismatch of the two copies, narrow
   * - cancel_amp_input
     - sg13_lv_nmos
     - 21.075
     - 2.11
     - 3
     - 1
     - 100
     - 32.9
     - 0.140
     - 0.585
     - least gate current and offset on dn

Offset budget, sigma in percent of span:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Sigma (%)
   * - amplifier
     - 0.376
   * - chain
     - 0.208
   * - mc
     - 0.178
   * - translinear
     - 0.129
   * - mirror
     - 0.119
   * - cancel
     - 0.050
   * - total
     - 0.500

Checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Value
     - Limit
     - Met
   * - replica floor at ff_hot
     - 50.09 
     - min 50 
     - yes
   * - mc squares within floor
     - 0.4073 
     - max 17.68 
     - yes
   * - tail source saturated at tt
     - 0.1722 V
     - min 0.141 V
     - yes
   * - tail source saturated at tt_cold
     - 0.1746 V
     - min 0.1311 V
     - yes
   * - tail source saturated at tt_hot
     - 0.1604 V
     - min 0.1589 V
     - yes
   * - tail source saturated at ff_cold
     - 0.1748 V
     - min 0.1298 V
     - yes
   * - tail source saturated at ff_hot
     - 0.158 V
     - min 0.1561 V
     - yes
   * - tail source saturated at ss_cold
     - 0.1738 V
     - min 0.1344 V
     - yes
   * - tail source saturated at ss_hot
     - 0.1608 V
     - min 0.1604 V
     - yes
   * - amplifier output reaches Mc at 10 nA at tt
     - 0.2926 V
     - max 0.7043 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at tt
     - 1.084 V
     - min 0.8691 V
     - yes
   * - amplifier input saturated at tt
     - 0.2979 V
     - min 0.104 V
     - yes
   * - amplifier load saturated at tt
     - 0.3221 V
     - min 0.1162 V
     - yes
   * - amplifier tail saturated at tt
     - 0.5801 V
     - min 0.2926 V
     - yes
   * - amplifier output reaches Mc at 10 nA at tt_cold
     - 0.2683 V
     - max 0.6832 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at tt_cold
     - 1.093 V
     - min 0.8326 V
     - yes
   * - amplifier input saturated at tt_cold
     - 0.3046 V
     - min 0.09465 V
     - yes
   * - amplifier load saturated at tt_cold
     - 0.341 V
     - min 0.107 V
     - yes
   * - amplifier tail saturated at tt_cold
     - 0.5544 V
     - min 0.2683 V
     - yes
   * - amplifier output reaches Mc at 10 nA at tt_hot
     - 0.3482 V
     - max 0.7562 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at tt_hot
     - 1.065 V
     - min 0.9797 V
     - yes
   * - amplifier input saturated at tt_hot
     - 0.2872 V
     - min 0.124 V
     - yes
   * - amplifier load saturated at tt_hot
     - 0.275 V
     - min 0.1328 V
     - yes
   * - amplifier tail saturated at tt_hot
     - 0.6378 V
     - min 0.3481 V
     - yes
   * - amplifier output reaches Mc at 10 nA at ff_cold
     - 0.2644 V
     - max 0.7314 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at ff_cold
     - 1.094 V
     - min 0.881 V
     - yes
   * - amplifier input saturated at ff_cold
     - 0.3238 V
     - min 0.09459 V
     - yes
   * - amplifier load saturated at ff_cold
     - 0.2927 V
     - min 0.1061 V
     - yes
   * - amplifier tail saturated at ff_cold
     - 0.5835 V
     - min 0.2644 V
     - yes
   * - amplifier output reaches Mc at 10 nA at ff_hot
     - 0.3385 V
     - max 0.8049 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at ff_hot
     - 1.066 V
     - min 1.06 V
     - yes
   * - amplifier input saturated at ff_hot
     - 0.307 V
     - min 0.1239 V
     - yes
   * - amplifier load saturated at ff_hot
     - 0.226 V
     - min 0.1307 V
     - yes
   * - amplifier tail saturated at ff_hot
     - 0.667 V
     - min 0.3384 V
     - yes
   * - amplifier output reaches Mc at 10 nA at ss_cold
     - 0.272 V
     - max 0.6366 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at ss_cold
     - 1.091 V
     - min 0.7871 V
     - yes
   * - amplifier input saturated at ss_cold
     - 0.2882 V
     - min 0.09702 V
     - yes
   * - amplifier load saturated at ss_cold
     - 0.3877 V
     - min 0.1099 V
     - yes
   * - amplifier tail saturated at ss_cold
     - 0.5242 V
     - min 0.272 V
     - yes
   * - amplifier output reaches Mc at 10 nA at ss_hot
     - 0.3526 V
     - max 0.7089 V
     - yes
   * - amplifier output reaches Mc at the smallest end current at ss_hot
     - 1.064 V
     - min 0.9287 V
     - yes
   * - amplifier input saturated at ss_hot
     - 0.2703 V
     - min 0.1241 V
     - yes
   * - amplifier load saturated at ss_hot
     - 0.3223 V
     - min 0.1336 V
     - yes
   * - amplifier tail saturated at ss_hot
     - 0.6074 V
     - min 0.3526 V
     - yes
   * - dummy Mc floor at tt
     - 4.144e-16 A
     - max 7.676e-12 A
     - yes
   * - dummy Mc floor at tt_cold
     - 1.565e-17 A
     - max 7.245e-12 A
     - yes
   * - dummy Mc floor at tt_hot
     - 4.739e-14 A
     - max 7.938e-12 A
     - yes
   * - dummy Mc floor at ff_cold
     - 2.205e-16 A
     - max 1.98e-11 A
     - yes
   * - dummy Mc floor at ff_hot
     - 1.968e-13 A
     - max 2.196e-11 A
     - yes
   * - dummy Mc floor at ss_cold
     - 1.482e-18 A
     - max 2.796e-12 A
     - yes
   * - dummy Mc floor at ss_hot
     - 1.276e-14 A
     - max 2.848e-12 A
     - yes
   * - net leakage at tt, worst position (node 10)
     - 4.246e-12 A
     - max 2e-11 A
     - yes
   * - net leakage at tt_cold, worst position (node 10)
     - 3.525e-12 A
     - max 2e-11 A
     - yes
   * - net leakage at tt_hot, worst position (node 10)
     - 6.414e-11 A
     - max 2e-11 A
     - no
   * - net leakage at ff_cold, worst position (node 10)
     - 1.174e-11 A
     - max 2e-11 A
     - yes
   * - net leakage at ff_hot, worst position (node 11)
     - 1.03e-10 A
     - max 2e-11 A
     - no
   * - net leakage at ss_cold, worst position (node 10)
     - 1.541e-12 A
     - max 2e-11 A
     - yes
   * - net leakage at ss_hot, worst position (node 10)
     - 5.449e-11 A
     - max 2e-11 A
     - no
   * - offset three sigma
     - 1.5 %
     - max 1.5 %
     - yes
