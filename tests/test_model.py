"""Tests of model/sc_model.py and of what model/characterise.py reads from its runs."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import sc_model  # noqa: E402

# a corner's parameters, about tt's; the tests set what they need
BASE = sc_model.Parameters(
    corner="tt",
    c_fly=100e-12,
    r_fsl_cell=20.0,
    e_vdd=5e-12,
    e_vin_drive=2.7e-12,
    vin_cell=2.6,
    c_bottom=0.7e-12,
    c_top=1.7e-12,
    e_strobe=0.57e-12,
    e_strobe_fire=0.6e-12,
    t_decision=0.9e-9,
    t_land=7.9e-9,
    sigma_noise=100e-6,
    p_ctrl=110e-6,
    c_out=2e-9,
)
NO_OVERHEAD = dataclasses.replace(
    BASE, e_vdd=0.0, e_vin_drive=0.0, c_bottom=0.0, c_top=0.0, e_strobe=0.0, e_strobe_fire=0.0, p_ctrl=0.0
)


# topology


@pytest.mark.parametrize("ratio, q", [("2:1", 1 / 2), ("4:3", 3 / 4), ("3:4", 4 / 3)])
def test_ideal_ratio(ratio, q):
    assert sc_model.ideal_ratio(ratio) == pytest.approx(q)


@pytest.mark.parametrize("ratio, vin", [("2:1", 2.6), ("4:3", 1.8), ("3:4", 1.0)])
def test_ideal_efficiency_without_overhead(ratio, vin):
    # with no drive, plates or control the efficiency is VOUT / (VIN q_in/q_out): 2.6 V at 2:1 and
    # VOUT near 1.09 V gives 84 %, 1.8 V at 4:3 gives 81 %, 1.0 V at 3:4 gives 82 %
    point = sc_model.evaluate(NO_OVERHEAD, ratio, vin)
    ideal = 100.0 * point.vout_avg / (vin * sc_model.ideal_ratio(ratio))
    assert point.eff_pct == pytest.approx(ideal, rel=1e-9)
    assert point.eff_pct == pytest.approx({"2:1": 84.0, "4:3": 80.8, "3:4": 81.8}[ratio], abs=1.5)


def test_r_ssl_of_2to1_from_charge_multipliers():
    # one cell carries 1/2 of the output in each phase: sum a^2 = 1/4; 100 pF at 25 MHz: 100 ohm
    flows = sc_model.flows("2:1")
    assert flows.multipliers == pytest.approx([0.5])
    assert sc_model.r_ssl(flows.sum_sq, 100e-12, 25e6) == pytest.approx(100.0)
    # the stage's three parallel cells: 1/6 each, 1/12 in all, a third of one cell's R_SSL
    import avfi

    stage = avfi.charge_flows(avfi.configure(2, 1, 3), 2, 1)
    assert sc_model.r_ssl(stage.sum_sq, 100e-12, 25e6) == pytest.approx(100.0 / 3)


@pytest.mark.parametrize("ratio, total", [("2:1", 1.0), ("4:3", 10 / 16), ("3:4", 10 / 9)])
def test_switch_sum_sq(ratio, total):
    # 2:1: four switches at 1/2; cascades: ten switches closed over both phases at 1/4 or 1/3
    assert sc_model.switch_sum_sq(ratio) == pytest.approx(total)


def test_r_fsl_factor_two_and_r_out():
    assert sc_model.r_fsl(1.0, 10.0) == pytest.approx(20.0)
    params = dataclasses.replace(BASE, r_fsl_cell=30.0)
    assert sc_model.switch_resistance(params) == pytest.approx(15.0)
    assert sc_model.r_out(30.0, 40.0) == pytest.approx(50.0)
    assert sc_model.r_out(40.0, 30.0) == pytest.approx(50.0)


@pytest.mark.parametrize(
    "ratio, packets",
    [("2:1", (2.0, 2.0)), ("4:3", (8 / 3, 8 / 3)), ("3:4", (1.0, 2.0))],
)
def test_unit_packets_at_slow_limit(ratio, packets):
    # per-phase packets in units of C x headroom: one 2:1 cell 2 dV C, a 4:3 cascade dV C / (2 x 3/16),
    # a 3:4 cascade dV C in phase A and 2 dV C in B
    params = dataclasses.replace(BASE, r_fsl_cell=0.0)
    assert sc_model.unit_conductance(params, ratio) / params.c_fly == pytest.approx(packets)


def test_fast_limit_shrinks_packet():
    slow = sc_model.unit_conductance(dataclasses.replace(BASE, r_fsl_cell=0.0), "2:1")
    fast = sc_model.unit_conductance(dataclasses.replace(BASE, r_fsl_cell=100.0), "2:1")
    # R_SSL 100 ohm at 25 MHz, R_FSL 100 ohm: the packet falls by sqrt(2)
    assert fast[0] == pytest.approx(slow[0] / np.sqrt(2.0))


@pytest.mark.parametrize("ratio", ["4:3", "3:4"])
def test_plate_swings_cascades(ratio):
    # at the ideal VOUT every plate of a cascade swings by one u (architecture, Topology)
    vin = 2.4
    vout = sc_model.target_vout(ratio, vin)
    u = vin / 4 if ratio == "4:3" else vin / 3
    top, bottom = sc_model.plate_swings(ratio, vin, vout)
    assert top == pytest.approx([u, u, u])
    assert bottom == pytest.approx([u, u, u])


def test_plate_energy_2to1():
    # top VIN - VOUT, bottom VOUT; C dV^2 a cycle is two toggles: 1 pF at 1.1 V gives 0.605 pJ a toggle
    top, bottom = sc_model.plate_swings("2:1", 2.6, 1.1)
    assert top == pytest.approx([1.5])
    assert bottom == pytest.approx([1.1])
    params = dataclasses.replace(BASE, c_bottom=1e-12, c_top=0.0)
    assert sc_model.plate_energy(params, "2:1", 2.6, 1.1) == pytest.approx(0.605e-12)
    params = dataclasses.replace(BASE, c_bottom=0.0, c_top=1e-12)
    assert sc_model.plate_energy(params, "2:1", 2.6, 1.1) == pytest.approx(1.125e-12)


def test_toggle_energy_scales_with_vin():
    assert sc_model.toggle_energy(BASE, "2:1", 2.6) == pytest.approx(7.7e-12)
    assert sc_model.toggle_energy(BASE, "4:3", 1.3) == pytest.approx(5e-12 + 2.7e-12 / 4)
    assert sc_model.toggle_energy(BASE, "3:4", 1.0) == pytest.approx(5e-12 * 4 / 3)


def test_loop_charge_balance():
    # what the firings deliver equals what the load takes: toggles x packet = I
    loop = sc_model.regulate(NO_OVERHEAD, "2:1", 3.3, 3e-3, strobes=2000, settle=400)
    packet = sc_model.unit_conductance(NO_OVERHEAD, "2:1")[0] * (3.3 / 2 - loop.vout_avg)
    assert loop.toggle_rate * packet == pytest.approx(loop.i_load, rel=0.05)
    # above the VIN-high level one cell a strobe: never more than 50 M toggles a second
    assert loop.toggle_rate <= 50e6 + 1


def test_idle_cells_hold_vout():
    # never firing (VREF 0): VOUT decays through the load on C_out and the six 2:1 cells' 100 pF each
    params = dataclasses.replace(NO_OVERHEAD, vref=0.0, r_fsl_cell=0.0)
    loop = sc_model.regulate(params, "2:1", 2.6, 3e-3, strobes=10, settle=0)
    x = (3e-3 / 1.1) * 10 * params.t_strobe / (params.c_out + 6 * params.c_fly)
    assert loop.vout_avg == pytest.approx(0.01 * (1 - np.exp(-x)) / x, rel=1e-4)
    assert loop.fire_rate == 0.0


def test_loop_valley_below_vref_and_ripple():
    loop = sc_model.regulate(NO_OVERHEAD, "2:1", 2.6, 3e-3)
    droop = 3e-3 * NO_OVERHEAD.t_strobe / NO_OVERHEAD.c_out  # 30 mV a strobe period
    assert loop.vout_min < NO_OVERHEAD.vref
    assert loop.vout_min > NO_OVERHEAD.vref - 2 * droop
    assert loop.vout_max > NO_OVERHEAD.vref
    assert loop.vout_min < loop.vout_avg < loop.vout_max


def test_loop_k_escalates_under_heavy_load():
    # 2:1 at 2.6 V: one cell moves 40 pC against 60 pC a period at 3 mA, so firings come in a row
    # and k doubles; without the doubling the stage could not hold 8 mA
    loop = sc_model.regulate(NO_OVERHEAD, "2:1", 2.6, 8e-3)
    assert loop.toggle_rate > 50e6
    assert loop.vout_avg > 1.0


def test_more_overhead_less_efficiency():
    low = sc_model.evaluate(BASE, "2:1", 2.6)
    high = sc_model.evaluate(dataclasses.replace(BASE, p_ctrl=2 * BASE.p_ctrl), "2:1", 2.6)
    assert high.eff_pct < low.eff_pct
    assert high.p_in - low.p_in == pytest.approx(BASE.p_ctrl, rel=1e-6)


def test_sweep_points_and_line():
    points = sc_model.sweep_points()
    assert len(points) == 8 + 9 + 9
    assert ("3:4", 1.7) in points and ("4:3", 1.7) in points
    assert ("4:3", 2.5) in points and ("2:1", 2.5) in points
    assert min(v for _, v in points) == 1.0 and max(v for _, v in points) == 3.3
    point = sc_model.Point("3:4", 1.0, 3e-3, 61.24, 55.31, 1.0912, 0, 0, 0, 0, 0, 0, 0)
    assert sc_model.sweep_line("tt", point) == (
        "model_sweep corner=tt ratio=3:4 vin_v=1.0 eff_pct=61.2 ripple_mv=55.3 vout_avg_v=1.091 src=model"
    )


# characterise.py: what it reads


def test_read_figures_takes_last_and_fails_on_missing_or_garbled():
    text = "iout_a = 1e-3\nnoise\niout_a = 2.5e-3\nqin_c = 1.2e-10\n"
    assert characterise.read_figures(text, ["iout_a", "qin_c"], "t") == {"iout_a": 2.5e-3, "qin_c": 1.2e-10}
    with pytest.raises(characterise.BenchError, match="no line"):
        characterise.read_figures(text, ["qout_c"], "t")
    with pytest.raises(characterise.BenchError, match="not a number"):
        characterise.read_figures("eff_pct = 1.2.3\n", ["eff_pct"], "t")
    with pytest.raises(characterise.BenchError):
        characterise.read_figures("eff_pct = nan\n", ["eff_pct"], "t")
    with pytest.raises(characterise.BenchError):
        characterise.read_figures("eff_pct = \n", ["eff_pct"], "t")


def test_check_log():
    characterise.check_log("Warning: singular matrix:  check node x\nvout_avg_v = 1.09\n", "t")
    with pytest.raises(characterise.BenchError):
        characterise.check_log("Error: no such vector p_out\n", "t")
    with pytest.raises(characterise.BenchError):
        characterise.check_log("doAnalyses: TRAN:  Timestep too small; time = 3.5e-07\n", "t")


def test_spice_number():
    assert characterise.spice_number("6.9111e-13") == pytest.approx(6.9111e-13)
    assert characterise.spice_number("0.69p") == pytest.approx(0.69e-12)
    assert characterise.spice_number("2MEG") == pytest.approx(2e6)
    with pytest.raises(characterise.BenchError):
        characterise.spice_number("p0.69")


NETLIST = """* a cell
.subckt avfi_cell VIN VOUT VSS T B BNEXT
Cw0 B BNEXT 1.6e-14
Cw1 B T 2.7e-13
Cw2 B VIN 2e-14
Cw3 VOUT B 1.5e-14
Cw4 B VSS 0.69p
Cw5 B g_bg 3.9e-15
X1 T B cap_cmim w=64.5u l=64.5u
.ends avfi_cell
.subckt other B VSS
C1 B VSS 1p
.ends other
"""


def test_bottom_capacitance():
    # B to VIN, VOUT and VSS only: not to T (the flying capacitor's own), a gate or the next cell
    assert characterise.bottom_capacitance(NETLIST) == pytest.approx(0.725e-12)
    with pytest.raises(characterise.BenchError):
        characterise.bottom_capacitance(NETLIST.replace("Cw", "Rw"))
    with pytest.raises(characterise.BenchError):
        characterise.bottom_capacitance("* empty\n")


def test_flying_capacitance_and_fast_limit():
    # 100 pF toggled every 60 ns (f 8.33 MHz, R_SSL = 0.25 / (C f) = 300 ohm): 0.2 V drives 0.667 mA
    c = characterise.flying_capacitance(0.2 / 300.0, 0.2, 60e-9)
    assert c == pytest.approx(100e-12)
    # every 20 ns R_SSL is 100 ohm; R_out 125 ohm leaves 75 ohm in quadrature
    assert characterise.fast_limit(0.2 / 125.0, 0.2, 20e-9, c) == pytest.approx(75.0)
    assert characterise.fast_limit(0.2 / 50.0, 0.2, 20e-9, c) == 0.0
    # a cell that moves no charge: no capacitance, an open fast limit, and no packet in the model
    assert characterise.flying_capacitance(-1e-6, 0.2, 60e-9) == 0.0
    assert characterise.fast_limit(-1e-6, 0.2, 20e-9, 0.0) == float("inf")
    dead = dataclasses.replace(BASE, c_fly=0.0, r_fsl_cell=float("inf"))
    assert sc_model.unit_conductance(dead, "2:1") == pytest.approx([0.0, 0.0])
    assert sc_model.evaluate(dead, "2:1", 2.6).eff_pct < 1.0
    with pytest.raises(characterise.BenchError):
        characterise.flying_capacitance(1e-3, -0.1, 60e-9)


def test_top_capacitance():
    # 8 toggles; per toggle (C_T dV_T + C_B dV_B)/4 beyond q_out/2 and the drive
    c_t, c_b, vin, vout = 1.5e-12, 0.7e-12, 2.6, 1.1
    extra = (c_t * (vin - vout) + c_b * vout) / 4
    q_out, q_drive = 300e-12, 8e-12
    q_in = q_out / 2 + q_drive + 8 * extra
    assert characterise.top_capacitance(q_in, q_out, q_drive, 8, c_b, vin, vout) == pytest.approx(c_t)
    assert characterise.top_capacitance(q_out / 2 - 20e-12, q_out, q_drive, 8, c_b, vin, vout) == 0.0


def test_idle_bootstrap_and_header_vdd():
    netlist = NETLIST.replace(".ends avfi_cell", "X2 T B cap_cmim w=64.5u l=64.5u\n"
                              "X3 xdrv_tpn_tp xdrv_tpn_bt cap_cmim w=25.8u l=25.8u\n"
                              "X4 xdrv_bi_bt xdrv_bi_tp cap_cmim w=25.8u l=25.8u m=2\n.ends avfi_cell")
    # three units of 25.8u against two of 64.5u at 100 pF: 24 pF
    assert characterise.idle_bootstrap(netlist, 100e-12) == pytest.approx(24e-12)
    with pytest.raises(characterise.BenchError):
        characterise.idle_bootstrap(NETLIST, 100e-12)
    assert characterise.header_vdd("* tt\n.param vdd=1.08\n") == pytest.approx(1.08)
    with pytest.raises(characterise.BenchError):
        characterise.header_vdd("* tt\n.temp 27\n")


def test_vdrv_charge_takes_out_idle_bootstrap():
    netlist = NETLIST.replace(".ends avfi_cell", "X2 T B cap_cmim w=64.5u l=64.5u\n"
                              "X3 xdrv_bl_tp xdrv_bl_bt cap_cmim w=25.8u l=25.8u\n.ends avfi_cell")
    # 16 pF hangs on VDRV; VDRV rose 0.1 V over the window: 1.6 pC of the 20 pC was not drive
    fast = {"q_drv_c": 20e-12, "dvdrv_v": 0.1}
    assert characterise.vdrv_charge(fast, netlist, 100e-12) == pytest.approx(18.4e-12)
    fast = {"q_drv_c": 20e-12, "dvdrv_v": -0.1}
    assert characterise.vdrv_charge(fast, netlist, 100e-12) == pytest.approx(21.6e-12)


def test_noise_sigma():
    freq = np.logspace(0, 9, 200)
    flat = np.full_like(freq, 10e-9)
    # 10 nV/sqrt(Hz) from 1 Hz to 100 MHz: 100 uV
    assert characterise.noise_sigma(freq, flat, 1e8) == pytest.approx(100e-6, rel=1e-6)
    # a density twice as high on the upper half of the band weighs in
    step = np.where(freq > 5e7, 20e-9, 10e-9)
    assert characterise.noise_sigma(freq, step, 1e8) > 150e-6
    with pytest.raises(characterise.BenchError):
        characterise.noise_sigma(freq, flat, 1e10)
    with pytest.raises(characterise.BenchError):
        characterise.noise_sigma(freq[::-1], flat, 1e8)
    with pytest.raises(characterise.BenchError):
        characterise.noise_sigma(freq, np.full_like(freq, np.nan), 1e8)


def test_expand_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "deck.sp").write_text("title\n.include sub/a.inc\n.end\n")
    (tmp_path / "sub" / "a.inc").write_text("ra 1 0 1k\n.include ../b.inc\n")
    (tmp_path / "b.inc").write_text("rb 2 0 2k\n")
    text = characterise.expand_includes(tmp_path / "deck.sp")
    assert "ra 1 0 1k" in text and "rb 2 0 2k" in text
    assert not [line for line in text.splitlines() if line.startswith(".include")]
    (tmp_path / "b.inc").unlink()
    with pytest.raises(OSError):
        characterise.expand_includes(tmp_path / "deck.sp")


def test_template_fails_on_unfilled(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "MODEL_DIR", tmp_path)
    (tmp_path / "t.sp.in").write_text("v1 a 0 {{vin}}\nv2 b 0 {{vout}}\n")
    assert characterise.template("t.sp.in", vin=2.6, vout=1.1) == "v1 a 0 2.6\nv2 b 0 1.1\n"
    with pytest.raises(characterise.BenchError):
        characterise.template("t.sp.in", vin=2.6)


def test_converter_defaults_checked():
    text = characterise.expand_includes(ROOT / "benches" / "converter.sp")
    assert characterise.read_param_defaults(text) == {"rsel": "0", "vin": "2.6", "iload": "3m"}


def test_converter_deck_is_whole():
    deck = characterise.converter_deck()
    assert not [line for line in deck.splitlines() if line.lower().startswith(".include")]
    # the logic is named from the run folder, where the runner copies it: ngspice folds the case
    # of an absolute path in d_cosim's arguments
    assert "$ROOT" not in deck and str(ROOT) not in deck
    assert 'sim_args=["./scsupply_ctrl.vvp"]' in deck
    assert "vout_avg_v" in deck and not deck.rstrip().lower().endswith(".end")
