* position: the whole input on each node of psd in turn

.param vout=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 100n
Vout iout 0 {vout}
Xpsd in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout vdd vss psd

Iin1 in1 vss dc {iin}
Iin2 in2 vss dc 0
Iin3 in3 vss dc 0
Iin4 in4 vss dc 0
Iin5 in5 vss dc 0
Iin6 in6 vss dc 0
Iin7 in7 vss dc 0
Iin8 in8 vss dc 0
Iin9 in9 vss dc 0
Iin10 in10 vss dc 0
Iin11 in11 vss dc 0
Iin12 in12 vss dc 0
Iin13 in13 vss dc 0
Iin14 in14 vss dc 0
Iin15 in15 vss dc 0
Iin16 in16 vss dc 0
Iin17 in17 vss dc 0
Iin18 in18 vss dc 0
Iin19 in19 vss dc 0
Iin20 in20 vss dc 0

* opposite drives on the two ends, iin / 50 each at vdrive = 1
Vdrive drive 0 0
Gdrive1 vss in1 drive 0 {iin / 50}
Gdrive20 in20 vss drive 0 {iin / 50}

.options gmin=1e-15 abstol=1e-14
* Gmin stepping fails on the whole sensor at this gmin and then falls back to
* source stepping anyway, so we go there at once: it ramps every source from
* zero as the supply does at power-up, and is several times faster.
.options gminsteps=0

.control
set num_threads=1
let ib = 100n
let total = @iin1[dc]
echo position io idd > position.txt
set last = 1

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter iin$last dc = 0
  alter iin$k dc = $&total
  set where = "node $k"

  * the solve and its driven point
  destroy all
  dc vdrive 0 1 1
  strcmp solved $curplot const
  if $solved = 0
    echo Error: $where was not solved
    quit 1
  end
  let regulated1 = $k lt 20
  let regulated20 = $k gt 1

  * Every check starts as failed, because a let that cannot be evaluated
  * leaves its vector as it was and ngspice goes on.
  foreach net in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout xpsd.vx xpsd.vg xpsd.gate1 xpsd.gate2
    let good = 0
    let good = v($net)[0] ge 0 and v($net)[0] le v(vdd)[0]
    if not good
      echo Error: $where puts $net outside 0 to vdd
      quit 1
    end
  end

  * regulated ends at vx
  let good = 0
  let good = not regulated1 or abs(v(in1)[0] - v(xpsd.vx)[0]) le 1m
  if not good
    echo Error: $where leaves end in1 more than 1 mV from vx
    quit 1
  end
  let good = 0
  let good = not regulated20 or abs(v(in20)[0] - v(xpsd.vx)[0]) le 1m
  if not good
    echo Error: $where leaves end in20 more than 1 mV from vx
    quit 1
  end

  * supply current
  let good = 0
  let good = abs(i(vdd)[0]) le 10u
  if not good
    echo Error: $where draws more than 10 uA from the supply
    quit 1
  end

  * The driven point moves I2 - I1 by 2 iin / 50 and leaves I1 + I2 as it was,
  * so the output moves by 2 Ib (iin / 50) over the denominator.
  let good = 0
  let good = not (regulated1 and regulated20) or (length(i(vout)) eq 2 and i(vout)[1] gt i(vout)[0] and (i(vout)[1] - i(vout)[0]) * 0.9 * total le 2 * ib * total / 50)
  if not good
    echo Error: $where gives a denominator below 0.9 of the input
    quit 1
  end

  let io = i(vout)[0]
  let supply = -i(vdd)[0]
  echo $k $&io $&supply >> position.txt
  set last = $k
end
.endc

.end
