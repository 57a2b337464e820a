"""avfi_cell bench, figures: read the run's raw file (avfi_cell.raw) and the simulated netlist.

Prints the figures listed in the deck's header (energy a toggle and its parts, on and off levels,
dead time, TOG to gate, plate extremes, device voltages, VDRV, idle VDD current). A switch is on
when its gate is 0.5 V beyond the lower (NMOS) or below the higher (PMOS: VIN) of its terminals.
Any figure that cannot be formed fails the run (no old value is printed).
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spicepost import crossings, fail, flatten, read_netlist, read_raw, si  # noqa: E402

V_ON = 0.5
T0, T1 = 80e-9, 160e-9          # cycles 3 and 4: four toggles
TOGS = [40e-9 + 20e-9 * k for k in range(6)]   # phase changes of cycles 2..4
IDLE = (180e-9, 260e-9)
# switch: (gate, terminal a, terminal b, polarity)
SW = {"tpp": ("xcell.g_tpp", "t", "vin", "p"), "tpn": ("xcell.g_tpn", "t", "vin", "n"),
      "to": ("xcell.g_to", "t", "vout", "n"), "bi": ("xcell.g_bi", "b", "vin", "n"),
      "bo": ("xcell.g_bo", "b", "vout", "n"), "bg": ("xcell.g_bg", "b", "0", "n"),
      "bl": ("xcell.g_bl", "b", "bnext", "n")}


def cb_of(cell_inst, s):
    """Bootstrap capacitor of driver s: kb*nu pF from the schematic's instance, or the drawn
    cap_cmim between its tp and bt (1.5 fF/um^2) in the extracted cell."""
    if f"xdrv_{s}" in cell_inst:
        prm = cell_inst[f"xdrv_{s}"][2]
        return float(prm["kb"]) * float(prm["nu"]) * 1e-12
    plates = {f"xdrv_{s}_tp", f"xdrv_{s}_bt"}
    c = sum(si(p["w"]) * si(p["l"]) * 1.5e-3
            for nodes, model, p in cell_inst.values()
            if model.lower() == "cap_cmim" and {x.lower() for x in nodes[:2]} == plates)
    if c <= 0:
        fail(f"no bootstrap capacitor of xdrv_{s} in the netlist")
    return c


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    v = read_raw(os.path.join(run, "avfi_cell.raw"))
    t = v["time"]
    n = len(t)

    def node(name):
        if name == "0":
            return np.zeros(n)
        if name not in v:
            fail(f"no vector {name}")
        return v[name]

    def drv_node(inst, name):
        # a driver's inner node: xcell.INST.NAME in the schematic, xcell.INST_NAME in the
        # extracted (flat) cell
        for full in (f"xcell.{inst}.{name}", f"xcell.{inst}_{name}"):
            if full in v:
                return v[full]
        fail(f"no vector for {inst}.{name}")

    def window(a, b):
        return (t >= a) & (t <= b)

    def energy(src, volts, a=T0, b=T1):
        m = window(a, b)
        return np.trapezoid(-volts[m] * v[f"i({src})"][m], t[m])

    vdd = node("vdd")[0]
    e_vdd = energy("vvdd", node("vdd")) / 4
    e_clk = energy("vvddc", node("vddc")) / 4
    m = window(T0, T1)
    # VDRV's charge over the four toggles. The idle drivers' bootstrap capacitors hang on VDRV
    # (through mpt) and follow the pump's 0.1..0.2 V band, so what they store is taken out: the
    # change of CB*(v(tp) - v(bt)) of every drv_rsbd_n between T0 and T1 (the same phase of the
    # cell; CB = kb*nu pF from the netlist).
    q_vdrv = np.trapezoid(v["i(vmdrv)"][m], t[m])
    subckts, top = read_netlist(run)
    cell_inst = {n: (nodes, model, p) for n, nodes, model, p in subckts["avfi_cell"]["inst"]}
    dq_cb = 0.0
    for s_ in ("tpn", "to", "bi", "bo", "bl"):
        vcb = drv_node(f"xdrv_{s_}", "tp") - drv_node(f"xdrv_{s_}", "bt")
        dq_cb += cb_of(cell_inst, s_) * (np.interp(T1, t, vcb) - np.interp(T0, t, vcb))
    q_vdrv -= dq_cb
    dv_win = np.interp(T1, t, node("vdrv")) - np.interp(T0, t, node("vdrv"))
    e_vdrv = q_vdrv * 2 * vdd / 4
    e_pump = energy("vvddp", node("vddp")) / 6 / 4
    e_vin = energy("vvinr", node("vinr")) / 4
    e_tog = e_vdd + e_clk + e_vdrv + e_vin
    if min(e_vdd, e_clk, e_vdrv, e_vin) <= 0:
        fail("an energy is not positive")

    # on/off of each switch, from its own driver's decoded input and its gate
    sel = {}
    lvl = {}
    for s, (g, a, b, pol) in SW.items():
        ins = drv_node(f"xdrv_{s}", "in") > vdd / 2
        sel[s] = ins
        va, vb, vg = node(a), node(b), node(g)
        lvl[s] = (vg - np.minimum(va, vb)) if pol == "n" else (node("vin") - vg)
    # on level: from 3.5 ns after the enable rises to its fall, in the window
    von, voff = {}, -99.0
    for s in SW:
        if SW[s][3] == "p":
            continue
        ins = sel[s]
        edges_up = t[1:][ins[1:] & ~ins[:-1]]
        edges_dn = t[1:][~ins[1:] & ins[:-1]]
        on_mask = np.zeros(n, bool)
        off_mask = np.zeros(n, bool)
        for e in edges_up:
            if T0 - 20e-9 <= e <= T1:
                nxt = edges_dn[edges_dn > e]
                end = nxt[0] if len(nxt) else T1
                on_mask |= (t >= e + 3.5e-9) & (t <= min(end, T1))
        for e in edges_dn:
            if T0 - 20e-9 <= e <= T1:
                nxt = edges_up[edges_up > e]
                end = nxt[0] if len(nxt) else T1
                off_mask |= (t >= e + 3.5e-9) & (t <= min(end, T1))
        if not edges_up.size:
            off_mask |= window(T0, T1)
        if on_mask.any():
            von[s] = float(lvl[s][on_mask].min())
        if off_mask.any():
            voff = max(voff, float(lvl[s][off_mask].max()))
    if not von:
        fail("no selected NMOS switch turned on")

    # on and off crossings of every switch that switches
    on_t, off_t = {}, {}
    for s in SW:
        if sel[s].any():
            on_t[s] = crossings(t, lvl[s], V_ON, rising=True)
            off_t[s] = crossings(t, lvl[s], V_ON, rising=False)
    tog = node("tog")
    tog_r = crossings(t, tog, vdd / 2, rising=True)
    dead, lat = [], []
    for tg in TOGS:
        k = np.argmin(abs(tog_r - tg))
        t_edge = tog_r[k]
        after = t_edge + 0.0
        # the new phase's switches: those whose enable is high 8 ns after the edge
        i8 = np.searchsorted(t, t_edge + 8e-9)
        ib = np.searchsorted(t, t_edge - 1e-9)
        new = [s for s in on_t if sel[s][i8]]
        old = [s for s in on_t if sel[s][ib]]
        if not new or not old:
            fail(f"phase change at {t_edge*1e9:.1f} ns: no switch on one side")
        last_off = max(off_t[s][off_t[s] > after][0] for s in old)
        first_on = min(on_t[s][on_t[s] > after][0] for s in new)
        last_on = max(on_t[s][on_t[s] > after][0] for s in new)
        dead.append(first_on - last_off)
        lat.append(last_on - t_edge)

    # plates and device voltages over the run (the first 5 ns left out: the operating point)
    mr = t >= 5e-9
    vnode_min = min(node("t")[mr].min(), node("b")[mr].min())
    vnode_max = max(node("t")[mr].max(), node("b")[mr].max())
    devs = [d for d in flatten(subckts, top) if d[0].startswith("xcell.") and d[1] == "hv"]
    if not devs:
        fail("no hv device of the cell found in the netlist")
    vdev, worst = 0.0, ""
    for path, kind, pol, nd, params in devs:
        vd, vg, vs = node(nd["d"])[mr], node(nd["g"])[mr], node(nd["s"])[mr]
        x = max(abs(vg - vd).max(), abs(vg - vs).max(), abs(vd - vs).max())
        if x > vdev:
            vdev, worst = x, path
    print(f"post: vdev_max_v at {worst}", file=sys.stderr)

    mi = window(*IDLE)
    i_idle = -(np.trapezoid(v["i(vvdd)"][mi], t[mi]) + np.trapezoid(v["i(vvddc)"][mi], t[mi])) / (IDLE[1] - IDLE[0])
    iout = np.trapezoid(v["i(vvout)"][m], t[m]) / (T1 - T0)
    iin = -np.trapezoid(v["i(vvin)"][m], t[m]) / (T1 - T0)

    print(f"e_toggle_pj = {e_tog*1e12:.4g}")
    print(f"e_vdd_pj = {e_vdd*1e12:.4g}")
    print(f"e_clk_pj = {e_clk*1e12:.4g}")
    print(f"e_vdrv_pj = {e_vdrv*1e12:.4g}")
    print(f"e_vin_pj = {e_vin*1e12:.4g}")
    print(f"e_pump_pj = {e_pump*1e12:.4g}")
    print(f"dvdrv_window_mv = {dv_win*1e3:.4g}")
    print(f"dq_cb_pc = {dq_cb*1e12:.4g}")
    print(f"von_min_v = {min(von.values()):.4g}")
    for s, x in von.items():
        print(f"von_{s}_v = {x:.4g}")
    print(f"voff_max_v = {voff:.4g}")
    print(f"deadtime_min_ns = {min(dead)*1e9:.4g}")
    print(f"t_tog_gate_ns = {max(lat)*1e9:.4g}")
    print(f"vnode_min_v = {vnode_min:.4g}")
    print(f"vnode_max_v = {vnode_max:.4g}")
    print(f"vdev_max_v = {vdev:.4g}")
    print(f"vdrv_min_v = {node('vdrv')[m].min():.4g}")
    print(f"iout_ma = {iout*1e3:.4g}")
    print(f"iin_ma = {iin*1e3:.4g}")
    print(f"i_idle_vdd_ua = {i_idle*1e6:.4g}")


if __name__ == "__main__":
    main()
