# schwerpunkt

schwerpunkt generates current-mode centroid front ends for the IHP SG13G2 process (1.2 V core devices). A frozen dataclass specification goes in, and sized `sg13_lv_nmos`/`sg13_lv_pmos` netlists, a GDS drawn with `klayout.db` and a LEF abstract come out. The first design is the 20-node position sensor of "Progress in VLSI optical position-sensitive circuits" (Section 2): a chain of subthreshold pMOS pseudo-resistors, two current conveyors that hold the chain ends, and a translinear normalizer that gives Io = Ib (I2 - I1) / (I2 + I1).

Devices are sized from gm/ID tables and Pelgrom's law, never from a simulation in the loop. `schwerpunkt.characterise` sweeps unit `sg13_lv_nmos` and `sg13_lv_pmos` devices at the specification's seven corners and writes the tables in `data/`. `schwerpunkt.sizing` sizes every device of the sensor from them, block by block, and writes `doc/sizing_report.rst`, and `schwerpunkt.opcheck` simulates the chain, both conveyors and the normalizer together, then the whole sensor in its own bias, and holds every node voltage and device current that the sizing predicts to ngspice, at four cases over the corners. The rules are explained in `doc/sizing.rst`. `schwerpunkt.model` is a numpy model of the chain and the ratio, written apart from the sizing, and tests hold it to the simulated core and, through the position bench, to the whole sensor at tt, 27 C at every input position; two planted faults in `tests/faults/` (a swapped I1 and I2, a halved Ib) must fail that test, and sign-off plants them to see that they do.

Today the generator writes the whole sensor `psd` as a netlist (`views/psd.spice`: the chain, two fast conveyors, the precision servo that trims conveyor 2 to end 1, the normalizer, the cancellation of the chain's gate tunneling and the bias cell with the start-up path of the vg loop and the pull-up rail `vpu`; the conveyors, the servo and the rails are described in `doc/conveyor.rst`), and draws the chain cell `psd_chain` (19 pMOS between 20 nodes and the replica that sets their common gate `vg`, all in one n-well on its own pin `well`, which the bias drives from `vx`), with the size that the engine gives. The other cells' layouts and the whole sensor's layout follow. The benches `position` and `center` in `benches/` are ngspice decks with control scripts that sign-off runs on the schematic until the layout exists; they check every solve and end with an error on a bad one. Their figures, with the run that made them, are in the datasheet draft (`doc/datasheet.rst`), whose transfer-curve plot `python3 -m schwerpunkt.transfer_plot` draws from the position bench's run folders.

## Commands

Build the default sensor into `build/` (GDS in `build/gds/`, netlists and LEF in `build/views/`):

    make

Run the tests:

    make test

Both need `PDK_ROOT` to name the folder that holds `ihp-sg13g2`, ngspice on the `PATH`, and `python3` (3.11 or newer) with its `venv` module. On first use, and again after a change to `pyproject.toml`, they make a Python environment in `.venv/` and install the project into it with its packages (`pip install -e ".[test]"`), which needs access to the package index. Every target then runs `.venv/bin/python`. An interpreter of your own that already has the packages can be given instead (`make test PYTHON=python3`). Without a usable `PDK_ROOT` the tests stop at once and say so.

The build prints the sizing checks that the design does not meet yet (for example `sizing: 11 of 24 checks unmet: ...`). They are listed in the sizing report and in the list of misses (`doc/misses.rst`), and they do not stop the build.

A specification other than the default is given in TOML, for example `.venv/bin/schwerpunkt --spec tests/cases/spec_small.toml --out build/small`, and `.venv/bin/schwerpunkt --version` prints the version. A specification is refused when its `alpha` does not exceed the load of the chain at its middle node in device lengths (4.74 for 20 nodes, 6 for 25 nodes), because each chain device carries alpha times the input and the chain must pass the whole input there.

| Target | What it does |
|---|---|
| `make views` | Copies the fresh netlists and LEF into `views/`, where they are committed |
| `make data` | Characterises the unit devices again into `data/`, with the ngspice runs in `build/characterise/` |
| `make report` | Writes the sizing report `doc/sizing_report.rst` |
| `make opcheck` | Compares the sizing with ngspice operating points, with the runs in `build/opcheck/`, and fails on a miss that is not a listed miss |
| `make loopcheck` | Breaks each fast conveyor's loop at its follower's gate, the servo's at its output, and inside their cells the cancellation conveyor's at its input, the vpu rail's at its pass device's gate and the servo helper's at the helper's gate, on a copy of the sensor's netlist. It prints DC gain, unity-gain frequency and both margins at every corner for seven inputs (four with 0 and 1 pF on every input, three without), with the runs in `build/loopcheck/`. It fails on a point below 30 degrees or 6 dB or without an operating point that is not a listed miss, and on a listed one that holds its floor |
| `make restcheck` | Runs the whole sensor in time from its operating point at every corner: at rest with the light in the middle at 1 and 10 nA, kicked by 1 % of the input, and with 10 nA on node 4 after a 0.2 nA pulse into end 1. It fails where the output swings more than 1 % of 2 Ib peak to peak in the last window, or a watched node (vpu, the Mc gates, the servo's m1 and integrator, end 1) does not fall to half its swing after the pulse or below 1 mV |
| `make signoff` | Runs the sign-off below on a fresh build |
| `make clean` | Removes `build/` |

The committed views and the sizing report are held equal to a fresh build at sign-off. A test characterises the unit devices again and holds every table in `data/`, the summary too, to the fresh one: every current within 0.1 % plus 1e-20 A (per square, per um2 or per um, as the table gives it), every other figure such as gm/ID and n within 1 % plus 0.05, and the sweep voltages exactly. Cases that fail today are listed in `doc/misses.rst`.

## Sign-off

Sign-off uses the command `signoff`, which the project needs installed beside ngspice, Magic, Netgen and KLayout. It is configured in `signoff/psd.toml`, which includes the specification's corners and limits from `signoff/psd.limits.toml`:

    signoff run signoff/psd.toml

It runs the kit's DRC and LVS, extracts parasitics, checks the LEF, compares the committed views with a fresh build and holds every figure against the specification. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows and parts not yet built or met. CI (`.ci/run`) installs `make` and the Python `venv` module where they are missing, runs `make`, `make opcheck`, `make loopcheck`, `make restcheck` and `make test`, then runs `signoff run` whole with `.venv/bin` first on the `PATH`, prints that list and its own run time. On an 8-core machine a clean clone of commit 2891176 took 4681 s, which is over the hour that CI is allowed. The sign-off's specification benches took 2312 s of it, nearly all in runs that end without a first point of the whole sensor (a position run takes 60 to 150 s to give up, and 40 mismatch samples at tt, 1 nA are among them). The time of a run on 2 cores is not known for this circuit; the last one measured, on the earlier conveyors, was 48 minutes (the CI time study in `studies/ci_time`).

## Layout

| Path | Content |
|---|---|
| `schwerpunkt/` | The package: specification, kit access, SPICE writer, circuits and layout |
| `views/` | Generated netlists and LEF, committed and held equal to a fresh build |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here |
| `doc/` | Design notes and the design review table |
