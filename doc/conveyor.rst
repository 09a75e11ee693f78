End conveyors and the servo
===========================

Each chain end is held by a fast conveyor, and a slow servo trims conveyor 2
so that end 2 follows end 1. The fast loops carry the signal and are built for
their phase margin; the servo alone sets the difference between the ends. The
sizes below are those of the default sensor (``doc/sizing_report.rst`` has
every device); the studies named here hold the runs behind them.

Fast conveyor (``psd_conveyor``, placed twice)
----------------------------------------------

A mirror OTA compares the end with ``vx`` and drives a pMOS source follower
whose source is Mc's gate node. A pull-up from the rail ``vpu`` feeds that node.
The OTA's output is the loop's one compensated node, with a series
``cap_cmim`` and ``rhigh`` to ground. The resistor is shunted by an nMOS whose
gate follows a copy of Mc's current, so the lead zero follows the end current
(the fast conveyor study: a fixed network reached 37.6 degrees at best, the
tracking zero 47.0 degrees and 14.0 dB over 42 points on a single-end bench).

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Current
     - Role
   * - Mina, Minb
     - 35 / 3.5 nMOS
     - 50 nA each
     - input pair, gates on vx and on the end
   * - Mtail
     - copy of the iref diode
     - 100 nA
     - tail
   * - Mtrima, Mtrimb
     - 0.3 / 250 nMOS
     - 7 nA each
     - trim pair on the loads; conveyor 1 has both gates on the trim reference
   * - Mtrimtail
     - 0.47 / 336 nMOS
     - 14 nA
     - trim tail
   * - Mloada, Mloadb
     - 10 / 5 pMOS
     - 57 nA
     - diode loads
   * - Mup, Mturn
     - 10 / 10 pMOS
     - 28.5 nA
     - copies at half the loads' W/L
   * - Mdiode, Mdown
     - 1.3 / 20 nMOS
     - 28.5 nA
     - mirror of the down branch
   * - Mcas
     - 10 / 5 nMOS
     - 28.5 nA
     - cascode, gate on vcas
   * - Mfollower
     - 120 / 1 pMOS, well on its source
     - 100 nA
     - follower onto Mc's gate
   * - Mpull
     - 10 / 10 pMOS, source on vpu
     - 100 nA
     - pull-up
   * - Ccomp, Rzero
     - 5 pF, 12 MOhm (80 bodies of 0.5 / 46.2 um)
     -
     - lead network
   * - Mzerocopy, Mzerodiode, Mzeroshunt
     - 1 / 2.5 pMOS, 0.3 / 40 and 0.75 / 40 nMOS
     - the end current
     - tracking shunt of Rzero
   * - Mstart
     - 1 / 8.1 pMOS, vpu to the output, gate on vmc
     - off
     - lifts the output when vmc sags to vx
   * - Mc
     - 4.77 / 0.3 drain segment, then 3 x 10.31 / 8.435 ng=2
     - the end current
     - output device on vmc

The cascode bias is a copy of Mcas stacked on a copy of Mdiode at the same
current, so the cascode's source sits at Mdiode's VGS at every corner and
both mirror drains see the same voltage. This took the conveyors' own offset
from vx from -1.1 to +3.0 mV down to within 0.6 mV at all seven corners
(whole sensor, 1 nA on node 5, before the servo was added).

Drain segment
-------------

Mc's drain is a narrow segment, so that its p+ edge on the end node is short.
At the kit's least length the segment's threshold rises and it weighs far
more than its L/W: 2.6 by 0.13 um takes 25 % of the current at ss, 0 C (the
study "Weight of the drain segment"). At 0.3 um length the weight stays between
3.7 and 6.3 % over the three corners, so the segment is 4.77 by 0.3 um, and the
sizing counts its sigma of VT at 2.6 times its L/W share.

Rails and biases
----------------

``vpu`` is a flipped voltage follower on vmc's reference ``vset``: a pMOS with
its gate on vset senses vpu and drives the gate of a pass device from vdd, so
the pass device needs no saturation margin in the small drop that vpu leaves
it. vpu sits 0.11 to 0.19 V above vmc over the corners and loads (sizing checks
"vpu above vmc"). An idle Mc's gate stops at vpu. The pull-up reference is a
pMOS diode on vpu at 25 nA.

The follower's loop has two high-impedance nodes, the pass device's gate
``vpux`` and ``vpu`` itself, so a ``cap_cmim`` from vpux to vdd (Ccomppu) makes
vpux its dominant pole. The loop crosses near 1.6 times the follower's gm
over that capacitance, the pass device adding its gain into vpu, and its
second pole is the follower's own, at 336 to 530 kHz over the corners (the
local loops study). The sizing puts the unity at tan(25 degrees) of 330 kHz
where that is largest, which gives 0.71 pF and 65 to 69 degrees over the
corners by the two-pole estimate (sizing checks "vpu loop phase margin").

Servo (``psd_servo``)
---------------------

A pMOS pair (40 / 10 um, own well) compares end 2 with end 1 into nMOS diode
loads (0.2 / 400 um), a gain of about 7. A pMOS transconductor at about
0.3 nA per side integrates the difference on a 5 pF ``cap_cmim`` through a
hold switch. pMOS followers put the integrator and the trim reference onto
the two trim gates of conveyor 2. An idle detector compares both Mc gates with
vmc (its reference device 8 / 2 um, so the threshold is about n UT ln 8 above
vmc) and opens the hold switch while either gate is idle. A long pMOS clamps
the integrator at the top of the trim window. The servo takes its own nMOS
reference from a 20 nA copy of the normalizer's tail.

The transconductor's nMOS mirror takes its gate from a helper follower on
m1, so that the tunneling of its long gates does not load m1. That helper
loop (m1, the helper's source mg on the mirror gates, the mirror's drain
back on m1) has its second pole at mg, at 47 kHz or more (the local loops
study), and the mirror stacks add phase of their own near it. A
``cap_cmim`` from m1 to vss (Chelper, 0.44 pF) puts the unity a decade under
that pole with the whole transconductor tail in the mirror (sizing checks
"helper loop"). The extra pole on m1 sits near 1 kHz, far above the servo's
crossover.

The servo study gives
its figures: systematic end difference within 37 uV at 0 C and 27 C and -80
to -131 uV at 85 C, 207 uV sigma over 40 samples at tt, 27 C, crossover 52 to
68 Hz with 89 to 92 degrees.

Cancellation conveyor (``psd_cancel_conveyor``)
-----------------------------------------------

The dummy's node integrates its tunneling, so its amplifier has flat gain: one
stage of 20 nA a side (pair 10 / 2 um, mirror 1 / 2 um) whose output
conductance on Mc's gate gives a gain of about 25, and a 1.95 pF ``cap_cmim`` on
the node. The two-stage amplifier that it replaces oscillated (443 mV peak to
peak on Mc's gate at tt, 27 C, 10 nA on node 1).
