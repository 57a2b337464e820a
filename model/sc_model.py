"""Efficiency, mean VOUT and ripple of the pulse-skipping AVFI converter, from block parameters.

    P_in  = VIN (q_in/q_out) I + E_toggle f_toggle + sum over plates of alpha C dV^2 f_cycle + P_ctrl
    R_out = sqrt(R_SSL^2 + R_FSL^2),  R_SSL = sum a_c^2 / (C f),  R_FSL = 2 sum R_k a_k^2

The charge multipliers a and the ideal ratio come from avfi.py. A unit (one cell in 2:1, a three-cell
cascade in 4:3 and 3:4) toggled once in a strobe period T moves the packet q_p = 2 q_out[p] dV T/R_out
into VOUT as it enters phase p, dV being the headroom VIN den/num - VOUT and R_out taken at
f = 1/(2T). The loop is skip_ctrl's: a strobe fires when VOUT is below VREF, a firing toggles k units
(k = 1 after a skip, doubled on each firing in a row up to its ceiling), and the packet lands t_lat
after the strobe. The comparator noise is an estimate from .noise: ngspice has no periodic noise
analysis, so the density of the input pair at the start of a decision is integrated up to 1/t_dec.
"""

from dataclasses import dataclass

import numpy as np

import avfi

RATIOS = {"2:1": (2, 1), "4:3": (4, 3), "3:4": (3, 4)}

# VIN span of each ratio, as the stage is specified
SPANS = {"3:4": (1.0, 1.7), "4:3": (1.7, 2.5), "2:1": (2.5, 3.3)}


@dataclass(frozen=True)
class Parameters:
    """Block figures at the corner `corner`; each names the run of model/characterise.py (bench
    model or model_blocks, at that corner) that gives it."""

    corner: str
    c_fly: float
    """F: effective flying capacitance, from the packet of the cell toggled every 60 ns (cell_slow:
    2:1, VIN 2.6 V, VOUT 1.1 V, extracted cell)."""
    r_fsl_cell: float
    """ohm: R_FSL of one 2:1 cell, from R_out of cell_fast (a toggle every 20 ns) less cell_slow's R_SSL."""
    e_vdd: float
    """J a cell toggle from VDD: the cell's VDD pin, its clkgen (cell_fast), and its VDRV charge
    (cell_fast, less what the idle drivers' bootstrap capacitors take as VDRV moves) at what
    vdrv_pump costs VDD a coulomb, its own switching included (pump run)."""
    e_vin_drive: float
    """J a cell toggle from VIN for TP_P's gate, by a replica of its driver (cell_fast, VIN 2.6 V)."""
    vin_cell: float
    """V: VIN of the cell runs (2.6)."""
    c_bottom: float
    """F: extracted capacitance from the flying capacitor's bottom plate to VSS, VIN and VOUT, read
    from the netlist of the corner's run (the rational cell is drawn)."""
    c_top: float
    """F: the top plate's share of the cell's parasitic charge, from cell_fast's VIN charge beyond the
    ideal ratio, TP_P's gate and the bottom plate's share."""
    e_strobe: float
    """J a comparator strobe without firing (comparator run, 50 MHz)."""
    e_strobe_fire: float
    """J a comparator strobe that fires (comparator run)."""
    t_decision: float
    """s: CLK rise to FIREP rise at 10 mV overdrive (comparator run)."""
    t_land: float
    """s: TOG rise to the centroid of the packet's charge into VOUT (cell_fast)."""
    sigma_noise: float
    """V: comparator input noise, an estimate from .noise of its input pair (comparator_noise)."""
    p_ctrl: float
    """W: VDD and VIN power of the comparators, clock gate, reference divider, vin_guard, pump, idle
    clkgens and the logic's VDD estimate, from a 420 ns transient with no firing (control run)."""
    c_out: float
    """F: the output capacitor, cap_cmim as drawn in avfi_stage, charged by 1 mA (control run)."""
    vref: float = 1.09
    """V: VREF of the benches."""
    t_strobe: float = 20e-9
    """s: strobe period, CLK at 50 MHz."""
    vin_high: float = 2.9
    """V: vin_guard's VIN-high level, above which 2:1 fires one cell a strobe (its design level; the
    guard is not simulated here)."""


# topology: ideal ratio and charge multipliers (avfi.py)

def unit_cells(ratio):
    """Cells in the unit that one firing toggles: one cell (2:1) or one cascade of three."""
    return 1 if ratio == "2:1" else 3


def flows(ratio):
    num, den = RATIOS[ratio]
    return avfi.charge_flows(avfi.configure(num, den, unit_cells(ratio)), num, den)


def ideal_ratio(ratio):
    """q_in/q_out of the ideal network: 1/2 (2:1), 3/4 (4:3), 4/3 (3:4)."""
    return float(flows(ratio).q_in.sum())


