"""Tests of the benches' measurement code on small raw files and netlists written here.

Each post script reads an ngspice binary raw file and, for the switch figures, the netlist that
was simulated. The waveforms below are piecewise linear on a 0.05 ns grid, with every gate
crossing its 0.5 V threshold exactly at a grid point, so that each figure has an exact answer.
"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "layout"), str(ROOT)]

import avfi_cell_post  # noqa: E402
import converter_post  # noqa: E402
import drv_rsbd_post  # noqa: E402
import gen_steady  # noqa: E402
import guard_post  # noqa: E402
import line_post  # noqa: E402
import merge_fingers  # noqa: E402
import spicepost  # noqa: E402

NS = 1e-9
STEP = 0.05 * NS


# raw files, netlists and running a post script

def write_raw(path, vectors, cut=0, points=None):
    """ngspice's binary raw format: a text header, then every point's values as doubles."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    head = ["Title: test deck", "Date: Mon Dec 21 12:00:00  2026", "Command: ngspice-45",
            "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(data) if points is None else points}", "Variables:"]
    for i, name in enumerate(names):
        if name == "time":
            head.append(f"\t{i}\ttime\ttime")
        elif name.startswith("i("):
            head.append(f"\t{i}\t{name}\tcurrent")
        else:
            head.append(f"\t{i}\tv({name})\tvoltage")
    head.append("Binary:")
    blob = ("\n".join(head) + "\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(blob[: len(blob) - cut])


def pwl(time, points):
    """A waveform through (t, v) breakpoints, held flat outside them."""
    ts, vs = zip(*sorted(points))
    return np.interp(time, np.array(ts), np.array(vs))


def rise(t, level=2.0):
    """Breakpoints of a rise from 0 to level at 10 V/ns crossing 0.5 V at t."""
    return [(t - 0.05 * NS, 0.0), (t + (level - 0.5) / 10 * NS, level)]


def fall(t, level=2.0):
    return [(t - (level - 0.5) / 10 * NS, level), (t + 0.05 * NS, 0.0)]


def edge(t, low, high):
    """Breakpoints of a step from low to high crossing the midway level at t."""
    return [(t - 0.06 * NS, low), (t + 0.06 * NS, high)]


def run_post(module, folder, monkeypatch, capsys, **env):
    """Run a post script's main() in folder; its printed figures as a dict."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for key, value in env.items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(value))
    module.main()
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def assert_fails(module, folder, monkeypatch, capsys, **env):
    """The post script stops with a non-zero exit: fail(), or an exception, which ends the
    script the same way."""
    with pytest.raises((SystemExit, Exception)) as info:
        run_post(module, folder, monkeypatch, capsys, **env)
    if info.type is SystemExit:
        assert info.value.code not in (0, None)


# spicepost

def test_read_raw_values_and_names(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "VOUT": 1 + time * 1e9, "i(vdd)": -time})
    vec = spicepost.read_raw(tmp_path / "a.raw")
    assert set(vec) == {"time", "vout", "i(vdd)"}
    assert np.allclose(vec["vout"], [1, 1.25, 1.5, 1.75, 2])
    assert np.allclose(vec["i(vdd)"], -time)


@pytest.mark.parametrize("cut", [4, 8, 24])
def test_read_raw_truncated_fails(tmp_path, cut):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "vout": time}, cut=cut)
    with pytest.raises(SystemExit):
        spicepost.read_raw(tmp_path / "a.raw")


def test_read_raw_fewer_points_than_header_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "vout": time}, points=6)
    with pytest.raises(SystemExit):
        spicepost.read_raw(tmp_path / "a.raw")


def test_read_raw_garbled_header_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "vout": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data.replace(b"No. Points: 5", b"No. Points: x"))
    (tmp_path / "c.raw").write_bytes(data.replace(b"Binary:", b"Values:"))
    (tmp_path / "d.raw").write_bytes(data.replace(b"\t1\tv(vout)\tvoltage\n", b""))
    for name in ("b.raw", "c.raw", "d.raw"):
        with pytest.raises(SystemExit):
            spicepost.read_raw(tmp_path / name)


NETLIST = """* run
.include cells.spice
.param w0 = 2u
xtop a b 0 vdd pair
vdd vdd 0 1.2
.control
xnot a b c model_in_control
.endc
.end
"""
CELLS = """* cells
.subckt inv in out vss vdd params: wn=1u
xn out in vss vss sg13_lv_nmos w = 1u l=0.13u   $ comment
xp out in vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends
.subckt pair a b vss vdd
x1 a mid vss vdd inv
x2 mid b vss vdd inv
xh b mid a vss sg13_hv_nmos w=3u l=0.45u
* xdead b mid a vss sg13_hv_nmos
.ends
"""


def test_read_netlist_and_flatten(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "cells.spice").write_text(CELLS)
    subckts, top = spicepost.read_netlist(tmp_path)
    assert subckts["inv"]["ports"] == ["in", "out", "vss", "vdd"]
    assert [inst[0] for inst in top] == ["xtop"]
    devices = {d[0]: d for d in spicepost.flatten(subckts, top)}
    assert set(devices) == {"xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp", "xtop.xh"}
    path, kind, pol, nodes, params = devices["xtop.x2.xp"]
    assert (kind, pol) == ("lv", "p")
    assert nodes == {"d": "b", "g": "xtop.mid", "s": "vdd", "b": "vdd"}
    assert params == {"w": "2u", "l": "0.13u"}
    assert devices["xtop.x1.xn"][3] == {"d": "xtop.mid", "g": "a", "s": "0", "b": "0"}
    assert devices["xtop.xh"][1:3] == ("hv", "n")


def test_read_netlist_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST.replace("cells.spice", "nothere.spice"))
    with pytest.raises(SystemExit):
        spicepost.read_netlist(tmp_path)


def test_read_netlist_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        spicepost.read_netlist(tmp_path)


def test_si_scales():
    assert spicepost.si("2.5u") == pytest.approx(2.5e-6)
    assert spicepost.si("3meg") == pytest.approx(3e6)
    assert spicepost.si("3m") == pytest.approx(3e-3)
    assert spicepost.si("10f") == pytest.approx(1e-14)
    assert spicepost.si("64.5U") == pytest.approx(64.5e-6)
    assert spicepost.si("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        spicepost.si("w")


def test_crossings_edges_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(spicepost.crossings(time, wave, 0.25, rising=True), [0.25])
    assert np.allclose(spicepost.crossings(time, wave, 0.25, rising=False), [2.75])
    assert spicepost.crossings(time, wave, 2.0).size == 0


# the stage: six cells of seven switches, as converter_post and guard_post read them

CELL_SUBCKT = """.subckt avfi_cell t b vin vout bnext
xtpp t g_tpp vin vin sg13_hv_pmos w=360u l=0.4u
xtpn t g_tpn vin 0 sg13_hv_nmos w=140u l=0.45u
xto t g_to vout 0 sg13_hv_nmos w=100u l=0.45u
xbi b g_bi vin 0 sg13_hv_nmos w=140u l=0.45u
xbo b g_bo vout 0 sg13_hv_nmos w=120u l=0.45u
xbg b g_bg 0 0 sg13_hv_nmos w=140u l=0.45u
xbl b g_bl bnext 0 sg13_hv_nmos w=120u l=0.45u
xdrv g_to t vdd 0 sg13_lv_nmos w=1u l=0.13u
.ends
"""
CELLS6 = [(pos, copy) for copy in "ab" for pos in (1, 2, 3)]
# switch: (terminal a, terminal b, polarity); plates T 2.0 V and B 0.5 V, VIN 2.6 V, VOUT 1.1 V
SWITCH_NODES = {"tpp": ("t", "vin", "p"), "tpn": ("t", "vin", "n"), "to": ("t", "vout", "n"),
                "bi": ("b", "vin", "n"), "bo": ("b", "vout", "n"), "bg": ("b", "0", "n"),
                "bl": ("b", "bnext", "n")}
LEVEL = {"t": 2.0, "b": 0.5, "vin": 2.6, "vout": 1.1, "0": 0.0, "bnext": 0.5}


def write_stage_netlist(folder, drop=None, extra=None):
    cell = CELL_SUBCKT
    if drop:
        cell = "\n".join(line for line in cell.splitlines() if not line.startswith(drop)) + "\n"
    if extra:
        cell = cell.replace(".ends", extra + "\n.ends")
    plates = " ".join(f"t{p}{c} b{p}{c}" for p, c in CELLS6) + " benda bendb"
    stage = [".subckt avfi_stage vin vout " + plates]
    for pos, copy in CELLS6:
        bnext = f"b{pos + 1}{copy}" if pos < 3 else f"bend{copy}"
        stage.append(f"xc{pos}{copy} t{pos}{copy} b{pos}{copy} vin vout {bnext} avfi_cell")
    stage.append(".ends")
    top = [".subckt scsupply vin vout",
           "xstage vin vout " + plates + " avfi_stage",
           ".ends"]
    (folder / "cells.spice").write_text(cell + "\n".join(stage + top) + "\n")
    (folder / "run.sp").write_text("* run\n.include cells.spice\nxdut VIN VOUT scsupply\n.end\n")


def stage_vectors(time, drives, plates=None):
    """Plates, supplies and the 42 gates, each gate its drive beyond the switch's conducting
    terminal (NMOS: above the lower, PMOS: below the higher terminal); drives maps
    (pos, copy, switch) to breakpoints, added to the gate (a negative drive swings it the other
    way), 0 where none is given."""
    vec = {"time": time, "vin": np.full_like(time, LEVEL["vin"]),
           "vout": np.full_like(time, LEVEL["vout"])}
    plates = plates or {}
    for pos, copy in CELLS6:
        for p in "tb":
            name = f"xdut.{p}{pos}{copy}"
            vec[name] = pwl(time, plates.get(name, [(0.0, LEVEL[p])]))
    for copy in "ab":
        vec[f"xdut.bend{copy}"] = np.full_like(time, LEVEL["bnext"])
    for pos, copy in CELLS6:
        for sw, (a, b, pol) in SWITCH_NODES.items():
            points = drives.get((pos, copy, sw), [(0.0, 0.0)])
            drive = pwl(time, points)
            if pol == "n":
                gate = min(LEVEL[a], LEVEL[b]) + drive
            else:
                gate = max(LEVEL[a], LEVEL[b]) - drive
            vec[f"xdut.xstage.xc{pos}{copy}.g_{sw}"] = gate
    return vec


# 2:1 (rsel 0): phase A tpp, bo; phase B to, bg. Strobes every 20 ns from 10 ns; firings at
# 30, 70, 110 and 150 ns (FIREP 1 ns after), each changing every cell's phase: the old phase
# turns off from 2.0 ns after the strobe, the new one on from 3.0 ns.
FIRINGS = [30, 70, 110, 150]
OFF = {"tpp": 2.0, "bo": 2.2, "to": 2.1, "bg": 2.3}
ON = {"tpp": 3.5, "bo": 3.0, "to": 3.2, "bg": 3.4}
PHASE = {"A": ("tpp", "bo"), "B": ("to", "bg")}


def converter_case(order=0, overlap=False):
    """Drives of a 2:1 run with known figures. The worse of each pair of values sits in cell 1a
    (order 0) or 3b (order 1), the milder one in the other cell:
    - dead time 0.35 ns (cell P, firing at 150 ns: bg on 0.35 ns after bo off), 0.45 ns (cell Q,
      70 ns: to on 0.45 ns after bo off); 0.7 ns elsewhere;
    - on level 1.7 V (cell P, bo at 130 ns) and 1.8 V (cell Q, to at 90 ns), 2.0 V elsewhere; cell
      2b's bg rises to 1.0 V only for its first 2.5 ns and cell 1b's bo falls through 1.2 V in
      its last 1.3 ns (both inside the parts of an interval left out);
    - switch voltage 3.1 V (cell P's bi, gate 1.0 V below its source at 100 ns) and 2.9 V (cell
      Q's bi), 2.1 V elsewhere (bi's drain to source); a 4.1 V one at 5 ns is before the skip;
    - strobe to last gate 6.2 ns (cell 2a's tpp at 116.2 ns), 3.5 ns elsewhere;
    - plates: lowest -0.123 V (cell P's B, 24 ns) and -0.05 V (cell Q's B), highest 3.456 V
      (cell P's T, 26 ns) and 3.2 V (cell Q's T), before the first firing (they turn bo and tpp
      on by the measure's rule); -1 V and 5 V at 10 ns are before the skip.
    With overlap, cell 2a's to turns on at 72.1 ns, 0.1 ns before its bo turns off: -0.1 ns."""
    p, q = ((1, "a"), (3, "b")) if order == 0 else ((3, "b"), (1, "a"))
    events = {}   # (pos, copy, switch) -> list of (t_on, t_off) in ns
    for pos, copy in CELLS6:
        for k, strobe in enumerate(FIRINGS):
            new = PHASE["A" if k % 2 == 0 else "B"]
            for sw in new:
                t_on = strobe + ON[sw]
                t_off = FIRINGS[k + 1] + OFF[sw] if k + 1 < len(FIRINGS) else None
                events.setdefault((pos, copy, sw), []).append([t_on, t_off])
    events[(*p, "bg")][1][0] = 152.55
    events[(*q, "to")][0][0] = 72.65
    events[(2, "a", "tpp")][1][0] = 116.2
    if overlap:
        events[(2, "a", "to")][0][0] = 72.1
    drives = {}
    for key, spans in events.items():
        points = [(0.0, 0.0)]
        for t_on, t_off in spans:
            if key == (2, "b", "bg") and np.isclose(t_on, 73.4):
                points += [(t_on * NS - STEP, 0.0), (t_on * NS + STEP, 1.0),
                           ((t_on + 2.5) * NS, 1.0), ((t_on + 2.6) * NS, 2.0)]
            else:
                points += rise(t_on * NS)
            if t_off is not None:
                if key == (1, "b", "bo") and np.isclose(t_off, 72.2):
                    points += [((t_off - 1.3) * NS, 2.0), ((t_off - 1.2) * NS, 1.2)]
                    points += fall(t_off * NS, 1.2)
                else:
                    points += fall(t_off * NS)
        drives[key] = points

    def dip(key, t, level):
        drives[key] = sorted(drives[key] + [((t - 0.5) * NS, 2.0), (t * NS, level),
                                            ((t + 0.5) * NS, 2.0)])

    dip((*p, "bo"), 130, 1.7)
    dip((*q, "to"), 90, 1.8)
    for cell, depth in ((p, 1.0), (q, 0.8)):
        drives[(*cell, "bi")] = [(0.0, 0.0), (99.5 * NS, 0.0), (100 * NS, -depth), (100.5 * NS, 0.0)]
    drives[(2, "b", "bi")] = [(0.0, 0.0), (4.5 * NS, 0.0), (5 * NS, -2.0), (5.5 * NS, 0.0)]
    plates = {}
    for cell, low, high in ((p, -0.123, 3.456), (q, -0.05, 3.2)):
        b, t = f"xdut.b{cell[0]}{cell[1]}", f"xdut.t{cell[0]}{cell[1]}"
        plates[b] = [(0.0, 0.5), (23 * NS, 0.5), (24 * NS, low), (25 * NS, 0.5)]
        plates[t] = [(0.0, 2.0), (25 * NS, 2.0), (26 * NS, high), (27 * NS, 2.0)]
    plates["xdut.b2a"] = [(0.0, 0.5), (9 * NS, 0.5), (10 * NS, -1.0), (11 * NS, 0.5)]
    plates["xdut.t2a"] = [(0.0, 2.0), (9 * NS, 2.0), (10 * NS, 5.0), (11 * NS, 2.0)]
    return drives, plates


def write_converter(folder, order=0, overlap=False, drop_vector=None, cut=0):
    time = np.arange(0, 200.001, 0.05) * NS
    drives, plates = converter_case(order, overlap)
    vec = stage_vectors(time, drives, plates)
    vec["clk"] = pwl(time, [pt for n in range(10) for pt in
                            (((10 + 20 * n) * NS - STEP, 0.0), ((10 + 20 * n) * NS + STEP, 1.2),
                             ((20 + 20 * n) * NS, 1.2), ((20 + 20 * n) * NS + STEP, 0.0))])
    vec["xdut.firep"] = pwl(time, [pt for s in FIRINGS for pt in
                                   (((s + 1) * NS - STEP, 0.0), ((s + 1) * NS + STEP, 1.2),
                                    ((s + 3) * NS, 1.2), ((s + 3) * NS + STEP, 0.0))])
    vec.pop(drop_vector, None)
    write_raw(folder / "converter.raw", vec, cut=cut)


@pytest.mark.parametrize("order", [0, 1])
def test_converter_figures(tmp_path, monkeypatch, capsys, order):
    write_stage_netlist(tmp_path)
    write_converter(tmp_path, order)
    fig = run_post(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)
    assert fig["vnode_min_v"] == pytest.approx(-0.123, abs=1e-4)
    assert fig["vnode_max_v"] == pytest.approx(3.456, abs=1e-4)
    assert fig["vdev_max_v"] == pytest.approx(3.1, abs=1e-4)
    assert fig["deadtime_min_ns"] == pytest.approx(0.35, abs=1e-3)
    assert fig["von_min_v"] == pytest.approx(1.7, abs=1e-4)
    assert fig["t_strobe_gate_ns"] == pytest.approx(6.2, abs=1e-3)


def test_converter_overlap_is_negative(tmp_path, monkeypatch, capsys):
    write_stage_netlist(tmp_path)
    write_converter(tmp_path, overlap=True)
    fig = run_post(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)
    assert fig["deadtime_min_ns"] == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("drop, extra", [("xbl", None), ("xtpp", None),
                                         (None, "xbo2 b g_bo vout 0 sg13_hv_nmos w=1u l=0.45u")])
def test_converter_needs_all_42_switches(tmp_path, monkeypatch, capsys, drop, extra):
    write_stage_netlist(tmp_path, drop=drop, extra=extra)
    write_converter(tmp_path)
    assert_fails(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)


@pytest.mark.parametrize("vector", ["xdut.xstage.xc2b.g_bi", "xdut.t3a", "xdut.firep"])
def test_converter_missing_vector_fails(tmp_path, monkeypatch, capsys, vector):
    write_stage_netlist(tmp_path)
    write_converter(tmp_path, drop_vector=vector)
    assert_fails(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)


def test_converter_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    write_stage_netlist(tmp_path)
    write_converter(tmp_path, cut=1000)
    assert_fails(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)


def test_converter_missing_include_fails(tmp_path, monkeypatch, capsys):
    write_stage_netlist(tmp_path)
    (tmp_path / "cells.spice").unlink()
    write_converter(tmp_path)
    assert_fails(converter_post, tmp_path, monkeypatch, capsys, rsel=0, vdd=1.2)


# guard_post: the stage parked with 3:4 selected at VIN 3.3 V

def write_guard(folder, order=0, cut=0, drop_vector=None):
    """Known figures: turn-ons 2 (cell P's bo to 1.3 V at 80 ns; cell Q's to at 1.2 V from 40 to
    60 ns, on at 50 ns), a 0.9 V pulse and a 2.0 V one at 30 ns not counted; drive_max 1.3 V;
    switch voltage 3.1 and 2.9 V (bi, as in the converter case); PGOOD 0.2 V after 20 ns (1.0 V
    before); PRE 0.05 V at the end; plates -0.123 / 3.456 V."""
    p, q = ((1, "a"), (3, "b")) if order == 0 else ((3, "b"), (1, "a"))
    time = np.arange(0, 120.001, 0.05) * NS
    drives = {(*p, "bo"): [(0.0, 0.0), (79.9 * NS, 0.0), (80 * NS, 1.3), (85 * NS, 1.3), (85.1 * NS, 0.0)],
              (*q, "to"): [(0.0, 0.0), (39.9 * NS, 0.0), (40 * NS, 1.2), (60 * NS, 1.2), (60.1 * NS, 0.0)],
              (2, "a", "bg"): [(0.0, 0.0), (89.9 * NS, 0.0), (90 * NS, 0.9), (95 * NS, 0.9), (95.1 * NS, 0.0)],
              (2, "b", "bg"): [(0.0, 0.0), (29.9 * NS, 0.0), (30 * NS, 2.0), (35 * NS, 2.0), (35.1 * NS, 0.0)]}
    for cell, depth in ((p, 1.0), (q, 0.8)):
        drives[(*cell, "bi")] = [(0.0, 0.0), (99.5 * NS, 0.0), (100 * NS, -depth), (100.5 * NS, 0.0)]
    plates = {}
    for cell, low, high in ((p, -0.123, 3.456), (q, -0.05, 3.2)):
        plates[f"xdut.b{cell[0]}{cell[1]}"] = [(0.0, 0.5), (69 * NS, 0.5), (70 * NS, low), (71 * NS, 0.5)]
        plates[f"xdut.t{cell[0]}{cell[1]}"] = [(0.0, 2.0), (59 * NS, 2.0), (60 * NS, high), (61 * NS, 2.0)]
    vec = stage_vectors(time, drives, plates)
    vec["pgood"] = pwl(time, [(0.0, 1.0), (15 * NS, 1.0), (19 * NS, 0.0), (70 * NS, 0.2), (71 * NS, 0.0)])
    vec["xdut.pre"] = pwl(time, [(0.0, 0.0), (119 * NS, 0.0), (120 * NS, 0.05)])
    vec.pop(drop_vector, None)
    write_raw(folder / "guard_park.raw", vec, cut=cut)


@pytest.mark.parametrize("order", [0, 1])
def test_guard_figures(tmp_path, monkeypatch, capsys, order):
    write_stage_netlist(tmp_path)
    write_guard(tmp_path, order)
    fig = run_post(guard_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["switch_ons"] == 2
    assert fig["drive_max_v"] == pytest.approx(1.3, abs=1e-4)
    assert fig["vdev_max_v"] == pytest.approx(3.1, abs=1e-4)
    assert fig["pgood_max_v"] == pytest.approx(0.2, abs=1e-4)
    assert fig["pre_end_v"] == pytest.approx(0.05, abs=1e-4)
    assert fig["vnode_min_v"] == pytest.approx(-0.123, abs=1e-4)
    assert fig["vnode_max_v"] == pytest.approx(3.456, abs=1e-4)


@pytest.mark.parametrize("drop, extra", [("xbg", None),
                                         (None, "xto2 t g_to vout 0 sg13_hv_nmos w=1u l=0.45u")])
def test_guard_needs_all_42_switches(tmp_path, monkeypatch, capsys, drop, extra):
    write_stage_netlist(tmp_path, drop=drop, extra=extra)
    write_guard(tmp_path)
    assert_fails(guard_post, tmp_path, monkeypatch, capsys, vdd=1.2)


def test_guard_missing_include_fails(tmp_path, monkeypatch, capsys):
    write_stage_netlist(tmp_path)
    (tmp_path / "cells.spice").unlink()
    write_guard(tmp_path)
    assert_fails(guard_post, tmp_path, monkeypatch, capsys, vdd=1.2)


@pytest.mark.parametrize("vector, cut", [("xdut.xstage.xc1b.g_to", 0), ("pgood", 0), (None, 16)])
def test_guard_bad_input_fails(tmp_path, monkeypatch, capsys, vector, cut):
    write_stage_netlist(tmp_path)
    write_guard(tmp_path, drop_vector=vector, cut=cut)
    assert_fails(guard_post, tmp_path, monkeypatch, capsys, vdd=1.2)


# drv_rsbd_post: the drivers' own bench

DRV_NETLIST = """* run
xa sa1 g1 sb1 0 sg13_hv_nmos w=10u l=0.45u
xb t6 g6 vsup6 vsup6 sg13_hv_pmos w=10u l=0.4u
xc g1 g6 0 0 sg13_lv_nmos w=1u l=0.13u
.end
"""
DRV_NCOPY = {"n": 1, "nvin": 2, "to": 3, "ng": 4, "lift": 8}


def write_drv(folder, order=0, drop_vector=None, cut=0):
    """PA rises at 10, 50, 90 ns and falls 20 ns later. Known figures:
    - on levels: n 1.9 V, to 1.75 V (swapped with order 1), others 2.0 V; von_min 1.75 V;
    - off level: 0.15 V (to at 120 ns) and 0.1 V (lift at 80 ns), swapped with order; 0.15 V;
    - turn-on delays 1.2 ns (cycle at 50 ns) and 1.4 ns (at 90 ns), swapped with order: 1.4 ns;
      turn-off 0.8 and 0.6 ns: 0.8 ns (PMOS copies: on 1.0 / 1.5 ns, off 0.7 / 0.5 ns);
    - energies with constant currents: VDD 0.1 mA * k, VDRV 0.03 mA * k (at 2 VDD), VIN of
      copy 5 0.2 mA at 2.6 V, over two cycles of 40 ns;
    - 0.05, 0.08 and 0.12 V across the on-resistances at 10 mA from 60 to 67 ns;
    - copy 7's gate 1.0 V at 170 ns, 0.3 V at 250 ns; hv device voltages 3.1 and 2.9 V."""
    time = np.arange(0, 300.001, 0.05) * NS
    vec = {"time": time, "pa": pwl(time, [pt for a in (10, 50, 90) for pt in
                                          edge(a * NS, 0.0, 1.2) + edge((a + 20) * NS, 1.2, 0.0)])}
    big, small = (1.75, 1.9) if order == 0 else (1.9, 1.75)
    level = {"n": small, "to": big}
    t_on = (1.2, 1.4) if order == 0 else (1.4, 1.2)
    t_off = (0.8, 0.6) if order == 0 else (0.6, 0.8)
    bumps = {"to": (120, 0.15), "lift": (80, 0.1)} if order == 0 else {"to": (120, 0.1), "lift": (80, 0.15)}
    for name, k in DRV_NCOPY.items():
        lv = level.get(name, 2.0)
        points = [(0.0, 0.0)]
        for cycle, a in enumerate((50, 90)):
            points += rise((a + t_on[cycle]) * NS, lv) + fall((a + 20 + t_off[cycle]) * NS, lv)
        if name in bumps:
            t, v = bumps[name]
            points += [((t - 1) * NS, 0.0), (t * NS, v), ((t + 1) * NS, 0.0)]
        gate = pwl(time, points)
        if name == "n":
            gate = gate + pwl(time, [(0.0, 0.0), (4 * NS, 5.0), (4.5 * NS, 0.0),
                                     (149.5 * NS, 0.0), (150 * NS, 3.1 if order == 0 else 2.9),
                                     (150.5 * NS, 0.0)])
        vec[f"g{k}"] = gate
        vec[f"sa{k}"] = np.zeros_like(time)
        if k != 4:
            vec[f"sb{k}"] = np.zeros_like(time)
    for k, supply, (on1, on2), (off1, off2) in ((5, 2.6, (1.0, 1.5), (0.7, 0.5)),
                                                 (6, 1.7, (1.5, 1.0), (0.5, 0.7))):
        drive = pwl(time, [(0.0, 0.0)] + rise((50 + on1) * NS) + fall((70 + off1) * NS)
                    + rise((90 + on2) * NS) + fall((110 + off2) * NS))
        vec[f"vsup{k}"] = np.full_like(time, supply)
        vec[f"g{k}"] = supply - drive
    vec["g6"] = vec["g6"] - pwl(time, [(0.0, 0.0), (159.5 * NS, 0.0),
                                       (160 * NS, 2.9 if order == 0 else 3.1),
                                       (160.5 * NS, 0.0)])
    span = [(0.0, 0.0), (59 * NS, 0.0), (59.05 * NS, 1.0), (68 * NS, 1.0), (68.05 * NS, 0.0)]
    vec["sa1"] = 0.05 * pwl(time, span)
    vec["sa3"] = 0.08 * pwl(time, span)
    vec["t6"] = 1.7 - 0.12 * pwl(time, span)
    for k in (1, 2, 3, 4, 5, 8):
        vec[f"vdd{k}"] = np.full_like(time, 1.2)
        vec[f"i(vdd{k})"] = np.full_like(time, -0.1e-3 * k)
        vec[f"i(vdrv{k})"] = np.full_like(time, -0.03e-3 * k)
    vec["i(vsup5)"] = np.full_like(time, -0.2e-3)
    vec["g7"] = pwl(time, [(0.0, 0.0), (169 * NS, 0.0), (170 * NS, 1.0), (171 * NS, 0.0),
                           (249 * NS, 0.0), (250 * NS, 0.3), (251 * NS, 0.0)])
    vec.pop(drop_vector, None)
    write_raw(folder / "drv_rsbd.raw", vec, cut=cut)
    (folder / "run.sp").write_text(DRV_NETLIST)


@pytest.mark.parametrize("order", [0, 1])
def test_drv_rsbd_figures(tmp_path, monkeypatch, capsys, order):
    write_drv(tmp_path, order)
    fig = run_post(drv_rsbd_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["von_min_v"] == pytest.approx(1.75, abs=1e-4)
    assert fig["von_n_v"] == pytest.approx(1.75 if order == 1 else 1.9, abs=1e-4)
    assert fig["von_to_v"] == pytest.approx(1.75 if order == 0 else 1.9, abs=1e-4)
    assert fig["von_lift_v"] == pytest.approx(2.0, abs=1e-4)
    assert fig["voff_max_v"] == pytest.approx(0.15, abs=1e-4)
    for name in DRV_NCOPY:
        assert fig[f"t_on_{name}_ns"] == pytest.approx(1.4, abs=1e-3)
        assert fig[f"t_off_{name}_ns"] == pytest.approx(0.8, abs=1e-3)
    for name in ("p", "p17"):
        assert fig[f"t_on_{name}_ns"] == pytest.approx(1.5, abs=1e-3)
        assert fig[f"t_off_{name}_ns"] == pytest.approx(0.7, abs=1e-3)
    # a copy's energy over a cycle: (VDD 1.2 V * 0.1 mA k + 2.4 V * 0.03 mA k) * 40 ns
    for name, k in DRV_NCOPY.items():
        assert fig[f"e_{name}_pj"] == pytest.approx(k * 7.68, rel=1e-3)
    assert fig["e_p_pj"] == pytest.approx(5 * 7.68 + 2.6 * 0.2e-3 * 40e-9 * 1e12, rel=1e-3)
    # idle: copies 1 to 5, (0.1 + 2 * 0.03) mA k, and 0.2 mA from copy 5's VIN
    assert fig["i_idle_vdd_ua"] == pytest.approx(0.16e3 * 15 + 200, rel=1e-3)
    assert fig["ron_n_ohm"] == pytest.approx(5.0, rel=1e-3)
    assert fig["ron_to_ohm"] == pytest.approx(8.0, rel=1e-3)
    assert fig["ron_p_ohm"] == pytest.approx(12.0, rel=1e-3)
    assert fig["vdis_max_v"] == pytest.approx(0.3, abs=1e-4)
    assert fig["vdev_max_v"] == pytest.approx(3.1, abs=1e-4)


@pytest.mark.parametrize("vector, cut", [("g3", 0), ("i(vdrv8)", 0), ("t6", 0), (None, 40)])
def test_drv_rsbd_bad_input_fails(tmp_path, monkeypatch, capsys, vector, cut):
    write_drv(tmp_path, drop_vector=vector, cut=cut)
    assert_fails(drv_rsbd_post, tmp_path, monkeypatch, capsys, vdd=1.2)


def test_drv_rsbd_missing_include_fails(tmp_path, monkeypatch, capsys):
    write_drv(tmp_path)
    (tmp_path / "run.sp").write_text(".include drivers.spice\n" + DRV_NETLIST)
    assert_fails(drv_rsbd_post, tmp_path, monkeypatch, capsys, vdd=1.2)


# avfi_cell_post: one rational cell through its clkgen

AVFI_NETLIST = """* run
.include cells.spice
xcell vin vout vdd vdrvc 0 t b bnext avfi_cell
.end
"""
AVFI_CELL = """.subckt avfi_cell VIN VOUT VDD VDRV VSS T B BNEXT
xdrv_tpp a b c drv_rsbd_p
xdrv_tpn a b c drv_rsbd_n nu=2.8 kb=2.4
xdrv_to a b c drv_rsbd_n nu=2.0 kb=2.0
xdrv_bi a b c drv_rsbd_n nu=2.8 kb=2.4
xdrv_bo a b c drv_rsbd_n nu=2.4 kb=2.0
xdrv_bg a b c drv_rsbd_ng nu=2.8
xdrv_bl a b c drv_rsbd_n nu=2.4 kb=2.0
xtp_p T g_tpp VIN VIN sg13_hv_pmos w=360u l=0.4u
xtp_n T g_tpn VIN VSS sg13_hv_nmos w=140u l=0.45u
xto T g_to VOUT VSS sg13_hv_nmos w=100u l=0.45u
xbi B g_bi VIN VSS sg13_hv_nmos w=140u l=0.45u
xbo B g_bo VOUT VSS sg13_hv_nmos w=120u l=0.45u
xbg B g_bg VSS VSS sg13_hv_nmos w=140u l=0.45u
xbl B g_bl BNEXT VSS sg13_hv_nmos w=120u l=0.45u
.ends
"""
# 2:1: phase A tpp, bo; phase B to, bg. TOG rises every 20 ns from 20 ns to 140 ns.
AVFI_A, AVFI_B = ("tpp", "bo"), ("to", "bg")
AVFI_LEVEL = {"t": 2.0, "b": 0.5, "vin": 2.6, "vout": 1.1, "0": 0.0, "bnext": 0.5}


def write_avfi(folder, order=0, drop_vector=None, cut=0, flat=False):
    """Known figures, the worse of each pair at the toggle or switch picked by order:
    - dead time 0.3 ns (at 100 ns) and 0.5 ns (at 60 ns), swapped with order; 0.7 ns elsewhere;
    - TOG to the last gate 3.1 ns (at 120 ns), 2.4 ns elsewhere;
    - on level 1.7 V (bo at 110 ns) and 1.8 V (bg at 90 ns), swapped with order;
    - off level 0.2 V (bg at 110 ns) and 0.15 V (bo at 90 ns), swapped with order;
    - energies over 80 to 160 ns (four toggles): VDD 1.2 V * 2 mA, clkgen 1.2 V * 1 mA, VDRV
      0.2 mA at 2.4 V less the charge bo's bootstrap capacitor (2.0 * 2.4 pF) takes as it rises
      by 0.1 V, VIN 2.6 V * 0.5 mA; pump 1.2 V * 3 mA / 6;
    - plates: -0.2 V and 3.5 V, on T or on B by order (-0.1 and 2.9 V on the other);
    - device voltage 3.6 V (bi's gate 1.5 V below B at 150 ns, or to's 2.7 V below VOUT at
      170 ns, by order; 3.4 V on the other); an early -3 V on B (before 5 ns) is left out."""
    time = np.arange(0, 300.001, 0.05) * NS
    vdd = 1.2
    vec = {"time": time}
    toggles = list(range(20, 141, 20))
    vec["tog"] = pwl(time, [pt for te in toggles for pt in
                            edge(te * NS, 0.0, vdd) + edge((te + 5) * NS, vdd, 0.0)])
    # dead time and latency at each toggle: old phase off at +1.0 / +1.3 ns, new on +2.0 / +2.4 ns
    dead_at = {100: 0.3, 60: 0.5} if order == 0 else {100: 0.5, 60: 0.3}
    gates = {s: [(0.0, 0.0)] for s in AVFI_A + AVFI_B}
    enables = {s: [(0.0, 0.0)] for s in AVFI_A + AVFI_B}
    for i, te in enumerate(toggles):
        new, old = (AVFI_A, AVFI_B) if i % 2 == 0 else (AVFI_B, AVFI_A)
        for s in old:
            if te > 20:
                enables[s] += [(te * NS, vdd), (te * NS + STEP, 0.0)]
                gates[s] += fall((te + (1.0 if s in ("tpp", "to") else 1.3)) * NS)
        first = 1.3 + dead_at.get(te, 0.7)
        last = 3.1 if te == 120 else 2.4
        for s, t_on in zip(new, (first, max(first, last)) if new == AVFI_B else (max(first, last), first)):
            enables[s] += [(te * NS, 0.0), (te * NS + STEP, vdd)]
            gates[s] += rise((te + t_on) * NS)
    von_dips = {"bo": (110, 1.7), "bg": (90, 1.8)} if order == 0 else {"bo": (110, 1.8), "bg": (90, 1.7)}
    voff_bumps = {"bg": (110, 0.2), "bo": (90, 0.15)} if order == 0 else {"bg": (110, 0.15), "bo": (90, 0.2)}
    for s, (t, v) in von_dips.items():
        gates[s] += [((t - 0.5) * NS, 2.0), (t * NS, v), ((t + 0.5) * NS, 2.0)]
    for s, (t, v) in voff_bumps.items():
        gates[s] += [((t - 0.5) * NS, 0.0), (t * NS, v), ((t + 0.5) * NS, 0.0)]
    for s in ("tpn", "bi", "bl"):
        gates[s] = [(0.0, 0.0)]
        enables[s] = [(0.0, 0.0)]
    depth = {"bi": 1.5, "to": 2.5} if order == 0 else {"bi": 1.3, "to": 2.7}
    gates["bi"] = [(0.0, 0.0), (149.5 * NS, 0.0), (150 * NS, -depth["bi"]), (150.5 * NS, 0.0)]
    gates["to"] += [(169.5 * NS, 0.0), (170 * NS, -depth["to"]), (170.5 * NS, 0.0)]
    nodes = {"tpp": ("t", "vin", "p"), "tpn": ("t", "vin", "n"), "to": ("t", "vout", "n"),
             "bi": ("b", "vin", "n"), "bo": ("b", "vout", "n"), "bg": ("b", "0", "n"),
             "bl": ("b", "bnext", "n")}
    for s, (a, b, pol) in nodes.items():
        drive = pwl(time, gates[s])
        low, high = sorted((AVFI_LEVEL[a], AVFI_LEVEL[b]))
        vec[f"xcell.g_{s}"] = low + drive if pol == "n" else high - drive
        vec[f"xcell.xdrv_{s}{'_' if flat else '.'}in"] = pwl(time, enables[s])
    for name in ("vin", "vout", "bnext"):
        vec[name] = np.full_like(time, AVFI_LEVEL[name])
    high = {"t": (3.5, -0.1), "b": (2.9, -0.2)}
    if order:
        high = {"t": (2.9, -0.2), "b": (3.5, -0.1)}
    vec["t"] = pwl(time, [(0.0, 2.0), (11 * NS, 2.0), (12 * NS, high["t"][0]), (13 * NS, 2.0),
                          (14 * NS, high["t"][1]), (15 * NS, 2.0)])
    vec["b"] = pwl(time, [(0.0, 0.5), (2 * NS, -3.0), (4 * NS, 0.5), (9 * NS, 0.5),
                          (10 * NS, high["b"][1]), (11 * NS, 0.5), (16 * NS, high["b"][0]),
                          (17 * NS, 0.5)])
    for name in ("vdd", "vddc", "vddp"):
        vec[name] = np.full_like(time, vdd)
    vec["vinr"] = np.full_like(time, 2.6)
    vec["vdrv"] = pwl(time, [(0.0, 2.2), (100 * NS, 2.1), (200 * NS, 2.3)])
    vec["i(vvdd)"] = np.full_like(time, -2e-3)
    vec["i(vvddc)"] = np.full_like(time, -1e-3)
    vec["i(vvddp)"] = np.full_like(time, -3e-3)
    vec["i(vvinr)"] = np.full_like(time, -0.5e-3)
    vec["i(vmdrv)"] = np.full_like(time, 0.2e-3)
    vec["i(vvout)"] = np.full_like(time, 3e-3)
    vec["i(vvin)"] = np.full_like(time, -1.6e-3)
    sep = "_" if flat else "."
    for s in ("tpn", "to", "bi", "bo", "bl"):
        vec[f"xcell.xdrv_{s}{sep}tp"] = np.full_like(time, 2.3)
        vec[f"xcell.xdrv_{s}{sep}bt"] = (pwl(time, [(0.0, 0.3), (80 * NS, 0.3), (160 * NS, 0.2)])
                                         if s == "bo" else np.full_like(time, 0.3))
    vec.pop(drop_vector, None)
    write_raw(folder / "avfi_cell.raw", vec, cut=cut)
    (folder / "run.sp").write_text(AVFI_NETLIST)
    (folder / "cells.spice").write_text(AVFI_CELL)


@pytest.mark.parametrize("order", [0, 1])
def test_avfi_cell_figures(tmp_path, monkeypatch, capsys, order):
    write_avfi(tmp_path, order)
    fig = run_post(avfi_cell_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    window = 80e-9
    e_vdd = 1.2 * 2e-3 * window / 4
    e_clk = 1.2 * 1e-3 * window / 4
    dq_cb = 2.0 * 2.4e-12 * 0.1
    e_vdrv = (0.2e-3 * window - dq_cb) * 2.4 / 4
    e_vin = 2.6 * 0.5e-3 * window / 4
    assert fig["e_vdd_pj"] == pytest.approx(e_vdd * 1e12, rel=1e-3)
    assert fig["e_clk_pj"] == pytest.approx(e_clk * 1e12, rel=1e-3)
    assert fig["dq_cb_pc"] == pytest.approx(dq_cb * 1e12, rel=1e-3)
    assert fig["e_vdrv_pj"] == pytest.approx(e_vdrv * 1e12, rel=1e-3)
    assert fig["e_vin_pj"] == pytest.approx(e_vin * 1e12, rel=1e-3)
    assert fig["e_toggle_pj"] == pytest.approx((e_vdd + e_clk + e_vdrv + e_vin) * 1e12, rel=1e-3)
    assert fig["e_pump_pj"] == pytest.approx(1.2 * 3e-3 * window / 6 / 4 * 1e12, rel=1e-3)
    assert fig["dvdrv_window_mv"] == pytest.approx(100.0, rel=1e-3)
    assert fig["deadtime_min_ns"] == pytest.approx(0.3, abs=1e-3)
    assert fig["t_tog_gate_ns"] == pytest.approx(3.1, abs=1e-3)
    assert fig["von_min_v"] == pytest.approx(1.7, abs=1e-4)
    assert fig["voff_max_v"] == pytest.approx(0.2, abs=1e-4)
    assert fig["vnode_min_v"] == pytest.approx(-0.2, abs=1e-4)
    assert fig["vnode_max_v"] == pytest.approx(3.5, abs=1e-4)
    assert fig["vdev_max_v"] == pytest.approx(3.6, abs=1e-4)
    assert fig["vdrv_min_v"] == pytest.approx(2.1, abs=1e-4)
    assert fig["iout_ma"] == pytest.approx(3.0, rel=1e-3)
    assert fig["iin_ma"] == pytest.approx(1.6, rel=1e-3)
    assert fig["i_idle_vdd_ua"] == pytest.approx(3000, rel=1e-3)


def test_avfi_cell_extracted_names(tmp_path, monkeypatch, capsys):
    write_avfi(tmp_path, flat=True)
    fig = run_post(avfi_cell_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["deadtime_min_ns"] == pytest.approx(0.3, abs=1e-3)
    assert fig["dq_cb_pc"] == pytest.approx(0.48, rel=1e-3)


@pytest.mark.parametrize("vector, cut", [("xcell.g_bo", 0), ("xcell.xdrv_to.bt", 0),
                                         ("i(vmdrv)", 0), (None, 8 * 41)])
def test_avfi_cell_bad_input_fails(tmp_path, monkeypatch, capsys, vector, cut):
    write_avfi(tmp_path, drop_vector=vector, cut=cut)
    assert_fails(avfi_cell_post, tmp_path, monkeypatch, capsys, vdd=1.2)


def test_avfi_cell_missing_include_fails(tmp_path, monkeypatch, capsys):
    write_avfi(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert_fails(avfi_cell_post, tmp_path, monkeypatch, capsys, vdd=1.2)


# line_post: the 1 MHz tone of VOUT

def skip_ripple(time, strobes=5, amplitude=0.08):
    """VOUT's skip ripple: a jump of amplitude at a strobe every strobes CLK periods (10 MHz at
    5, 8.3 MHz at 6), falling linearly to the next."""
    period = 20e-9 * strobes
    return amplitude * (0.5 - ((time - 10e-9) % period) / period)


def write_line(folder, tone_mv=10.0, freq=1e6, phase=0.3, strobes=5, t_good=0.68e-6, pre=None,
               pgood_dip=None, t_end=3.05e-6, tone_param=1, cut=0, drop_vector=None):
    """line.raw: VOUT a tone of tone_mv p-p on a drift (10 mV/us and a 5 mV settling tail) and
    skip ripple; VIN 2.6 V with 100 mV p-p at 1 MHz; PGOOD rising at t_good (low again for 5 ns
    at pgood_dip); PRE high for 10 ns at pre."""
    time = np.arange(0, t_end + 1e-12, 0.5e-9)
    vout = (1.1 + 0.01 * time / 1e-6 - 0.005 * np.exp(-time / 0.4e-6)
            + tone_mv / 2e3 * np.sin(2 * np.pi * freq * time + phase)
            + skip_ripple(time, strobes))
    vin = 2.6 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    pgood = pwl(time, [(0.0, 0.0), (t_good - 0.5e-9, 0.0), (t_good + 0.5e-9, 1.2)])
    if pgood_dip:
        pgood = pgood * (1 - pwl(time, [(0.0, 0.0), (pgood_dip - 1e-9, 0.0), (pgood_dip, 1.0),
                                        (pgood_dip + 5e-9, 1.0), (pgood_dip + 6e-9, 0.0)]))
    prev = np.zeros_like(time)
    if pre:
        prev = pwl(time, [(0.0, 0.0), (pre - 1e-9, 0.0), (pre, 1.2), (pre + 10e-9, 1.2),
                          (pre + 11e-9, 0.0)])
    vec = {"time": time, "vout": vout, "vin": vin, "pgood": pgood, "xdut.pre": prev}
    vec.pop(drop_vector, None)
    write_raw(folder / "line.raw", vec, cut=cut)
    (folder / "run.sp").write_text(f"* line\n.param tone=1\n.param tone = 1\n"
                                   f".param tone={tone_param}\n.end\n")


# the fit's selectivity over its two periods: a tone of equal size at 2 MHz reads up to 9 %, at
# 5 MHz 3.5 %, at 9 MHz 2 % (the rectangular window's sidelobes), so 80 mV of skip ripple at
# 8.3 MHz (not a whole number of periods in the window) reads about 0.5 mV
@pytest.mark.parametrize("strobes, tolerance", [(5, 0.02), (6, 0.06)])
@pytest.mark.parametrize("phase", [0.0, 1.2, 2.8])
def test_line_tone_on_drift_and_skip_ripple(tmp_path, monkeypatch, capsys, phase, strobes,
                                            tolerance):
    write_line(tmp_path, tone_mv=10.0, phase=phase, strobes=strobes)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["tone_pp_mv"] == pytest.approx(10.0, rel=tolerance)
    assert fig["vin_tone_pp_mv"] == pytest.approx(100.0, rel=0.002)


def test_line_without_tone_reads_small(tmp_path, monkeypatch, capsys):
    write_line(tmp_path, tone_mv=0.0)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["tone_pp_mv"] < 0.1


@pytest.mark.parametrize("freq, share", [(2e6, 0.1), (5e6, 0.04), (9e6, 0.025)])
def test_line_other_frequency_not_taken(tmp_path, monkeypatch, capsys, freq, share):
    write_line(tmp_path, tone_mv=20.0, freq=freq, strobes=5)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["tone_pp_mv"] < share * 20.0


@pytest.mark.parametrize("t_good, t0", [(0.68e-6, 0.99e-6), (0.69e-6, 0.99e-6),
                                        (0.695e-6, 1.01e-6), (0.72e-6, 1.03e-6)])
def test_line_window_after_pgood(t_good, t0):
    time = np.arange(0, 3.05e-6 + 1e-12, 0.5e-9)
    pgood = pwl(time, [(0.0, 0.0), (t_good - 0.5e-9, 0.0), (t_good + 0.5e-9, 1.2)])
    edges, reason = line_post.find_window(time, pgood, np.zeros_like(time), 1.2)
    assert reason is None
    assert len(edges) == 101
    assert edges[0] == pytest.approx(t0, abs=1e-12)
    assert edges[-1] - edges[0] == pytest.approx(2e-6, abs=1e-12)
    assert np.allclose((edges - 10e-9) / 20e-9, np.round((edges - 10e-9) / 20e-9))


@pytest.mark.parametrize("case", [{"pre": 2.0e-6}, {"pre": 2.985e-6}, {"pgood_dip": 1.5e-6},
                                  {"pgood_dip": 0.8e-6}, {"t_good": 0.8e-6}])
def test_line_precharge_or_pgood_low_fails(tmp_path, monkeypatch, capsys, case):
    write_line(tmp_path, **case)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["tone_pp_mv"] == 10000


def test_line_precharge_before_window_is_taken(tmp_path, monkeypatch, capsys):
    write_line(tmp_path, pre=0.5e-6)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert fig["tone_pp_mv"] == pytest.approx(10.0, rel=0.02)


def test_line_floor_prints_no_vin_figure(tmp_path, monkeypatch, capsys):
    write_line(tmp_path, tone_param=0.0)
    fig = run_post(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)
    assert "tone_pp_mv" in fig and "vin_tone_pp_mv" not in fig


@pytest.mark.parametrize("case", [{"t_end": 2.9e-6}, {"cut": 24}, {"drop_vector": "pgood"},
                                  {"drop_vector": "xdut.pre"}, {"drop_vector": "vin"}])
def test_line_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    write_line(tmp_path, **case)
    assert_fails(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)


@pytest.mark.parametrize("text", [None, "* line\n.param rsel = 0\n.end\n"])
def test_line_without_tone_parameter_fails(tmp_path, monkeypatch, capsys, text):
    write_line(tmp_path)
    if text is None:
        (tmp_path / "run.sp").unlink()
    else:
        (tmp_path / "run.sp").write_text(text)
    assert_fails(line_post, tmp_path, monkeypatch, capsys, vdd=1.2)


def test_line_period_means_exact():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 1.0, 3.0])
    means = line_post.period_means(time, wave, np.array([0.5, 2.0, 4.0]))
    assert np.allclose(means, [(0.375 + 1.0) / 1.5, (1.0 + 2.0) / 2.0])


# gen_steady: the generated includes

def ternary(expr, env):
    """numparam's right-nested a ? b : c, evaluated in Python."""
    expr = expr.strip()
    if "?" not in expr:
        return eval(expr, {}, dict(env))
    cond, rest = expr.split("?", 1)
    first, rest = rest.split(":", 1)
    return ternary(first, env) if eval(cond, {}, dict(env)) else ternary(rest, env)


# (T, B) of each cell at VIN 2.6 V, VOUT 1.1 V, from the table of phases in gen_steady
STEADY = {
    0: {"1a": (2.6, 1.1), "2a": (1.1, 0.0), "3a": (2.6, 1.1),
        "1b": (1.1, 0.0), "2b": (2.6, 1.1), "3b": (1.1, 0.0)},
    1: {"1a": (2.6, 1.1), "2a": (1.1, 1.1 / 3), "3a": (2.6, 1.1 / 3),
        "1b": (1.1, 2.2 / 3), "2b": (2.6, 2.2 / 3), "3b": (1.1, 0.0)},
    2: {"1a": (2.6, 0.0), "2a": (1.1, 0.55), "3a": (2.6, 0.55),
        "1b": (1.1, 0.275), "2b": (2.6, 0.275), "3b": (1.1, 2.6)},
}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    root = tmp_path_factory.mktemp("steady")
    (root / "benches").mkdir()
    saved = gen_steady.ROOT
    gen_steady.ROOT = root
    try:
        gen_steady.main()
    finally:
        gen_steady.ROOT = saved
    return root / "benches"


def test_gen_steady_matches_committed(generated):
    for name in ("steady.inc", "probes.inc"):
        assert (generated / name).read_text() == (ROOT / "benches" / name).read_text()
        assert (generated / name).read_text().startswith(f"* {name}: generated by benches/gen_steady.py")


@pytest.mark.parametrize("rsel", [0, 1, 2])
def test_gen_steady_plates(generated, rsel):
    text = (generated / "steady.inc").read_text()
    env = {"rsel": rsel, "vin": 2.6, "vo0": 1.1}
    for cell, (top, bottom) in STEADY[rsel].items():
        found = re.search(rf"v\(xdut\.t{cell}\)=\{{([^}}]*)\}} v\(xdut\.b{cell}\)=\{{([^}}]*)\}}", text)
        assert found, cell
        assert ternary(found[1], env) == pytest.approx(top)
        assert ternary(found[2], env) == pytest.approx(bottom)


def test_gen_steady_probes(generated):
    text = (generated / "probes.inc").read_text()
    saved = set(re.findall(r"v\(([^)]+)\)", text))
    gates = {f"xdut.xstage.xc{pos}{copy}.g_{sw}" for pos, copy in CELLS6 for sw in SWITCH_NODES}
    plates = {f"xdut.{p}{pos}{copy}" for pos, copy in CELLS6 for p in "tb"}
    assert gates <= saved and plates <= saved
    assert {"CLK", "PGOOD", "xdut.firep", "xdut.pre", "VOUT", "VIN"} <= saved
    assert all(len(line.split()) <= 7 for line in text.splitlines() if line.startswith(".save"))


# merge_fingers

EXTRACTED = """* extracted
.subckt avfi_cell T B VIN VSS
X0 T g_to VOUT VSS sg13_hv_nmos ad=2p pd=5u as=3p ps=6u w=10u l=0.45u pre_layout=0
X1 VOUT g_to T VSS sg13_hv_nmos ad=5p pd=8u as=4p ps=7u w=10u l=0.45u pre_layout=0
X2 T g_to VOUT VSS sg13_hv_nmos ad=2p pd=5u as=2p ps=5u w=5u l=0.45u pre_layout=0
X3 B g_bg VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.45u pre_layout=0
C0 T B 1.5f
.ends
"""


def test_merge_fingers_known_merge():
    out = merge_fingers.merge(EXTRACTED.splitlines(keepends=True))
    devices = [line.split() for line in out if line.startswith("X")]
    assert len(devices) == 3
    merged = [d for d in devices if "m=2" in d]
    assert len(merged) == 1
    words = merged[0]
    params = dict(w.split("=") for w in words[6:])
    # finger X1 is drawn mirrored: its drain is the VOUT side, swapped into X0's order
    assert words[1:6] == ["T", "g_to", "VOUT", "VSS", "sg13_hv_nmos"]
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(4e-12)
    assert float(params["pd"]) == pytest.approx(6e-6)
    assert float(params["ps"]) == pytest.approx(7e-6)
    assert float(params["w"]) == pytest.approx(10e-6)
    narrow = [d for d in devices if d[1:6] == ["T", "g_to", "VOUT", "VSS", "sg13_hv_nmos"] and "m=1" in d]
    assert len(narrow) == 1 and float(dict(w.split("=") for w in narrow[0][6:])["w"]) == pytest.approx(5e-6)
    assert "C0 T B 1.5f\n" in out
    assert out[0] == "* extracted\n" and out[-1] == ".ends\n"


def test_merge_fingers_rejects_unknown(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("pre_layout=0", "nf=2", 1).splitlines(keepends=True))
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("ad=2p", "ad=2x", 1).splitlines(keepends=True))


def test_merge_fingers_writes_generated_line(tmp_path):
    (tmp_path / "in.spice").write_text(EXTRACTED)
    merge_fingers.main(tmp_path / "in.spice", tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* generated by layout/merge_fingers.py from in.spice")
    assert text.count("sg13_hv_nmos") == 3
