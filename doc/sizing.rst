Sizing
======

We size every device of the position sensor from tables and equations, and
no simulation runs inside the sizing. ngspice is used before and after it:
``make data`` characterises unit devices into ``data/``, and ``make opcheck``
and the hand checks in ``tests/test_hand_checks.py`` hold the result to
ngspice in the bias that the circuit gives each device. The figures of the
default sensor are in the generated sizing report (``doc/sizing_report.rst``,
written by ``make report``), and ``python3 -m schwerpunkt.sizing --spec FILE``
sizes another specification.

The engine is split by block (``schwerpunkt/sizing/``): ``chain.py``,
``cancel.py``, ``conveyor.py``, ``normalizer.py`` and ``bias.py`` size their
devices, ``leakage.py`` and ``currents.py`` hold the leakage rule and the
kit's currents of one device, ``rules.py`` holds the rules that every block
shares, and ``sensor.py`` sizes the whole sensor and writes the report.

Tables
------

Each drain-current table is one device size at one corner of the
specification, swept in saturation (VDS of 0.6 V in magnitude) from 0.4 V
below the source to the supply. It gives the current per square and gm/ID
against the gate drive. The sizes are W of 1 and 10 um against L of 2, 5,
10, 30 and 100 um for both device types, with lengths above 10 um drawn as
series stacks as the layout draws them, and the engine takes the table
nearest in W and L on a log scale. Two more nMOS tables (W = 10 um,
L = 2 and 5 um) put the source 0.6 V above the substrate, as the conveyor's
input pair sits. We interpolate between them and the tables with the source
at the bulk with the square-root law of the body effect, and iterate the
source voltage. At tt the input's VGS at 100 nA is then 0.12 V, where the
source at the bulk gives 0.012 V.

Next to them, ``make data`` writes two leakage tables per corner. Both are
signed, with positive current flowing into the device terminal. The gate
table comes from two W = 10 um devices, 10 um and 1 um long, with source and
drain tied, and splits their gate current into an area part per um2 and an
edge part per um of width of one overlap edge. A device draws half its area
part at the source drive and half at the drain drive, plus one edge at each.
For a saturated input device this comes within 3 % of ngspice at four
corners, where the channel at the mean of the two drives got the sign wrong
at tt. The pMOS table has its well at its source and the nMOS table its
source 0.6 V above the substrate, as they sit in the sensor. For a chain
device of 8.105 by 3.155 um at VSG = 0.2 V and ff, 85 C the table gives
11.15 pA where ngspice gives 11.13 pA, and the area scaling of one 10 by
10 um table gave 3.1 pA.

The junction table gives the leakage of a p+ diffusion in n-well from 50 mV
forward to 0.6 V reverse. In this kit nearly all of it flows at the
diffusion's edge along the gate, which is W long for the source and for the
drain whatever the finger count, so the table has a gate-edge part next to
its area and perimeter parts. The area and perimeter come from the kit's own
formula for a device drawn with ``as = 0``.

The Pelgrom coefficients are read from the kit's mismatch library when the
engine runs (sigma of VT per device is A_VT / sqrt(W L)).

Saturation
----------

A device is saturated with margin when its drain-source voltage exceeds its
overdrive plus 4 UT, with the overdrive taken as 2 / (gm/ID) less its
weak-inversion value 2 n UT. In weak inversion that is 4 UT, and in strong
inversion it is close to VGS - VT plus 1.4 UT. The conveyor amplifier and
the normalizer's tail are held to it at every corner.

Blocks
------

=============== ===================================================================
Block           Rules
=============== ===================================================================
Chain           The gate area comes from the chain's share of the offset budget
                (0.21 % sigma) at U for the cold corners. The shape is square
                unless the replica's floor asks for a narrower device: the
                replica is diode-connected, so its zero-drive current must stay
                50 times below the smallest current that it carries (6 nA at
                1 nA), which at ff, 85 C gives W/L = 0.82. A square device
                tunnels least for its area.
Cancellation    The dummy has the chain's 19 devices with source and drain on
                the node dn. Two copies of the dummy's Mc return its current to
                the ends. Their mismatch moves the output by
                25 Icancel e / Iin percent of the span, which sets their area
                from a share of 0.05 %. Their drains sit on the end nodes in
                wells at vmc, where junction leakage grows with W, so they are
                1 um wide and take their area in length. The dummy's Mc is two
                copies wide. The small amplifier on dn has the conveyor's
                topology with an input pair whose area minimises its gate
                current plus its offset times the dummy current's slope.
