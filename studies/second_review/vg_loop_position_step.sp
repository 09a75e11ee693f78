* vg tracking loop of the 20-node chain, 1 nA moved from node 10 to node 11
.lib cornerMOSlv.lib mos_tt
.param vx=0.7 alpha=6 cnode=1p cvg=0 iin=1n k=0
.option gmin=1e-15 abstol=1e-14

Vdd vdd 0 1.2
V1 n1 0 {vx}
V20 n20 0 {vx}
.include chain_loaded.inc
Ifrom n10 0 pulse(1n 0 1m 1u 1u 1 2)
Ito n11 0 pulse(0 1n 1m 1u 1u 1 2)

* replica fed alpha (I1 + I2)
Vxr sr 0 {vx}
Xr sr vg vg vdd sg13_lv_pmos w=2u l=4u ng=1
Fr1 vg 0 V1 {-alpha}
Fr20 vg 0 V20 {-alpha}
Cvg vg 0 {cvg}

* tail figure as in the step bench, last 1 ms of a 5 ms window
.control
set num_threads=1
foreach c 1p 50f
  alterparam cnode=$c
  foreach g 0 2p 15p 30p
    alterparam cvg=$g
    reset
    tran 0.5u 6m 0 0.5u
    let position = (i(V20)-i(V1))/(i(V1)+i(V20))
    let isum = -i(V1)-i(V20)
    meas tran before find position at=0.99m
    meas tran after find position at=6m
    meas tran tail pp position from=5m to=6m
    meas tran isum_end find isum at=6m
    let tail_pct = 100*tail/abs(after-before)
    echo SETTLE cnode=$c cvg=$g before=$&before after=$&after tail_pp_pct=$&tail_pct isum_end=$&isum_end
  end
end
quit
.endc
.end
