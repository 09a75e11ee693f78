* ideal psd whose node 12 sits above vdd
.subckt psd in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout vdd vss
Vx vx vss 0.7
Vg vg vss 0.6
Vgate1 gate1 vss 0.9
Vgate2 gate2 vss 0.9
Viref iref vss 0.5
Isupply vdd vss 5e-07
Vn1 in1 vss 0.7
Vn2 in2 vss 0.68
Vn3 in3 vss 0.68
Vn4 in4 vss 0.68
Vn5 in5 vss 0.68
Vn6 in6 vss 0.68
Vn7 in7 vss 0.68
Vn8 in8 vss 0.68
Vn9 in9 vss 0.68
Vn10 in10 vss 0.68
Vn11 in11 vss 0.68
Vn12 in12 vss 1.25
Vn13 in13 vss 0.68
Vn14 in14 vss 0.68
Vn15 in15 vss 0.68
Vn16 in16 vss 0.68
Vn17 in17 vss 0.68
Vn18 in18 vss 0.68
Vn19 in19 vss 0.68
Vn20 in20 m20 0
Bn20 m20 vss V = 0.7 + 0 * (-i(Vn1) > {iin} / 2 ? 1 : 0)
B1 one vss V = -i(Vn1) - 1 * (0.947368421053 * i(Vn2) + 0.894736842105 * i(Vn3) + 0.842105263158 * i(Vn4) + 0.789473684211 * i(Vn5) + 0.736842105263 * i(Vn6) + 0.684210526316 * i(Vn7) + 0.631578947368 * i(Vn8) + 0.578947368421 * i(Vn9) + 0.526315789474 * i(Vn10) + 0.473684210526 * i(Vn11) + 0.421052631579 * i(Vn12) + 0.368421052632 * i(Vn13) + 0.315789473684 * i(Vn14) + 0.263157894737 * i(Vn15) + 0.210526315789 * i(Vn16) + 0.157894736842 * i(Vn17) + 0.105263157895 * i(Vn18) + 0.0526315789474 * i(Vn19))
B2 two vss V = -i(Vn20) - 1 * (0.0526315789474 * i(Vn2) + 0.105263157895 * i(Vn3) + 0.157894736842 * i(Vn4) + 0.210526315789 * i(Vn5) + 0.263157894737 * i(Vn6) + 0.315789473684 * i(Vn7) + 0.368421052632 * i(Vn8) + 0.421052631579 * i(Vn9) + 0.473684210526 * i(Vn10) + 0.526315789474 * i(Vn11) + 0.578947368421 * i(Vn12) + 0.631578947368 * i(Vn13) + 0.684210526316 * i(Vn14) + 0.736842105263 * i(Vn15) + 0.789473684211 * i(Vn16) + 0.842105263158 * i(Vn17) + 0.894736842105 * i(Vn18) + 0.947368421053 * i(Vn19))
Bout vss iout I = 1e-07 * (v(two) - v(one)) / (v(one) + v(two))
.ends psd
