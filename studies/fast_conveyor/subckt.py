#!/usr/bin/env python3
# SPICE text of the recommended conveyor and of its shared bias branches
from dataclasses import replace

from bench import Design, bias_devices, conveyor_devices, device_lines, mim_lines, rhigh_lines

RECOMMENDED = replace(Design(), capacitance=5e-12, resistance=12e6, output_l=10.0, sink_w=1.0, sink_l=20.0,
                      track_copy_w=1.0, track_copy_l=2.5, track_diode_w=0.3, track_w=0.75)


def main():
    design = RECOMMENDED
    devices = conveyor_devices(design)
    print(".subckt psd_fast_conveyor end vx gate vmc vpu vbn vcas vbpu vdd vss")
    print("".join(device_lines(device, "M") for device in devices), end="")
    print(mim_lines("Ccomp", "out", "zero", design.capacitance), end="")
    print(rhigh_lines("Rzero", "zero", "vss", design.resistance), end="")
    print(".ends psd_fast_conveyor\n")
    print(".subckt psd_fast_conveyor_bias vbn vcas vbpu vpu vss")
    references = [device for device in bias_devices(design) if device.name != "nr"]
    print("".join(device_lines(device, "M") for device in references), end="")
    print(".ends psd_fast_conveyor_bias")


if __name__ == "__main__":
    main()