def target_vout(ratio, vin):
    num, den = RATIOS[ratio]
    return vin * den / num


def headroom(ratio, vin, vout):
    return target_vout(ratio, vin) - vout


def switch_sum_sq(ratio):
    """Sum over every switch closed in either phase of its charge multiplier squared: each switch
    carries the charge of the cell whose plate it closes on."""
    num, den = RATIOS[ratio]
    table = avfi.switch_table(num, den, unit_cells(ratio))
    a = flows(ratio).multipliers
    return float(sum(len(table[pos][ph]) * a[pos - 1] ** 2 for pos in table for ph in avfi.PHASES))


# output impedance

def r_ssl(sum_sq, c, f):
    return sum_sq / (c * f) if c * f > 0 else float("inf")


def r_fsl(sum_sq_switches, r_switch):
    return 2.0 * r_switch * sum_sq_switches


def r_out(r_slow, r_fast):
    return float(np.hypot(r_slow, r_fast))


def switch_resistance(params):
    """Mean on-resistance of a switch: a 2:1 cell's four switches carry a = 1/2 each, R_FSL = 2 R_sw."""
    return params.r_fsl_cell / (2.0 * switch_sum_sq("2:1"))


def unit_r_out(params, ratio):
    """R_out of one unit toggled every strobe (f = 1/2T)."""
    f = 1.0 / (2.0 * params.t_strobe)
    slow = r_ssl(flows(ratio).sum_sq, params.c_fly, f)
    fast = r_fsl(switch_sum_sq(ratio), switch_resistance(params))
    return r_out(slow, fast)


def unit_conductance(params, ratio):
    """Charge per volt of headroom that a unit moves into VOUT on entering phase A and phase B."""
    return 2.0 * flows(ratio).q_out * params.t_strobe / unit_r_out(params, ratio)


# plates

def plate_swings(ratio, vin, vout):
    """Swing of each cell's top and bottom plate between its phases, V (arrays over the unit's cells)."""
    num, den = RATIOS[ratio]
    cells = avfi.configure(num, den, unit_cells(ratio))
    fl = avfi.charge_flows(cells, num, den)
    conn = avfi.plate_connections(cells)
    rail = {"VIN": vin, "VOUT": vout, "VSS": 0.0}
    top, bottom = [], []
    for i, c in enumerate(cells):
        level = {}
        for ph in avfi.PHASES:
            plates = conn[(c.position, ph)]
            v_cap = fl.v_cap[i] * vin
            t = rail.get(plates["T"]) if isinstance(plates["T"], str) else None
            b = rail.get(plates["B"]) if isinstance(plates["B"], str) else None
            if t is None and b is None:
                raise ValueError(f"{ratio}: cell {c.position} floats in phase {ph}")
            level[ph] = (t if t is not None else b + v_cap, b if b is not None else t - v_cap)
        top.append(abs(level["A"][0] - level["B"][0]))
        bottom.append(abs(level["A"][1] - level["B"][1]))
    return np.array(top), np.array(bottom)


def plate_energy(params, ratio, vin, vout):
    """J lost a cell toggle to the plates' parasitics: alpha C dV^2 a cycle is two toggles."""
    top, bottom = plate_swings(ratio, vin, vout)
    per_cycle = params.c_top * top ** 2 + params.c_bottom * bottom ** 2
    return float(np.mean(per_cycle) / 2.0)


# drive

def toggle_energy(params, ratio, vin):
    """J a cell toggle: VDD side as measured; TP_P's gate from VIN scales with VIN^2 in the bucks,
    and in 3:4 TP_N is bootstrapped from VDRV like the other NMOS switches (four of them, not three)."""
    if ratio == "3:4":
        return params.e_vdd * 4.0 / 3.0
    return params.e_vdd + params.e_vin_drive * (vin / params.vin_cell) ** 2


def control_power(params, fire_rate):
    """W: idle power with every strobe, plus what the regulation comparator's firings add."""
    return params.p_ctrl + (params.e_strobe_fire - params.e_strobe) * fire_rate


# loop

@dataclass(frozen=True)
class Loop:
    vout_avg: float
    vout_min: float
    vout_max: float
    i_load: float
    fire_rate: float
    toggle_rate: float
    """cell toggles a second"""


def k_ceiling(params, ratio, vin):
    if ratio != "2:1":
        return 2
    return 1 if vin > params.vin_high else 6


