"""line bench: the 1 MHz component of VOUT, peak to peak, over one period (0.7 to 1.7 us).

Reads line.raw from the run folder ($SIGNOFF_DIR) and prints tone_pp_mv, and the tone it found
on VIN as a check of the stimulus (vin_tone_pp_mv, 100 mV meant). With the precharge path
enabled (PRE) in that period, tone_pp_mv is 10000 (a failing value): it would hold VOUT.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from spicepost import fail, read_raw  # noqa: E402

F_TONE = 1e6
T0, T1 = 0.7e-6, 1.7e-6


def tone_pp(time, wave):
    """Peak-to-peak amplitude of the F_TONE component over [T0, T1] (a whole period)."""
    grid = np.linspace(T0, T1, 20001)
    x = np.interp(grid, time, wave)
    phase = 2 * np.pi * F_TONE * grid
    a = 2 * np.trapezoid(x * np.cos(phase), grid) / (T1 - T0)
    b = 2 * np.trapezoid(x * np.sin(phase), grid) / (T1 - T0)
    return 2 * np.hypot(a, b)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vec = read_raw(os.path.join(folder, "line.raw"))
    time = vec.get("time")
    if time is None or time[-1] < T1 * 0.999:
        fail("line.raw does not reach 1.7 us")
    pre = vec.get("xdut.pre")
    if pre is None:
        fail("PRE is missing from line.raw")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    window = (time >= T0) & (time <= T1)
    if pre[window].max() > vdd / 2:
        print("post: the precharge path is enabled in the period: failing value", file=sys.stderr)
        print("tone_pp_mv = 10000")
    else:
        print(f"tone_pp_mv = {1e3 * tone_pp(time, vec['vout']):.4g}")
    print(f"vin_tone_pp_mv = {1e3 * tone_pp(time, vec['vin']):.4g}")


if __name__ == "__main__":
    main()