Mc              Weak inversion at 10 nA at ss, 0 C (gm/ID at 0.85 of its peak)
                sets the least W/L. Its idle current with the gate at vdd,
                0.2 V above its source on vmc, must stay a third below the
                smallest end current at ff, 85 C, which sets the greatest.
                The area comes from its share.
Amplifier       A five-transistor first stage with an nMOS input pair near
                VGS = 0 and pMOS loads in weak inversion, and a pMOS
                common-source second stage that drives Mc's gate. The end node
                drives the input on the mirror's output side, because the
                second stage inverts. The input area comes from the
                amplifier's share at W/L = 10, the loads' area from the share
                left to them, referred to the input by the ratio of gm/ID, and
                the second stage runs at the loads' current density, so that
                the first stage sits balanced. Every device must be saturated
                with margin while Mc's gate moves from its value at 10 nA to
                its value at the smallest end current, with the junction and
                gate currents at the end node taken off Mc's share.
Normalizer      The tail source runs at gm/ID = 20, so that its saturation
                voltage fits under the translinear pair. The tail sits
                n UT ln((Ib / S34) / (Iin / Sc)) above vmc whatever the
                position, so the pair's W/L rises until the tail source keeps
                its margin at the smallest input at every corner. The output
                mirror runs at gm/ID = 8 with the area of its share.
Bias            The nMOS diode on iref, at gm/ID = 8, biases every nMOS tail and
                sink, and a copy of it runs the pMOS diode of the normalizer's
                tail. vx comes from a pMOS diode over an nMOS diode, buffered by
                a five-transistor amplifier and an nMOS follower. vmc is a pMOS
                shunt follower fed from vdd, whose drop is the difference of two
                VSG, at least vmc_drop at 85 C. The copies of Mc feed a long
                nMOS mirror that sinks alpha (I1 + I2) from vg, whose diode
                keeps its zero-drive current 50 times under 6 nA. A start-up
                device on each Mc gate is off at the rail's drop and overpowers
                the second stage's sink once vmc sags to vx (the bias study in
                ``studies/bias``).
=============== ===================================================================

Every finger is at most 10 um wide and every segment at most 10 um long. A
length that rounds just past one segment is held at one segment, with the
width raised to keep the area.

Offset budget
-------------

The shares are scaled so that their root sum of squares is exactly 0.5 %
(1.5 % at three sigma), with U = n UT at the cold corners.

=================================== ============================= ========
Contributor                         Offset in percent of span     Share
=================================== ============================= ========
End voltages of the two amplifiers  100 (alpha / 19) dV / UT      0.38 %
Chain devices                       100 (sqrt(18) / 38) dVT / U   0.21 %
Mc pair                             100 dVT / (4 U)               0.18 %
Translinear pair                    100 dVT / (4 U)               0.13 %
Output mirror                       100 dI / (2 Ib)               0.12 %
Cancellation copies                 25 Icancel e / Iin            0.05 %
=================================== ============================= ========

Leakage rule
------------

At the smallest input (1 nA), the net current that the chain and both end
nodes draw from the conveyors or give to the input must stay within 20 pA at
every corner, for the worst of the 20 input positions. The engine builds it
from these terms, each at the real voltages of its nodes:

* the chain's node voltages, from the chain's linear form in
  exp(-(vx - v) / UT) with the ends at vx and each device carrying alpha
  times the input when saturated,
* the gate current of every chain device at its own VSG and VDG,
* the junctions of every chain diffusion at its drop below vx,
* the dummy's current returned by the copies, with the small amplifier's
  gate current and the junction of the dummy Mc's drain on dn,
* at each end node, the input device's gate current in its real bias, Mc's
  gate current at its drain, and the junctions of the drains of Mc and of
  the copy in their wells at vmc,
* at an idle end, Mc's channel and gate current with its gate at vdd,
* and, added on the worst side, three sigma of the copies' mismatch and of
  the small amplifier's offset.

In ``make test`` (the hand checks), the rule's chain terms at ff, 85 C came
within 4 pA of ngspice: 32.3 pA predicted against 28.8 pA simulated for a
spot on node 10, 65.9 pA against 62.6 pA for node 20, and -33.6 pA against
-35.4 pA and 0.0 pA against -1.1 pA with the cancellation. The rule holds at
the four corners at 27 C and below and fails at the three at 85 C, where the
drain junctions of Mc, the chain's own junctions and the input device's gate
current give 54 to 99 pA to the chain. That case is a listed miss, and the
leakage study in ``studies/leakage_residual`` takes it apart for review.

