.subckt psd_cancel_conveyor end vx gate vmc vbn vdd vss
Bgate gate 0 V = min(max(v(vref) + 300 * (v(end) - v(vx)), 0.4), 1.2)
Vref vref 0 dc 1.05 ac 1
Vsense end drain 0
XMc_0 drain gate Mc_s1 vmc sg13_lv_pmos w=2u l=6.165u ng=1
XMc_1 Mc_s1 gate vmc vmc sg13_lv_pmos w=2u l=6.165u ng=1
.ends psd_cancel_conveyor
