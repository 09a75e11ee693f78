Sizing
======

We size every device of the position sensor from tables and equations. No
simulation runs inside the sizing loop. ngspice is used twice, before and
after: ``make data`` characterises unit devices into ``data/``, and
``make opcheck`` holds the sized devices and the chain cell to ngspice
operating points at tt, 27 C. The figures of the default sensor are in the
generated sizing report (``doc/sizing_report.rst``, written by
``make report``).

Tables
------

Each table is one device size at one corner of the specification, swept in
saturation (VDS of 0.6 V in magnitude) from 0.4 V below the source to the supply. It
gives the current per square and gm/ID against the gate drive. The low end
of the sweep shows only the drain junction, which gives the junction leakage
per um of width. The sizes are W of 1 and 10 um against L of 2, 5, 10, 30 and
100 um for both device types, with lengths above 10 um drawn as series
stacks as the layout draws them. One more pMOS table puts the source 0.5 V
below the n-well, as a chain device sits (source at vx, well at vdd). The
sizing takes the table nearest in W and L on a log scale. We need that many
sizes because this process does not scale. In an earlier ``make opcheck`` run
with a single 10 by 10 um table per device type, the W = 0.66 um,
L = 132 um output mirror came out 38 mV away from its predicted VGS.

The gate current tables hold source and drain at the end-node voltage
(0.7 V) and the bulk at its rail, and sweep the gate.

The Pelgrom coefficients are read from the kit's mismatch library when the
engine runs (sigma of VT per device is A_VT / sqrt(W L)).

Rules
-----

=============== ===================================================================
Rule            Statement
=============== ===================================================================
Mismatch        W L is at least (A_VT / sigma_VT)^2, with sigma_VT from the
                device's share of the offset budget. The shares of the plan
                are scaled so that their root sum of squares is exactly
                0.5 % (1.5 % at three sigma).
Inversion       At its largest current at ss, 0 C, gm/ID of Mc, M3/M4 and the
                replica stays above 0.85 of its peak. This sets the least W/L.
Floor           The channel current of Mc at its idle drive (gate at vdd,
                source on vmc 0.2 V lower) at ff, 85 C is at most a third of
                the smallest end current (1 nA / 19). This sets the greatest
                W/L. Below zero drive the channel is extrapolated with the
                weak-inversion slope, because the table there shows the
                junction only.
Headroom        The translinear tail sits n UT ln((Ib / S34) / (Imin / Sc))
                above vmc, and must stay 4 UT under vdd at ff, 85 C. This sets
                the least ratio of the W/L of M3/M4 over that of Mc.
Injection       The gate current of the amplifier input on the end node, half
                of its area at VGS and half at VGD, at ff, 85 C, is at most a
                third of the smallest end current. The same bound is checked
                for the 19 chain gates at the smallest input, at every corner.
Sink            The end sink, a pMOS held at zero drive, must exceed the
                junction and gate leakage into its end node by more than the
                idle current of Mc, and by no more than a third of the
                smallest end current, at every corner.
Strong          Mirrors, loads and tails run at gm/ID = 8 at tt, 27 C, with
                the area from their share of the budget.
Model range     Every finger is at most 10 um wide and every segment at most
                10 um long.
=============== ===================================================================

Choices
-------

The rules start from a few choices, kept in the ``Design`` dataclass: vx at
0.7 V, the vmc rail 0.2 V below vdd, a 200 nA tail in each conveyor
amplifier, an input pair of W/L = 40 so that it runs near VGS = 0, and a
quarter of the amplifier's offset variance given to its loads. The copies of
Mc that feed the replica have alpha times its W/L but only one segment of
its length, because their mismatch moves only alpha.

Open findings
-------------

The engine reports three findings that the design does not meet yet, with
the figures of the sizing report. They are listed in ``doc/misses.rst`` with
their tests.

* A zero-drive pMOS sink does not track the leakage into the end node. Sized
  to cover it at ff, 85 C, it falls short at the six other corners, because
  the channel current and the junction leakage change differently with
  process and temperature. The conveyor needs another way to hold an idle end.
* The chain gates draw 18 to 57 pA at the smallest input at five corners,
  above the injection bound. It acts as a gain error at 1 nA.
* The injection estimate of the amplifier input is about 3.8 times the
  simulated gate current at ff, 85 C. It errs on the safe side.
