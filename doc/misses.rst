Listed misses
=============

These are cases that the project has written and that fail today. They stay
in the tests as expected failures, so that CI runs them and reports a pass as
a change, and they gate nothing until the part that they test is mended.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - What fails
     - Where it is mended
   * - ``tests/test_sizing.py::test_sink_covers_the_leakage_at_every_corner``
     - A pMOS end sink held at zero drive, sized at ff and 85 C, falls short
       of the junction and gate leakage into the end node at the six other
       corners (by 0.9 pA at ss, 0 C up to 43 pA at ss, 85 C, sizing report
       of ``make report``). The channel current of the sink and the junction
       leakage change differently with process and temperature.
     - The conveyor, whose idle end needs another circuit (second review,
       case S2)
   * - ``tests/test_sizing.py::test_chain_gate_current_within_limit``
     - At the smallest input (6 nA per chain device) the gate current of the
       19 chain gates is 18 to 57 pA at five corners, above a third of the
       smallest end current (17.5 pA). It is drawn evenly from the chain
       nodes, so it acts as a gain error at 1 nA.
     - The chain size (a wider device lowers its VSG) or the bias of vg
   * - ``tests/test_hand_checks.py::test_amplifier_injection_against_simulation``
     - The sizing estimates the gate current of the amplifier input from a
       table taken with source and drain tied, half of the area at VGS and
       half at VGD. For the sized input device at ff and 85 C it gives
       6.5 pA where ngspice gives 1.7 pA in the real bias. The estimate
       errs on the safe side, but it misses the hand-check tolerance.
     - The gate table (a second drain voltage) or the estimate
   * - The ``step`` bench behind the ``settled`` row (not written yet)
     - A study of the vg loop shows that the peak-to-peak figure alone reads
       0.05 % on a sensor whose loop has latched, so the row can pass a dead
       sensor.
     - The ``step`` bench, which must also compare the final value of each
       window with the operating point
