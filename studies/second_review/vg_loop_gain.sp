* Return ratio of the vg tracking loop with the replica fed from an open-loop source
.lib cornerMOSlv.lib mos_tt
.param vx=0.7 alpha=6 cnode=1p cvg=0 iin=1n k=10
.option gmin=1e-15 abstol=1e-14

Vdd vdd 0 1.2
V1 n1 0 {vx}
V20 n20 0 {vx}
.include chain_loaded.inc

* replica with the loop broken at its feed
Vxr sr 0 {vx}
Xr sr vg vg vdd sg13_lv_pmos w=2u l=4u ng=1
Ir vg 0 dc {alpha*iin} ac 1
Cvg vg 0 {cvg}

.control
set num_threads=1

* replica pole with the model gate load alone
ac dec 50 1 100meg
let admittance = -1/v(vg)
let gm = real(admittance)
let cgate = imag(admittance)/(2*pi*frequency)
meas ac gm_vg find gm at=10
meas ac c_vg find cgate at=10
let tau_vg = c_vg/gm_vg
echo VG gm=$&gm_vg c=$&c_vg tau=$&tau_vg

* crossing of the positive real axis against node and vg capacitance
foreach c 1p 50f
  alterparam cnode=$c
  foreach g 0 0.5p 1p 2p 5p 10p 15p 20p 30p 50p
    alterparam cvg=$g
    reset
    ac dec 100 1 100meg
    let ratio = 6*(-i(V1)-i(V20))
    let ratio_re = real(ratio)
    let ratio_im = imag(ratio)
    meas ac f_cross when ratio_im=0 cross=last
    meas ac re_cross find ratio_re when ratio_im=0 cross=last
    echo CROSS cnode=$c cvg=$g f=$&f_cross re=$&re_cross
  end
end

* input position and level
alterparam cnode=1p
foreach i 1n 10n
  alterparam iin=$i
  foreach n 2 5 10
    alterparam k=$n
    foreach g 0 15p
      alterparam cvg=$g
      reset
      ac dec 100 1 100meg
      let ratio = 6*(-i(V1)-i(V20))
      let ratio_re = real(ratio)
      let ratio_im = imag(ratio)
      meas ac f_cross when ratio_im=0 cross=last
      meas ac re_cross find ratio_re when ratio_im=0 cross=last
      echo POSITION iin=$i k=$n cvg=$g f=$&f_cross re=$&re_cross
    end
  end
end
quit
.endc
.end
