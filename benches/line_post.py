"""line bench, figures: the 1 MHz component of VOUT and of VIN, read from line.raw.

The window is two tone periods (100 CLK periods) from the first CLK rise at least 0.3 us after
PGOOD rises. VOUT is averaged over each CLK period, so the skip ripple of one strobe period drops
out, and the tone is fitted to those means by least squares with an offset and a linear trend.
Prints tone_pp_mv (peak to peak of the fitted tone) and, with the tone on (.param tone of the
simulated deck not 0), vin_tone_pp_mv from the same fit on VIN. With PGOOD low or the precharge
path (PRE) high anywhere in the window, or no such window in the run, tone_pp_mv is 10000.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicepost import crossings, fail, read_raw  # noqa: E402

F_TONE = 1e6
PERIODS = 2
T_CLK0, T_CLK = 10e-9, 20e-9
T_SETTLE = 0.3e-6
T_END = 3.05e-6
FAILING_MV = 10000


def period_means(time, wave, edges):
    """Mean of wave (linear between its points) over each interval between consecutive edges."""
    grid = np.union1d(time, edges)
    values = np.interp(grid, time, wave)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at = area[np.searchsorted(grid, edges)]
    return np.diff(at) / np.diff(edges)


def tone_fit(edges, means):
    """Peak to peak of the F_TONE component fitted, with an offset and a linear trend, to the
    means over the intervals between edges (each basis function averaged over its interval)."""
    start, end = edges[:-1], edges[1:]
    omega = 2 * np.pi * F_TONE
    width = end - start
    basis = np.column_stack([
        (np.cos(omega * start) - np.cos(omega * end)) / (omega * width),
        (np.sin(omega * end) - np.sin(omega * start)) / (omega * width),
        np.ones_like(width),
        ((start + end) / 2 - edges[0]) / (edges[-1] - edges[0]),
    ])
    coef, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return 2 * np.hypot(coef[0], coef[1])


def clk_edge_after(t):
    return T_CLK0 + np.ceil((t - T_CLK0) / T_CLK - 1e-6) * T_CLK


def find_window(time, pgood, pre, vdd):
    """(edges, reason): the CLK edges of the window, and why it fails (None when it holds).
    Without a PGOOD rise that leaves room for the window, the run's last whole window is given."""
    half = vdd / 2
    count = int(round(PERIODS / F_TONE / T_CLK))
    span = count * T_CLK
    rises = list(crossings(time, pgood, half, rising=True))
    if pgood[0] > half:
        rises.insert(0, time[0])
    starts = [clk_edge_after(t + T_SETTLE) for t in rises]
    starts = [t for t in starts if t + span <= time[-1] * (1 + 1e-9)]
    if not starts:
        t0 = clk_edge_after(time[-1] - span - T_CLK)
        return t0 + T_CLK * np.arange(count + 1), "PGOOD does not rise 0.3 us before a whole window"
    t0 = starts[-1]
    edges = t0 + T_CLK * np.arange(count + 1)
    settle = (time >= t0 - T_SETTLE) & (time <= edges[-1])
    window = (time >= t0) & (time <= edges[-1])
    if pgood[settle].min() <= half:
        return edges, "PGOOD is low in the window or in the 0.3 us before it"
    if pre[window].max() > half:
        return edges, "the precharge path is enabled in the window"
    return edges, None


def tone_param(folder):
    """The deck's tone parameter as simulated: the last .param tone of run.sp."""
    path = Path(folder) / "run.sp"
    if not path.exists():
        fail(f"{path}: missing")
    found = re.findall(r"(?im)^\.param\s+tone\s*=\s*([-+0-9.e]+)", path.read_text(errors="replace"))
    if not found:
        fail("run.sp sets no tone parameter")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vec = read_raw(os.path.join(folder, "line.raw"))
    for name in ("time", "vout", "vin", "pgood", "xdut.pre"):
        if name not in vec:
            fail(f"{name} is missing from line.raw")
    time = vec["time"]
    if time[-1] < T_END * (1 - 1e-4):
        fail(f"line.raw ends at {time[-1] * 1e6:.4g} us, before {T_END * 1e6:.4g} us")
    tone = tone_param(folder)

    edges, reason = find_window(time, vec["pgood"], vec["xdut.pre"], vdd)
    print(f"post: window {edges[0] * 1e6:.3f} to {edges[-1] * 1e6:.3f} us", file=sys.stderr)
    if reason:
        print(f"post: {reason}: failing value", file=sys.stderr)
        print(f"tone_pp_mv = {FAILING_MV}")
    else:
        print(f"tone_pp_mv = {1e3 * tone_fit(edges, period_means(time, vec['vout'], edges)):.4g}")
    if tone != 0:
        print(f"vin_tone_pp_mv = {1e3 * tone_fit(edges, period_means(time, vec['vin'], edges)):.4g}")
    else:
        print("post: tone = 0: no vin_tone_pp_mv", file=sys.stderr)


if __name__ == "__main__":
    main()
