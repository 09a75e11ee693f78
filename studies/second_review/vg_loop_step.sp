* vg tracking loop of the 20-node chain, 1 nA to 1.1 nA step on node 10
.lib cornerMOSlv.lib mos_tt
.param vx=0.7 alpha=6 cnode=1p cvg=0 iin=1n k=0
.option gmin=1e-15 abstol=1e-14

Vdd vdd 0 1.2
V1 n1 0 {vx}
V20 n20 0 {vx}
.include chain_loaded.inc
Istep n10 0 pulse(1n 1.1n 1m 1u 1u 1 2)

* replica fed alpha (I1 + I2)
Vxr sr 0 {vx}
Xr sr vg vg vdd sg13_lv_pmos w=2u l=4u ng=1
Fr1 vg 0 V1 {-alpha}
Fr20 vg 0 V20 {-alpha}
Cvg vg 0 {cvg}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 1p 50f
  alterparam cnode=$c
  foreach g 0 2p 15p 30p
    alterparam cvg=$g
    reset
    tran 0.5u 11m 0 0.5u
    let isum = -i(V1)-i(V20)
    let position = (i(V20)-i(V1))/(i(V1)+i(V20))
    wrdata step_{$c}_{$g} isum v(vg) v(n10) position
  end
end
quit
.endc
.end