def regulate(params, ratio, vin, iload, strobes=600, settle=200):
    """VOUT through `strobes` strobe periods of skip_ctrl's loop, a conductance load iload at 1.1 V.

    Every unit stays on VOUT in its phase p and holds g_p/2 there beside C_out (a 2:1 cell: C), so
    between firings the load drains C_out and the idle units together. A strobe fires if VOUT < VREF;
    t_lat later each unit toggled into phase p moves g_p (v_target - v_mean) into VOUT, v_mean being
    the mean of VOUT before and after. Statistics over the strobes after `settle`.
    """
    g_unit = unit_conductance(params, ratio)
    v_target = target_vout(ratio, vin)
    t_lat = params.t_decision + params.t_land
    k_max = k_ceiling(params, ratio, vin)
    cascade = ratio != "2:1"
    units = 2 if cascade else 6
    phase = [0, 1] if cascade else [0, 1, 0, 1, 0, 1]  # copy b opposite to a; 2:1 neighbours opposite
    conductance = iload / 1.1
    t = params.t_strobe

    v = params.vref + 0.01
    k, ptr = 1, 0
    area = vmin = vmax = None
    fires = toggles = 0
    span = 0.0

    def held(members):
        return sum(g_unit[phase[u]] / 2.0 for u in members)

    def droop(v0, dt):
        v1 = v0 * np.exp(-conductance * dt / (params.c_out + held(range(units))))
        return v1, 0.5 * (v0 + v1) * dt

    for n in range(strobes):
        keep = n >= settle
        fire = v < params.vref
        k_eff = min(k, k_max)
        v_land, a1 = droop(v, t_lat)
        if fire:
            if cascade:
                chosen = [0, 1] if k_eff >= 2 else [ptr]
            else:
                chosen = [(ptr + j) % units for j in range(k_eff)]
            c_rest = params.c_out + held(u for u in range(units) if u not in chosen)
            g = 0.0
            for u in chosen:
                phase[u] ^= 1
                g += g_unit[phase[u]]
            v_after = (c_rest * v_land + g * (v_target - v_land / 2.0)) / (c_rest + g / 2.0)
        else:
            v_after = v_land
        v_next, a2 = droop(v_after, t - t_lat)
        if keep:
            area = (area or 0.0) + a1 + a2
            span += t
            low = min(v, v_land)
            vmin = low if vmin is None else min(vmin, low)
            vmax = v_after if vmax is None else max(vmax, v_after, v)
            if fire:
                fires += 1
                toggles += len(chosen) * unit_cells(ratio)
        if fire:
            if cascade:
                ptr = ptr ^ 1 if k_eff == 1 else ptr
            else:
                ptr = (ptr + k_eff) % units
            k = min(2 * k_eff, k_max)
        else:
            k = 1
        v = v_next

    vout_avg = area / span
    return Loop(
        vout_avg=vout_avg,
        vout_min=vmin,
        vout_max=vmax,
        i_load=conductance * vout_avg,
        fire_rate=fires / span,
        toggle_rate=toggles / span,
    )


def noise_ripple(params):
    """Peak-to-peak share of the comparator noise: its threshold moves by +-3 sigma (estimate)."""
    return 6.0 * params.sigma_noise


# power and efficiency

@dataclass(frozen=True)
class Point:
    ratio: str
    vin: float
    iload: float
    eff_pct: float
    ripple_mv: float
    vout_avg: float
    p_in: float
    p_out: float
    p_ideal: float
    p_drive: float
    p_plates: float
    p_ctrl: float
    toggle_rate: float


def evaluate(params, ratio, vin, iload=3e-3):
    loop = regulate(params, ratio, vin, iload)
    p_out = loop.vout_avg * loop.i_load
    p_ideal = vin * ideal_ratio(ratio) * loop.i_load
    p_drive = toggle_energy(params, ratio, vin) * loop.toggle_rate
    p_plates = plate_energy(params, ratio, vin, loop.vout_avg) * loop.toggle_rate
    p_ctrl = control_power(params, loop.fire_rate)
    p_in = p_ideal + p_drive + p_plates + p_ctrl
    ripple = loop.vout_max - loop.vout_min + noise_ripple(params)
    return Point(
        ratio=ratio,
        vin=vin,
        iload=iload,
        eff_pct=100.0 * p_out / p_in,
        ripple_mv=1e3 * ripple,
        vout_avg=loop.vout_avg,
        p_in=p_in,
        p_out=p_out,
        p_ideal=p_ideal,
        p_drive=p_drive,
        p_plates=p_plates,
        p_ctrl=p_ctrl,
        toggle_rate=loop.toggle_rate,
    )


def sweep_points():
    """(ratio, VIN) over 1.0 to 3.3 V in 0.1 V steps, each ratio in its span (both at 1.7 and 2.5 V)."""
    points = []
    for ratio in ("3:4", "4:3", "2:1"):
        low, high = SPANS[ratio]
        for step in range(int(round(low * 10)), int(round(high * 10)) + 1):
            points.append((ratio, step / 10.0))
    return points


def sweep_line(corner, point):
    return (
        f"model_sweep corner={corner} ratio={point.ratio} vin_v={point.vin:.1f} eff_pct={point.eff_pct:.1f} "
        f"ripple_mv={point.ripple_mv:.1f} vout_avg_v={point.vout_avg:.3f} src=model"
    )
