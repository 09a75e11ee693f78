# schwerpunkt

schwerpunkt generates current-mode centroid front ends for the IHP SG13G2 process (1.2 V core devices). A frozen dataclass specification goes in, and sized `sg13_lv_nmos`/`sg13_lv_pmos` netlists, a GDS drawn with `klayout.db` and a LEF abstract come out. The first design is the 20-node position sensor of "Progress in VLSI optical position-sensitive circuits" (Section 2): a chain of subthreshold pMOS pseudo-resistors, two current conveyors that hold the chain ends, and a translinear normalizer that gives Io = Ib (I2 - I1) / (I2 + I1).

Devices are sized from gm/ID tables and Pelgrom's law, never from a simulation in the loop. `schwerpunkt.characterise` sweeps unit `sg13_lv_nmos` and `sg13_lv_pmos` devices at the specification's seven corners and writes the tables in `data/`. `schwerpunkt.sizing` sizes every device of the sensor from them and writes `doc/sizing_report.rst`, and `schwerpunkt.opcheck` holds each sized device and the chain cell to an ngspice operating point at tt, 27 C.

Today the generator draws the chain cell `psd_chain` (19 pMOS between 20 nodes, one common gate `vg`, one n-well tied to `vdd`), with the size that the engine gives. The conveyors, the normalizer, the bias and the whole sensor `psd` follow.

## Commands

Build the default sensor into `build/` (GDS in `build/gds/`, netlists and LEF in `build/views/`):

    make

Run the tests:

    make test

Both need `PDK_ROOT` to name the folder that holds `ihp-sg13g2`, ngspice, and Python 3.11 with the packages of `pyproject.toml` (`pip install -e ".[test]"`). A specification other than the default is given in TOML, for example `python3 -m schwerpunkt --spec tests/cases/spec_small.toml --out build/small`.

| Target | What it does |
|---|---|
| `make views` | Copies the fresh netlists and LEF into `views/`, where they are committed |
| `make data` | Characterises the unit devices again into `data/` |
| `make report` | Writes the sizing report `doc/sizing_report.rst` |
| `make opcheck` | Compares the sizing with ngspice operating points; a miss fails |

The committed views and the sizing report are held equal to a fresh build at sign-off, and a test holds the tables in `data/` to a fresh characterisation within 0.1 %. Cases that fail today are listed in `doc/misses.rst`.

## Sign-off

Sign-off uses the command `signoff`, which the project needs installed beside ngspice, Magic, Netgen and KLayout. It is configured in `signoff/psd.toml`, which includes the specification's corners and limits from `signoff/psd.limits.toml`:

    signoff run signoff/psd.toml

It runs the kit's DRC and LVS, extracts parasitics, checks the LEF, compares the committed views with a fresh build and holds every figure against the specification. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the list of rows and parts not yet built or met. CI (`.ci/run`) builds every view from source, runs the tests and `signoff run` whole, and prints that list.

## Layout

| Path | Content |
|---|---|
| `schwerpunkt/` | The package: specification, kit access, SPICE writer, circuits and layout |
| `views/` | Generated netlists and LEF, committed and held equal to a fresh build |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs written here |
| `doc/` | Design notes and the design review table |
