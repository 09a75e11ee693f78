* center: the whole input on node 1, split between nodes 10 and 11, and on node 20

.param vout=0.6

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 100n
Vout iout 0 {vout}
Xpsd in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 iref iout vdd vss psd

* The input is one current of iin on the node given by the voltage on pos,
* shared between the two nodes either side of a pos between them, so that
* pos = 10.5 splits it between nodes 10 and 11.
*
* The six cases (the three inputs, each also with its ends driven) are the
* steps of the source vcase. ngspice finds the first point of each step of an
* outer sweep with its operating-point procedure, and at the cold corners that
* procedure finds no operating point of the whole sensor. So every case is
* first solved at the start temperature and then followed to the corner
* temperature in 32 steps of the circuit temperature, with the input rising
* from 1 nA to iin over the first half of the way. Only the last step of each
* case, at the corner temperature with the whole input, is read, and the
* control script checks both. The 32 steps were chosen on 42 runs of the whole
* sensor (the study "Solving the whole sensor at the cold corners"). The start
* is 80 C, because with the servo the first point at 95 C is not found at the
* fast and slow corners, where it is at 80 C, and the path runs up from there
* to the 85 C corners.
.param start=80
Vcase case 0 0
Vcorner corner 0 0
Viin nominal 0 {iin}
Btemper temper 0 v = temper
Btotal 0 total i = 1n + ({iin} - 1n) * min(1, max(0, 2 * ({start} - temper) / ({start} - v(corner))))
Rtotal total 0 1
Bpos pos 0 v = pwl(v(case), 0, 1, 1, 1, 2, 10.5, 3, 10.5, 4, 20, 5, 20)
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

* opposite drives on the two ends, iin / 50 each at vdrive = 1, in the cases
* that follow each input
Bdrive drive 0 v = pwl(v(case), 0, 0, 1, 1, 2, 0, 3, 1, 4, 0, 5, 1)
Gdrive1 vss in1 drive 0 {iin / 50}
Gdrive20 in20 vss drive 0 {iin / 50}

.options gmin=1e-15 abstol=1e-14

.control
set num_threads=1

* A point that source stepping does not solve ends the sweep. gmin stepping is
* left out: it failed in every first solve of the whole sensor whose log was
* read, at a cost of about 3 s each, and the transient op that ngspice would try
* next stops after 10 us, long before these nodes settle, and returns a state
* that breaks Kirchhoff's law.
optran 1 0 1 0 0 0
let ib = 100n
echo case io idd > center.txt

let good = 0
let start = 80
let good = abs($temp - start) ge 1
if not good
  echo Error: the corner temperature is within 1 C of the start at 80 C
  quit 1
end
alter vcorner dc = $temp
let step = ($temp - start) / 32
let steps = 33

* each case from the start to the corner temperature
dc temp $&start $temp $&step vcase 0 5 1
strcmp solved $curplot const
if $solved = 0
  echo Error: the sweep was not solved
  quit 1
end
let good = 0
let good = length(i(vout)) eq 6 * steps
if not good
  echo Error: the sweep did not give 6 cases of 33 temperatures
  quit 1
end
let input = v(nominal)[0]

set index = 0
foreach case first split last
  set where = "the $case input"
  let at = (2 * $index + 1) * steps - 1
  let driven = at + steps
  let regulated1 = $index lt 2
  let regulated20 = $index gt 0

  * Every check starts as failed, because a let that cannot be evaluated
  * leaves its vector as it was and ngspice goes on.
  foreach point $&at $&driven
    let good = 0
    let good = abs(v(temper)[$point] - v(corner)[$point]) le 1u and abs(v(total)[$point] - v(nominal)[$point]) le 1e-6 * v(nominal)[$point]
    if not good
      echo Error: $where was read away from the corner temperature or the whole input
      quit 1
    end
  end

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
  let good = not (regulated1 and regulated20) or (i(vout)[$&driven] gt i(vout)[$&at] and (i(vout)[$&driven] - i(vout)[$&at]) * 0.9 * input le 2 * ib * input / 50)
  if not good
    echo Error: $where gives a denominator below 0.9 of the input
    quit 1
  end

  let io = i(vout)[$&at]
  let supply = -i(vdd)[$&at]
  echo $case $&io $&supply >> center.txt
  let next = $index + 1
  set index = $&next
end
.endc

.end
