"""converter bench, second part: the design's own figures that guard the review's fixes, read from
the run's raw file (converter.raw) and the netlist that was simulated, after the deck has run.

Prints, over the run from 20 ns on:
- vnode_min_v, vnode_max_v: extremes of the twelve flying-capacitor plates (DR-5: >= -0.3 V;
  <= 3.6 V);
- vdev_max_v: the largest |Vgs|, |Vgd| or |Vds| of the 42 power switches (<= 3.3 V); the device
  is named on stderr. The drivers' own devices are judged by the drv_rsbd bench (driver_vdev), as
  the deck saves only the switches' nodes;
- deadtime_min_ns: per cell, the shortest time from the last switch of one phase turning off to
  the first switch of the other turning on, at the switch gates (DR-4: >= 0.3 ns); an overlap
  counts as minus its length;
- t_strobe_gate_ns: the longest time, over the firings, from the strobe (CLK rise) to the last
  switch gate of the firing turning on (DR-1);
- von_min_v: the lowest gate-source on level of a conducting NMOS switch (design review RV-6,
  DR-6: >= 1.8 V), over every on-interval of every NMOS switch of the ratio run, leaving out the
  first T_RISE of each interval (the gate's own rise) and its last T_FALL (its fall).
A run without switching (no load, VOUT above VREF throughout) prints no deadtime_min_ns, von_min_v
or t_strobe_gate_ns (stderr says so): a row that asks for one there gets no value and fails.
A switch is on when its gate is 0.5 V beyond the lower (NMOS) or higher (PMOS) of its two
terminals. The switches are found by what they connect (T or B to VIN, VOUT, VSS or the next B),
and the phase each belongs to comes from model/avfi.py's switch table for the ratio run. A cell
that lacks one of its seven switches, or holds one twice, fails the run.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, ".."))
from spicepost import crossings, fail, flatten, read_netlist, read_raw, voltage  # noqa: E402
from model.avfi import switch_table  # noqa: E402

V_ON = 0.5          # gate beyond its source by this much: the switch conducts
T_RISE = 3e-9       # an on-interval's first part, where the gate still rises, left out of von
T_FALL = 1.5e-9     # and its last part, where the gate already falls
T_SKIP = 20e-9      # the operating point's first steps are left out
RATIOS = {0: (2, 1), 1: (4, 3), 2: (3, 4)}
PLATES = [f"xdut.{p}{i}{c}" for c in "ab" for i in (1, 2, 3) for p in "tb"]
SWITCHES = ("tpp", "tpn", "to", "bi", "bo", "bg", "bl")


def switch_name(pol, a, b, plate_t, plate_b):
    """Which of the seven switches a device is, from the nets its channel joins."""
    port = {plate_t: "T", plate_b: "B"}
    names = {port.get(n, n) for n in (a, b)}
    table = {frozenset({"T", "vin"}): "tpp" if pol == "p" else "tpn",
             frozenset({"T", "vout"}): "to", frozenset({"B", "vin"}): "bi",
             frozenset({"B", "vout"}): "bo", frozenset({"B", "0"}): "bg"}
    if frozenset(names) in table:
        return table[frozenset(names)]
    if "B" in names and any(n.startswith("xdut.b") for n in names - {"B"}) or names == {"B"}:
        return "bl"
    return None


def power_switches(devices):
    """{(pos, copy): {switch: (path, pol, nodes)}} of the six cells; the run fails unless every
    cell holds each of the seven switches exactly once (42 in all)."""
    cells = {}
    for copy in "ab":
        for pos in (1, 2, 3):
            cell = f"xdut.xstage.xc{pos}{copy}"
            found = {}
            for path, kind, pol, nodes, params in devices:
                if not path.startswith(cell + ".") or path.count(".") != cell.count(".") + 1:
                    continue
                sw = switch_name(pol, nodes["d"], nodes["s"], f"xdut.t{pos}{copy}",
                                 f"xdut.b{pos}{copy}")
                if sw is None:
                    continue
                if sw in found:
                    fail(f"{cell}: {found[sw][0]} and {path} both act as {sw}")
                found[sw] = (path, pol, nodes)
            missing = sorted(set(SWITCHES) - set(found))
            if missing:
                fail(f"{cell}: no {', '.join(missing)} found in the netlist")
            cells[(pos, copy)] = found
    return cells


def terminal_waves(vec, nodes, time, keep, path):
    """Drain, gate and source voltages of a switch over the kept points, and its largest voltage."""
    v = {t: voltage(vec, nodes[t]) for t in "dgs"}
    if any(x is None for x in v.values()):
        fail(f"{path}: a terminal's voltage is missing from the raw file")
    vd, vg, vs = (np.broadcast_to(v[t], time.shape)[keep] for t in "dgs")
    return vd, vg, vs, max(np.abs(vg - vs).max(), np.abs(vg - vd).max(), np.abs(vd - vs).max())


def on_levels(t, drive):
    """Lowest drive of each on-interval (drive > V_ON) after its first T_RISE, to T_FALL before
    its end (the gate's fall); intervals shorter than T_RISE + T_FALL + 0.5 ns are left out."""
    levels = []
    rises = crossings(t, drive, V_ON, rising=True)
    falls = crossings(t, drive, V_ON, rising=False)
    for t_on in rises:
        after = falls[falls > t_on]
        t_off = after[0] if after.size else t[-1]
        if t_off - t_on < T_RISE + T_FALL + 0.5e-9:
            continue
        span = (t >= t_on + T_RISE) & (t <= t_off - T_FALL)
        if span.any():
            levels.append(float(drive[span].min()))
    return levels


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rsel = int(float(os.environ.get("SIGNOFF_RSEL", "0")))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vec = read_raw(os.path.join(folder, "converter.raw"))
    time = vec["time"]
    keep = time >= T_SKIP
    switches = power_switches(flatten(*read_netlist(folder)))

    # --- plates
    plates = [vec.get(p) for p in PLATES]
    if any(p is None for p in plates):
        fail("a flying-capacitor plate is missing from the raw file")
    print(f"vnode_min_v = {min(p[keep].min() for p in plates):.4g}")
    print(f"vnode_max_v = {max(p[keep].max() for p in plates):.4g}")

    # --- switches of each cell, and when each is on
    table = switch_table(*RATIOS[rsel])
    on_events, deadtimes, von_levels = [], [], []
    worst = (0.0, "")
    for copy in "ab":
        for pos in (1, 2, 3):
            phase_of = {}
            for sw in table[pos]["A"]:
                phase_of[sw] = "A"
            for sw in table[pos]["B"]:
                phase_of[sw] = "B"
            rises = {"A": [], "B": []}   # per phase, each switch: (turn-ons, turn-offs, on at start)
            for sw, (path, pol, nodes) in switches[(pos, copy)].items():
                vd, vg, vs, peak = terminal_waves(vec, nodes, time, keep, path)
                if peak > worst[0]:
                    worst = (peak, path)
                if sw not in phase_of:
                    continue
                drive = (vg - np.minimum(vd, vs)) if pol == "n" else (np.maximum(vd, vs) - vg)
                up = crossings(time[keep], drive, V_ON, rising=True)
                down = crossings(time[keep], drive, V_ON, rising=False)
                rises[phase_of[sw]].append((up, down, drive[0] > V_ON, path))
                on_events += list(up)
                if pol == "n":
                    von_levels += on_levels(time[keep], drive)
            # dead time at each turn-on of a switch of one phase: from the last turn-off of the
            # other phase's switches, interpolated at the gates (an overlap counts as minus its
            # length); crossings are interpolated, so a gap shorter than a time step is resolved
            for first, second in (("A", "B"), ("B", "A")):
                for up, _, _, on_path in rises[second]:
                    for t_on in up:
                        gaps = []
                        for o_up, o_down, o_start, off_path in rises[first]:
                            last_up = o_up[o_up < t_on]
                            last_down = o_down[o_down < t_on]
                            if not last_up.size and not last_down.size:
                                is_on = o_start
                            elif not last_down.size or not last_up.size:
                                is_on = bool(last_up.size)
                            else:
                                is_on = last_up.max() > last_down.max()
                            if is_on:
                                nxt = o_down[o_down >= t_on]
                                gaps.append((-((nxt[0] if nxt.size else time[-1]) - t_on),
                                             off_path))
                            elif last_down.size:
                                gaps.append((t_on - last_down.max(), off_path))
                        if gaps:
                            gap, off_path = min(gaps)
                            deadtimes.append((gap, t_on, off_path, on_path))
    print(f"vdev_max_v = {worst[0]:.4g}")
    print(f"post: largest switch voltage at {worst[1]}", file=sys.stderr)
    # A run without switching (no load: VOUT above VREF throughout) has no dead time, on level or
    # strobe-to-gate delay: those figures are left out (a row that asks for one at such a point
    # gets no value and fails), and the figures above still stand.
    if not deadtimes:
        print("post: no phase change seen at the switch gates: no deadtime_min_ns", file=sys.stderr)
    else:
        gap, t_at, off_path, on_path = min(deadtimes)
        print(f"deadtime_min_ns = {1e9 * gap:.4g}")
        print(f"post: shortest dead time at {1e9 * t_at:.2f} ns, {off_path} off, {on_path} on",
              file=sys.stderr)
    if not von_levels:
        print("post: no NMOS switch conducted long enough to read its on level: no von_min_v",
              file=sys.stderr)
    else:
        print(f"von_min_v = {min(von_levels):.4g}")

    # --- strobe to the last gate of each firing
    strobes = crossings(time, vec["clk"], vdd / 2, rising=True)
    fires = crossings(time, vec["xdut.firep"], vdd / 2, rising=True)
    events = np.sort(np.array(on_events))
    delays = []
    for ts in strobes:
        if not np.any((fires > ts) & (fires < ts + 10e-9)):
            continue
        mine = events[(events > ts) & (events < ts + 19e-9)]
        if mine.size:
            delays.append(mine.max() - ts)
    if not delays:
        print("post: no firing reached a switch gate: no t_strobe_gate_ns", file=sys.stderr)
    else:
        print(f"t_strobe_gate_ns = {1e9 * max(delays):.4g}")


if __name__ == "__main__":
    main()
