"""drv_rsbd bench, figures: read the run's raw file (drv_rsbd.raw) and the simulated netlist.

Prints the figures listed in the deck's header. A switch is on when its gate is 0.5 V beyond the
lower (NMOS) of its terminals, or 0.5 V below VIN (PMOS). Any figure that cannot be formed fails
the run (no old value is printed).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spicepost import crossings, fail, flatten, read_netlist, read_raw  # noqa: E402

V_ON = 0.5
CYC = [(50e-9, 90e-9), (90e-9, 130e-9)]     # cycles 2 and 3: PA rises at the start, falls +20 ns
NCOPIES = {"n": 1, "nvin": 2, "to": 3, "ng": 4, "lift": 8}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    v = read_raw(os.path.join(run, "drv_rsbd.raw"))
    t = v["time"]
    n = len(t)

    def node(name):
        if name == "0":
            return np.zeros(n)
        if name not in v:
            fail(f"no vector {name}")
        return v[name]

    def win(a, b):
        return (t >= a) & (t <= b)

    vdd = node("vdd1")[0]
    pa_up = crossings(t, node("pa"), vdd / 2, True)
    pa_dn = crossings(t, node("pa"), vdd / 2, False)
    von, voff, ton, toff = {}, -99.0, {}, {}
    for name, k in NCOPIES.items():
        sa, sb = node(f"sa{k}"), node(f"sb{k}") if k != 4 else np.zeros(n)
        lv = node(f"g{k}") - np.minimum(sa, sb)
        m_on = np.zeros(n, bool)
        m_off = np.zeros(n, bool)
        d_on, d_off = [], []
        for a, b in CYC:
            m_on |= win(a + 3e-9, a + 20e-9)
            m_off |= win(a + 23e-9, b)
            u = pa_up[(pa_up > a - 1e-9)][0]
            d = pa_dn[(pa_dn > a)][0]
            c_on = crossings(t, lv, V_ON, True)
            c_off = crossings(t, lv, V_ON, False)
            d_on.append(c_on[c_on > u][0] - u)
            d_off.append(c_off[c_off > d][0] - d)
        von[name] = float(lv[m_on].min())
        voff = max(voff, float(lv[m_off].max()))
        ton[name] = max(d_on)
        toff[name] = max(d_off)
    for name, k in (("p", 5), ("p17", 6)):
        vin = node("vsup5") if k == 5 else node("vsup6")
        lv = vin - node(f"g{k}")
        d_on, d_off = [], []
        for a, b in CYC:
            u = pa_up[(pa_up > a - 1e-9)][0]
            d = pa_dn[(pa_dn > a)][0]
            c_on = crossings(t, lv, V_ON, True)
            c_off = crossings(t, lv, V_ON, False)
            d_on.append(c_on[c_on > u][0] - u)
            d_off.append(c_off[c_off > d][0] - d)
        ton[name] = max(d_on)
        toff[name] = max(d_off)

    # energy an on-off cycle (cycles 2 and 3, mean), VDRV at 2*VDD a coulomb
    m = win(CYC[0][0], CYC[1][1])
    energy = {}
    for name, k in list(NCOPIES.items()) + [("p", 5)]:
        e = -np.trapezoid(node(f"vdd{k}")[m] * v[f"i(vdd{k})"][m], t[m])
        e += -np.trapezoid(2 * vdd * v[f"i(vdrv{k})"][m], t[m])
        if k == 5:
            e += -np.trapezoid(node("vsup5")[m] * v["i(vsup5)"][m], t[m])
        energy[name] = e / 2
        if energy[name] <= 0:
            fail(f"energy of copy {name} not positive")
    mi = win(220e-9, 300e-9)
    idle = 0.0
    for k in (1, 2, 3, 4, 5):
        idle += -np.trapezoid(v[f"i(vdd{k})"][mi] + 2 * v[f"i(vdrv{k})"][mi], t[mi]) / 80e-9
    idle += -np.trapezoid(v["i(vsup5)"][mi], t[mi]) / 80e-9

    # on-resistance with 10 mA, 60..67 ns
    mr = win(60e-9, 67e-9)
    ron_n = float(np.mean(node("sa1")[mr] - node("sb1")[mr])) / 10e-3
    ron_to = float(np.mean(node("sa3")[mr] - node("sb3")[mr])) / 10e-3
    ron_p = float(np.mean(node("vsup6")[mr] - node("t6")[mr])) / 10e-3

    # disable: G of copy 7 once VDRV is gone
    md = t >= 180e-9
    vdis = float(node("g7")[md].max())

    subckts, top = read_netlist(run)
    devs = [d for d in flatten(subckts, top) if d[1] == "hv"]
    if not devs:
        fail("no hv device found in the netlist")
    ma = t >= 8e-9
    vdev, worst = 0.0, ""
    for path, kind, pol, nd, params in devs:
        vd, vg, vs = node(nd["d"])[ma], node(nd["g"])[ma], node(nd["s"])[ma]
        x = max(abs(vg - vd).max(), abs(vg - vs).max(), abs(vd - vs).max())
        if x > vdev:
            vdev, worst = x, path
    print(f"post: vdev_max_v at {worst}", file=sys.stderr)

    print(f"von_min_v = {min(von.values()):.4g}")
    for name, x in von.items():
        print(f"von_{name}_v = {x:.4g}")
    print(f"voff_max_v = {voff:.4g}")
    for name in ton:
        print(f"t_on_{name}_ns = {ton[name]*1e9:.4g}")
        print(f"t_off_{name}_ns = {toff[name]*1e9:.4g}")
    for name, e in energy.items():
        print(f"e_{name}_pj = {e*1e12:.4g}")
    print(f"ron_n_ohm = {ron_n:.4g}")
    print(f"ron_to_ohm = {ron_to:.4g}")
    print(f"ron_p_ohm = {ron_p:.4g}")
    print(f"vdis_max_v = {vdis:.4g}")
    print(f"vdev_max_v = {vdev:.4g}")
    print(f"i_idle_vdd_ua = {idle*1e6:.4g}")


if __name__ == "__main__":
    main()