Operating-point check
---------------------

``make opcheck`` simulates the chain cell, both conveyors and the normalizer
together, with ideal references only where the bias cell will sit: vx on the
well and the amplifiers' reference, vmc, the replica fed with alpha times the
input, and the tails mirrored from ideal currents. The input is on node 5,
so that the two end currents differ by 15 to 4. It runs 10 nA and 1 nA at
tt, 27 C, 10 nA at ss, 0 C and 1 nA at ff, 85 C, and compares every node
voltage that the sizing predicts within 10 mV, every current within 25 %,
both ends within 1 mV of vx, and the output within 2 % of 2 Ib of the ideal
ratio. A factor of 2 in any current rule is 25 to 30 mV of VGS in weak
inversion and fails it, and so does the input's VGS with the source at the
bulk. In the run of this commit all 56 comparisons were within tolerance,
with both ends within 50 uV of vx.

It then runs the same four cases on the whole sensor, the cell ``psd`` from
``build/views/psd.spice``, fed only by vdd, an ideal 100 nA into ``iref``,
ideal sinks on the inputs and ``iout`` held at 0.6 V. Every device with a
defined current is held to the current that the sizing gives it in that
case, within 25 %. The replica, ``Mvg`` and ``Msum`` carry alpha (I1 + I2)
plus the start-up current, the chain devices carry the end current of their
side of the spot (one row per side, the device furthest out), the follower
carries its bleed plus the replica's current, and the shunt carries the rail
current less what both Mc, the copies and the dummy's conveyor draw from
vmc. The dummies, the follower's gate capacitor and the two start-up devices
of the rail, which are off, are listed as not compared. The node voltages
are held to the sizing's own figures:

.. list-table::
   :header-rows: 1

   * - Node
     - Prediction
     - Tolerance
   * - vx
     - the design's vx
     - 60 mV, the bias cell's own
   * - vx reference
     - the divider's solution
     - 10 mV
   * - vmc
     - vdd less the rail's drop at its load
     - 10 mV
   * - vg
     - vx less the replica's VSG at its current
     - 10 mV
   * - Mc gates, translinear tail
     - from vmc, as in the core
     - 10 mV
   * - Amplifier and buffer nodes
     - at the simulated vx
     - 10 mV
   * - Bias diodes, vmc reference, vg sink
     - VGS of the diode at its current
     - 10 mV
   * - Both ends, the dummy's node
     - the simulated vx
     - 1 mV

Nodes that hang from vx or vmc are predicted from the simulated vx and vmc,
so that an error of either counts once, in its own row. The deck solves
each case at 95 C and follows it down to the corner's temperature in 32
steps of the circuit temperature, as the center bench does, because from the
start ngspice finds no operating point at ss, 0 C (the study "Solving the
whole sensor at the cold corners"); the last point is compared. The deck
leaves ngspice's gmin stepping at its default. A point that ngspice could
solve only with its transient op fallback fails, because at ss, 0 C that
fallback has returned points that break Kirchhoff's current law.

In the ``make opcheck`` run made for the commit that added this part, 250 of
the 336 whole-sensor comparisons were within tolerance, and ss, 0 C found no
operating point. With the temperature path (``make opcheck`` on the commit
that added it), all four cases solve and 324 of the 336 comparisons are
within tolerance. The misses are twelve node voltages, three in each case:
the vx amplifier's tail node 20 to 23 mV below the sizing's figure, the vx
follower's gate 27 to 28 mV above it, and the dummy conveyor's tail node
14 mV below it. All device currents are within 25 %. These are listed misses
(Listed misses, in the project's documents), printed as such and gating
nothing; ``make opcheck`` fails on any other miss, on any miss of the core,
and on a listed one that is met.

Open findings
-------------

* The leakage rule at 85 C, above.
* The conveyor loop with the two-stage amplifier is unstable without
  compensation, and a Miller capacitor with a nulling resistor reaches a
  phase margin of 45 degrees at every case only at 50 pF, more area than the
  whole sensor has (the loop study in ``studies/conveyor_loop``). The DC
  sizing does not depend on it, but the step bench does, and the loop needs a
  change that must be reviewed first.
* The idle Mc's channel current reads about six times low from the tables
  (listed miss).
