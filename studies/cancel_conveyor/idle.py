#!/usr/bin/env python3
# Idle floor: Mc's current with the amplifier driven to its high rail (end above vx), cell alone
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from bench import CELL, CORNERS, cell_text, read_table, run

VX = 0.69
VMC = 1.0
OVERDRIVES = [-0.005, 0.0, 0.005, 0.02, 0.1]


def probed(cell):
    """Mc's drain goes through a zero source, so its whole drain current is seen, junction and tunneling included."""
    lines = []
    for line in cell.splitlines():
        if line.startswith("XMc_0 end "):
            line = line.replace("XMc_0 end ", "XMc_0 mcdrain ")
            lines.append("vprobe end mcdrain 0")
        lines.append(line)
    return "\n".join(lines) + "\n"


def point(corner, temp, cell):
    sweep = " ".join(f"{VX + value:.4f}" for value in OVERDRIVES)
    deck = f"""* idle floor, {corner} {temp} C
.lib cornerMOSlv.lib mos_{corner}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp {temp}
{probed(cell)}
.subckt bias_diode vbn vss
XMbias_0 vbn vbn Mbias_s1 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_1 Mbias_s1 vbn Mbias_s2 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_2 Mbias_s2 vbn Mbias_s3 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_3 Mbias_s3 vbn Mbias_s4 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_4 Mbias_s4 vbn Mbias_s5 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_5 Mbias_s5 vbn Mbias_s6 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_6 Mbias_s6 vbn Mbias_s7 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_7 Mbias_s7 vbn Mbias_s8 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_8 Mbias_s8 vbn Mbias_s9 vss sg13_lv_nmos w=0.94u l=9.405u ng=1
XMbias_9 Mbias_s9 vbn vss vss sg13_lv_nmos w=0.94u l=9.405u ng=1
.ends bias_diode
Vdd vdd 0 1.2
Vss vss 0 0
Vx vx 0 {VX}
Vmc vmc 0 {VMC}
Vend end 0 {VX}
Iref vdd vbn 100n
Xdiode vbn vss bias_diode
Xconveyor end vx gate vmc vbn vdd vss psd_cancel_conveyor
.options gmin=1e-15 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level {sweep}
  alter vend dc = $level
  op
  let channel = @n.{CELL.split('.')[-1]}.xmc_0.nsg13_lv_pmos[ids]
  let drain = -i(v.xconveyor.vprobe)
  let supply = -i(vdd) - 100n
  wrdata idle.dat v(end) v(gate) channel drain supply
  set appendwrite
end
.endc
.end
"""
    folder = run(deck, ["idle.dat"], f"idle-{corner}{temp}")
    with open(os.path.join(folder, "idle.dat")) as handle:
        rows = [line.split()[1:] for line in handle if line.strip() and not line.lstrip().startswith("vdd")]
    return corner, temp, [[float(value) for value in row] for row in rows]


def main():
    cell = cell_text()
    corners = [(name, int(temp)) for name, temp in (item.split(":") for item in sys.argv[1:])] or CORNERS
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda corner: point(*corner, cell), corners))
    print("| Corner | end - vx (mV) | Mc gate (V) | Mc channel (pA) | Mc drain, all (pA) | Supply (nA) |")
    print("|---|---|---|---|---|---|")
    for corner, temp, rows in results:
        for end, gate, channel, drain, supply in rows:
            print(f"| {corner} {temp} C | {(end - VX) * 1e3:.0f} | {gate:.3f} | {abs(channel) * 1e12:.2f} | "
                  f"{drain * 1e12:.2f} | {supply * 1e9:.1f} |")


if __name__ == "__main__":
    main()
