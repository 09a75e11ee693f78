* position: the whole input on each node of psd in turn

.param vout=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 100n
Vout iout 0 {vout}
Xpsd in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout vdd vss psd

* The input is one current of iin, moved along the chain by the voltage on
* pos: node k sinks iin at pos = k, and at a pos between two nodes the two
* share it. The sweep of pos starts each position from the solution of the
* one before, as a spot moving along the line would.
Itotal 0 total dc {iin}
Rtotal total 0 1
Vpos pos 0 1
Bin1 in1 vss i = v(total) * max(0, 1 - abs(v(pos) - 1))
Bin2 in2 vss i = v(total) * max(0, 1 - abs(v(pos) - 2))
Bin3 in3 vss i = v(total) * max(0, 1 - abs(v(pos) - 3))
Bin4 in4 vss i = v(total) * max(0, 1 - abs(v(pos) - 4))
Bin5 in5 vss i = v(total) * max(0, 1 - abs(v(pos) - 5))
Bin6 in6 vss i = v(total) * max(0, 1 - abs(v(pos) - 6))
Bin7 in7 vss i = v(total) * max(0, 1 - abs(v(pos) - 7))
Bin8 in8 vss i = v(total) * max(0, 1 - abs(v(pos) - 8))
Bin9 in9 vss i = v(total) * max(0, 1 - abs(v(pos) - 9))
Bin10 in10 vss i = v(total) * max(0, 1 - abs(v(pos) - 10))
Bin11 in11 vss i = v(total) * max(0, 1 - abs(v(pos) - 11))
Bin12 in12 vss i = v(total) * max(0, 1 - abs(v(pos) - 12))
Bin13 in13 vss i = v(total) * max(0, 1 - abs(v(pos) - 13))
Bin14 in14 vss i = v(total) * max(0, 1 - abs(v(pos) - 14))
Bin15 in15 vss i = v(total) * max(0, 1 - abs(v(pos) - 15))
Bin16 in16 vss i = v(total) * max(0, 1 - abs(v(pos) - 16))
Bin17 in17 vss i = v(total) * max(0, 1 - abs(v(pos) - 17))
Bin18 in18 vss i = v(total) * max(0, 1 - abs(v(pos) - 18))
Bin19 in19 vss i = v(total) * max(0, 1 - abs(v(pos) - 19))
Bin20 in20 vss i = v(total) * max(0, 1 - abs(v(pos) - 20))

* opposite drives on the two ends, iin / 50 each at vdrive = 1
Vdrive drive 0 0
Gdrive1 vss in1 drive 0 {iin / 50}
Gdrive20 in20 vss drive 0 {iin / 50}

.options gmin=1e-15 abstol=1e-14

.control
set num_threads=1

* A point that neither gmin nor source stepping solves ends the sweep. The
* transient op that ngspice would try next stops after 10 us, long before
* these nodes settle, and returns a state that breaks Kirchhoff's law.
optran 1 1 1 0 0 0
let ib = 100n
echo position io idd > position.txt

* every position and its driven point, in one sweep
dc vdrive 0 1 1 vpos 1 20 1
strcmp solved $curplot const
if $solved = 0
  echo Error: the sweep was not solved
  quit 1
end
let total = v(total)[0]
let good = 0
let good = length(i(vout)) eq 40
if not good
  echo Error: the sweep did not give 40 points
  quit 1
end

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  set where = "node $k"
  let at = 2 * ($k - 1)
  let driven = at + 1
  let regulated1 = $k lt 20
  let regulated20 = $k gt 1

  * Every check starts as failed, because a let that cannot be evaluated
  * leaves its vector as it was and ngspice goes on.
  foreach net in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout xpsd.vx xpsd.vg xpsd.gate1 xpsd.gate2
    let good = 0
    let good = v($net)[$&at] ge 0 and v($net)[$&at] le v(vdd)[$&at]
    if not good
      echo Error: $where puts $net outside 0 to vdd
      quit 1
    end
  end

  * Regulated ends near vx, and within 1 mV of each other when both are.
  * Each fast conveyor keeps its own offset from vx, about a millivolt, and
  * the servo holds end 20 to end 1, not to vx.
  let good = 0
  let good = not regulated1 or abs(v(in1)[$&at] - v(xpsd.vx)[$&at]) le 10m
  if not good
    echo Error: $where leaves end in1 more than 10 mV from vx
    quit 1
  end
  let good = 0
  let good = not regulated20 or abs(v(in20)[$&at] - v(xpsd.vx)[$&at]) le 10m
  if not good
    echo Error: $where leaves end in20 more than 10 mV from vx
    quit 1
  end
  let good = 0
  let good = not (regulated1 and regulated20) or abs(v(in20)[$&at] - v(in1)[$&at]) le 1m
  if not good
    echo Error: $where leaves the ends more than 1 mV apart
    quit 1
  end

  * supply current
  let good = 0
  let good = abs(i(vdd)[$&at]) le 10u
  if not good
    echo Error: $where draws more than 10 uA from the supply
    quit 1
  end

  * The driven point moves I2 - I1 by 2 iin / 50 and leaves I1 + I2 as it was,
  * so the output moves by 2 Ib (iin / 50) over the denominator.
  let good = 0
  let good = not (regulated1 and regulated20) or (i(vout)[$&driven] gt i(vout)[$&at] and (i(vout)[$&driven] - i(vout)[$&at]) * 0.9 * total le 2 * ib * total / 50)
  if not good
    echo Error: $where gives a denominator below 0.9 of the input
    quit 1
  end

  let io = i(vout)[$&at]
  let supply = -i(vdd)[$&at]
  echo $k $&io $&supply >> position.txt
end
.endc

.end
