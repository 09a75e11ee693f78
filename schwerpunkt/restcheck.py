"""Transient runs of the whole sensor from its operating point: the output's ripple at rest and after a small pulse."""

from __future__ import annotations

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import LIMITS
from .characterise import CharacteriseError, run_ngspice
from .circuits.sensor import CELL as SENSOR
from .kit import KitError, kit_root
from .loopcheck import (END_WINDOW, MATCH, RESTART_OPTIONS, LoopcheckError, State, bench_lines, chosen_corners,
                        corner_lines, end_shares, printed, solve_path)
from .opcheck import OpcheckError
from .spec import PositionSensorSpec, SpecError, load_spec

RIPPLE = 0.01
SETTLED = 0.5
PROBE_FLOOR = 1e-3
RUN_LIMIT = 1800


class RestcheckError(RuntimeError):
    pass


# Listed misses: runs that fail today, by run and corner. They are printed
# and gate nothing; any other failed run fails the check, and so does a
# listed run that passes, so that the list shrinks with every mend.
LISTED_RUNS: dict = {}


@dataclass(frozen=True)
class Run:
    """A transient from the operating point of an input state, with a small
    current pulse into one node. The output and each probe are measured in
    the window after the pulse and in the last window of the run."""

    name: str
    state: State
    kick: tuple
    stop: float
    step: float
    window: float
    probes: tuple
    corners: tuple = ()

    @property
    def early(self) -> tuple:
        start = self.kick[2] + self.kick[3]
        return start, start + self.window

    @property
    def last(self) -> tuple:
        return self.stop - self.window, self.stop


@dataclass
class Result:
    corner: str
    run: str
    output: float = math.nan
    probes: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def key(self) -> tuple:
        return (self.run, self.corner)


def runs(spec: PositionSensorSpec) -> tuple:
    """At rest with the light in the middle at the least and the most input,
    kicked by 1 % of the input for 1 us, watched for 60 us with a step fine
    enough for the MHz rails; then the most input near end 1, pulsed into
    end 1 by a fifth of the least input for 1 us and watched for 2 ms, long
    enough for tens of periods of the servo's inner loops. The pulse runs at
    tt, at ff, 0 C, where the servo's helper had least margin, and at ss,
    85 C, where it rang slowest, to hold the check's run time."""
    middle = spec.nodes // 2
    near = max(2, spec.nodes // 5)
    rails = ("xpsd.vpu", "xpsd.gate1", "xpsd.gate2")
    found = []
    for label, current in (("least", spec.input_min), ("most", spec.input_max)):
        state = State(f"{label} input in the middle", f"{middle}+{middle + 1} {label}",
                      ((middle, current / 2), (middle + 1, current / 2)))
        found.append(Run(f"rest {label}", state, (middle, 0.01 * current, 2e-6, 1e-6), 60e-6, 25e-9, 20e-6, rails))
    state = State(f"most input on node {near}", str(near), ((near, spec.input_max),))
    found.append(Run("pulse", state, (1, spec.input_min / 5, 10e-6, 1e-6), 2e-3, 0.5e-6, 0.5e-3,
                     ("xpsd.xservo.m1", "xpsd.xservo.vint", "in1"), ("tt", "ff_cold", "ss_hot")))
    return tuple(found)


def regulated(spec: PositionSensorSpec, state: State) -> list:
    """Ends that carry current with an ideal chain."""
    return [end for end, share in zip(("in1", f"in{spec.nodes}"), end_shares(spec, state)) if share > 0]


def deck(spec: PositionSensorSpec, corner, run: Run, netlist: str, start: dict) -> str:
    node, current, begin, width = run.kick
    lines = [f"* {run.name} at {corner.name}"] + corner_lines(corner) + [f".temp {corner.temp:g}"]
    lines += bench_lines(spec, run.state, 0.0, netlist, probes=False)
    lines.append(f"Ikick in{node} 0 dc 0 pulse(0 {current:g} {begin:g} 1n 1n {width:g} 1)")
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(start.items())]
    lines += [RESTART_OPTIONS, ".control", "set num_threads=1", "op"]
    lines += [f"print v({name})" for name in watched(spec)]
    lines += [f"tran {run.step:g} {run.stop:g} 0 {run.step:g}"]
    vectors = {"output": "i(vout)", **{name: f"v({name})" for name in run.probes}}
    for index, vector in enumerate(vectors.values()):
        for window, (low, high) in (("early", run.early), ("last", run.last)):
            lines += [f"meas tran {window}{index} pp {vector} from={low:g} to={high:g}", f"print {window}{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def watched(spec: PositionSensorSpec) -> list:
    return ["in1", f"in{spec.nodes}", "xpsd.vx"]


def read_swings(text: str, run: Run) -> dict:
    """Peak-to-peak of the output and each probe, early and last. A missing
    or garbled figure fails."""
    names = ["output", *run.probes]
    try:
        return {name: (printed(text, f"early{index}"), printed(text, f"last{index}"))
                for index, name in enumerate(names)}
    except LoopcheckError as error:
        raise RestcheckError(str(error)) from None


def check_start(spec: PositionSensorSpec, text: str, start: dict, ends: list) -> None:
    """The transient's operating point must be the solved one, every
    regulated end within END_WINDOW of vx."""
    try:
        values = {name: printed(text, f"v({name})") for name in watched(spec)}
    except LoopcheckError as error:
        raise RestcheckError(str(error)) from None
    problems = [f"{name} {value - start[name]:+.2e} V off the solved point" for name, value in values.items()
                if name in start and abs(value - start[name]) > MATCH]
    problems += [f"{end} {1e3 * (values[end] - values['xpsd.vx']):+.1f} mV from vx" for end in ends
                 if abs(values[end] - values["xpsd.vx"]) > END_WINDOW]
    if problems:
        raise RestcheckError("; ".join(problems))


def judge(spec: PositionSensorSpec, result: Result, swings: dict) -> None:
    """The output's swing in the last window within RIPPLE of the span 2 Ib,
    and every probe settled: its last swing at most SETTLED of its early
    one, or below PROBE_FLOOR."""
    early, last = swings["output"]
    result.output = last
    result.probes = {name: value for name, value in swings.items() if name != "output"}
    problems = []
    if not last <= RIPPLE * 2 * spec.ib:
        problems.append(f"output {1e9 * last:.3g} nA peak to peak, over {100 * RIPPLE:g} % of 2 Ib")
    for name, (first, final) in result.probes.items():
        if not (final <= PROBE_FLOOR or final <= SETTLED * first):
            problems.append(f"{name} {1e3 * final:.3g} mV peak to peak at the end against {1e3 * first:.3g} mV "
                            "after the pulse")
    result.problem = "; ".join(problems)


def one_run(spec: PositionSensorSpec, corner, run: Run, netlist: Path, root: Path, folder: Path) -> Result:
    result = Result(corner.name, run.name)
    ends = regulated(spec, run.state)
    try:
        start = solve_path(spec, corner, run.state, 0.0, netlist, (), root, folder, ends, probes=False)
        output = run_ngspice(deck(spec, corner, run, str(netlist), start), folder / "tran", root, RUN_LIMIT)
        check_start(spec, output, start, ends)
        judge(spec, result, read_swings(output, run))
    except (RestcheckError, LoopcheckError, CharacteriseError, OpcheckError) as error:
        result.problem = f"no run: {error}"
    return result


def run_all(spec: PositionSensorSpec, corners: list, netlist: Path, folder: Path, workers: int) -> list:
    root = kit_root(spec.kit)
    if not netlist.is_file():
        raise RestcheckError(f"sensor netlist {netlist} is missing; run make build first")
    jobs = [(corner, run) for corner in corners for run in runs(spec) if not run.corners or corner.name in run.corners]

    def one(job):
        corner, run = job
        return one_run(spec, corner, run, netlist.resolve(), root, folder / f"{corner.name}_{run.name.replace(' ', '_')}")

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, jobs))


