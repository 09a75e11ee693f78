# Servo loop broken at its output (double injection): crossover and margins
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import bench

BREAK = "Vbreak vtrimg vtrim dc 0 ac 1\nIinj 0 vtrimg dc 0 ac 0\n"


def loop(corner, case, cpd=0.0):
    node, current = bench.CASES[case]
    inputs = {node: current}
    name = f"{corner}_{case}_cpd{cpd:g}"
    start = bench.start_point(corner, inputs, cpd=cpd, folder=f"start_loop_{name}")
    text = bench.deck(corner, inputs, cpd=cpd, start=start, extra=BREAK)
    control = ("ac dec 20 1m 100k\nwrdata voltage.txt v(vtrim) v(vtrimg)\n"
               "alter @vbreak[acmag]=0\nalter @iinj[acmag]=1\n"
               "ac dec 20 1m 100k\nwrdata current.txt i(vbreak)\n")
    bench.run(f"loop_{name}", text, control)
    folder = f"{bench.RUN_ROOT}/loop_{name}"
    voltage = np.loadtxt(f"{folder}/voltage.txt")
    current = np.loadtxt(f"{folder}/current.txt")
    frequency = voltage[:, 0]
    driver = voltage[:, 1] + 1j * voltage[:, 2]
    load = voltage[:, 4] + 1j * voltage[:, 5]
    into_driver = current[:, 1] + 1j * current[:, 2]
    voltage_ratio = -driver / load
    current_ratio = -into_driver / (1 - into_driver)
    ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return name, frequency, ratio


def margins(frequency, ratio):
    magnitude = 20 * np.log10(np.abs(ratio))
    phase = np.unwrap(np.angle(ratio)) * 180 / np.pi
    crossing = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(crossing):
        return None
    index = crossing[0]
    weight = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    unity = 10 ** (np.log10(frequency[index]) + weight * np.log10(frequency[index + 1] / frequency[index]))
    phase_at = phase[index] + weight * (phase[index + 1] - phase[index])
    flips = np.where((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    gain_margin = -magnitude[flips[0]] if len(flips) else float("inf")
    return unity, 180 + phase_at, gain_margin, magnitude[0]


if __name__ == "__main__":
    corners = sys.argv[1].split(",")
    cases = sys.argv[2].split(",")
    cpds = [float(value) for value in sys.argv[3].split(",")] if len(sys.argv) > 3 else [0.0]
    jobs = [(corner, case, cpd) for corner in corners for case in cases for cpd in cpds]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("WORKERS", "3"))) as pool:
        for name, frequency, ratio in pool.map(lambda job: loop(*job), jobs):
            result = margins(frequency, ratio)
            if result is None:
                print(f"{name:26s} no crossover")
                continue
            unity, phase_margin, gain_margin, low = result
            print(f"{name:26s} crossover {unity:7.1f} Hz  phase margin {phase_margin:6.1f} deg  "
                  f"gain margin {gain_margin:5.1f} dB  gain at 1 mHz {low:5.1f} dB", flush=True)
