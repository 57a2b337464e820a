"""guard_park bench, second part: is the stage parked, and within its voltage limits, with 3:4
selected at VIN 3.3 V (design review DR-10)? Reads guard_park.raw and the simulated netlist.

Prints, over the run from 20 ns on:
- vdev_max_v: the largest |Vgs|, |Vgd| or |Vds| of the power switches (42) (<= 3.3 V); the device is
  named on stderr;
- vnode_min_v, vnode_max_v: extremes of the twelve plates;
- switch_ons: turn-ons of any power switch by its driver (gate V_DRIVEN = 1.0 V beyond its lower
  terminal for an NMOS, below its higher for a PMOS: above any hv threshold, below any driver's on
  level) after 50 ns: 0 when the stage stays parked;
- drive_max_v: the largest such gate drive seen after 50 ns (a parked switch's weak conduction,
  for information; TO's driver parks its gate at VOUT, which conducts a little while T is below
  VOUT by a threshold, as when VOUT is precharged over discharged plates);
- pgood_max_v: the highest PGOOD; pre_end_v: PRE at the end of the run (0 when parked).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spicepost import crossings, fail, flatten, read_netlist, read_raw  # noqa: E402
from converter_post import PLATES, power_switches, terminal_waves  # noqa: E402

T_SKIP = 20e-9
T_ON = 50e-9
V_DRIVEN = 1.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vec = read_raw(os.path.join(folder, "guard_park.raw"))
    time = vec["time"]
    keep = time >= T_SKIP
    devices = flatten(*read_netlist(folder))
    plates = [vec.get(p) for p in PLATES]
    if any(p is None for p in plates):
        fail("a flying-capacitor plate is missing from the raw file")
    worst, ons, drive_max = (0.0, ""), 0, 0.0
    for cell in power_switches(devices).values():
        for path, pol, nodes in cell.values():
            vd, vg, vs, peak = terminal_waves(vec, nodes, time, keep, path)
            if peak > worst[0]:
                worst = (peak, path)
            drive = (vg - np.minimum(vd, vs)) if pol == "n" else (np.maximum(vd, vs) - vg)
            late = time[keep] >= T_ON
            ons += len(crossings(time[keep][late], drive[late], V_DRIVEN, rising=True))
            if drive[late][0] > V_DRIVEN:
                ons += 1
            drive_max = max(drive_max, float(drive[late].max()))
    print(f"vdev_max_v = {worst[0]:.4g}")
    print(f"post: largest switch voltage at {worst[1]}", file=sys.stderr)
    print(f"vnode_min_v = {min(p[keep].min() for p in plates):.4g}")
    print(f"vnode_max_v = {max(p[keep].max() for p in plates):.4g}")
    print(f"switch_ons = {ons}")
    print(f"drive_max_v = {drive_max:.4g}")
    print(f"pgood_max_v = {vec['pgood'][keep].max():.4g}")
    print(f"pre_end_v = {vec['xdut.pre'][-1]:.4g}")


if __name__ == "__main__":
    main()