def table(results: list) -> str:
    lines = ["corner   run         output (nA pp)  probes, last window (mV pp)"]
    for result in results:
        if not result.probes:
            lines.append(f"{result.corner:8} {result.run:11} {result.problem}")
            continue
        probes = ", ".join(f"{name} {1e3 * last:.3g}" for name, (_, last) in result.probes.items())
        verdict = f"FAIL: {result.problem}" if result.problem else "ok"
        lines.append(f"{result.corner:8} {result.run:11} {1e9 * result.output:14.4g}  {probes}  {verdict}")
    return "\n".join(lines)


def largest(results: list) -> Result:
    """The run with the greatest output swing; a run that gave no figures counts as greatest."""
    if not results:
        raise RestcheckError("no run to pick the largest swing of")
    return max(results, key=lambda result: math.inf if not result.probes else result.output)


def gate(results: list, listed: dict) -> tuple:
    unlisted = [result for result in results if result.problem and result.key not in listed]
    misses = [result for result in results if result.problem and result.key in listed]
    met = [result for result in results if not result.problem and result.key in listed]
    return unlisted, misses, met


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m schwerpunkt.restcheck")
    parser.add_argument("--spec", type=Path, help="specification in TOML (default: the default sensor)")
    parser.add_argument("--sensor", type=Path, default=Path(f"build/views/{SENSOR}.spice"))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=Path("build/restcheck"))
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner)")
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.spec) if arguments.spec else PositionSensorSpec()
        corners = chosen_corners(arguments.limits, arguments.corner)
        results = run_all(spec, corners, arguments.sensor, arguments.runs, arguments.workers)
    except (RestcheckError, LoopcheckError, CharacteriseError, KitError, SpecError) as error:
        print(f"restcheck: {error}", file=sys.stderr)
        return 1
    print(table(results))
    print()
    measured = [result for result in results if result.probes]
    if measured:
        worst = largest(measured)
        print(f"restcheck: largest output swing {1e9 * worst.output:.3g} nA peak to peak ({worst.run} at "
              f"{worst.corner}), against {1e9 * RIPPLE * 2 * spec.ib:.3g} nA")
    unlisted, misses, met = gate(results, LISTED_RUNS)
    for result in misses:
        print(f"restcheck: listed miss, {result.run} at {result.corner}: {LISTED_RUNS[result.key]}")
    for result in met:
        print(f"restcheck: a listed miss passes, take it off the list: {result.run} at {result.corner}")
    for result in unlisted:
        print(f"restcheck: FAIL {result.run} at {result.corner}: {result.problem}")
    passed = sum(1 for result in results if not result.problem)
    print(f"restcheck: {passed} of {len(results)} runs settle")
    return 1 if unlisted or met else 0


if __name__ == "__main__":
    sys.exit(main())
