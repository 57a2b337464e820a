"""Tests of model/avfi.py: configurations, ideal charges, switch decode, and the generated include.

The three ratios of the macro are checked against cases worked by hand from the architecture
document (tests/cases/avfi_*.toml); the general rule against charge balance and energy for other
ratios and for every ratio that up to eight cells can make.
"""

import re
import sys
import time
import tomllib
from fractions import Fraction
from math import gcd
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import avfi  # noqa: E402
import gen_decode  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases").glob("avfi_*.toml"))


def load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def frac(x):
    return float(Fraction(x))


@pytest.fixture(params=CASES, ids=lambda p: p.stem)
def case(request):
    return load(request.param)


def test_three_cases_present():
    assert {tuple(load(p)["ratio"]) for p in CASES} == {(2, 1), (4, 3), (3, 4)}


# the macro's ratios against the hand-worked table

def test_configuration_matches_table(case):
    num, den = case["ratio"]
    cells = avfi.configure(num, den, case["n_cells"])
    assert len(cells) == len(case["cell"])
    for got, want in zip(cells, case["cell"]):
        assert got.position == want["position"]
        assert got.mode == want["mode"]
        assert [list(f) for f in got.feed_in] == want["feed_in"]
        assert got.in_phase == want["in_phase"]
        assert got.chain_out == want["chain_out"]
        assert got.v_cap == Fraction(want["v_cap"])


def test_charges_match_table(case):
    num, den = case["ratio"]
    cells = avfi.configure(num, den, case["n_cells"])
    flows = avfi.charge_flows(cells, num, den)
    for i, want in enumerate(case["cell"]):
        in_col = avfi.PHASES.index(want["in_phase"])
        assert flows.cap[i, in_col] == pytest.approx(frac(want["charge"]), abs=1e-12)
        assert flows.cap[i, 1 - in_col] == pytest.approx(-frac(want["charge"]), abs=1e-12)
        # the network's own KVL gives the table's capacitor voltage
        assert flows.v_cap[i] == pytest.approx(frac(want["v_cap"]), abs=1e-12)
    assert flows.q_in == pytest.approx([frac(x) for x in case["q_in"]], abs=1e-12)
    assert flows.q_out == pytest.approx([frac(x) for x in case["q_out"]], abs=1e-12)
    assert flows.sum_sq == pytest.approx(frac(case["sum_sq"]), abs=1e-12)


def test_switches_match_table(case):
    num, den = case["ratio"]
    table = avfi.switch_table(num, den, case["n_cells"])
    for want in case["cell"]:
        assert table[want["position"]]["A"] == want["switches_a"]
        assert table[want["position"]]["B"] == want["switches_b"]


def ports_decode_table():
    """The decode table of docs/ports.md as {(num, den): {p: {"A": [...], "B": [...]}}}."""
    table = {}
    for line in (ROOT / "docs" / "ports.md").read_text().splitlines():
        m = re.match(r"\|\s*(\d):(\d)\s*\|\s*([\d, ]+)\|([^|]*)\|([^|]*)\|", line)
        if not m:
            continue
        num, den = int(m.group(1)), int(m.group(2))

        def names(cell):
            cell = re.sub(r"\([^)]*\)", "", cell).strip()
            return [] if cell == "none" else [s.strip() for s in cell.split(",")]

        for p in (int(x) for x in m.group(3).split(",")):
            table.setdefault((num, den), {})[p] = {"A": names(m.group(4)), "B": names(m.group(5))}
    return table


def test_switch_table_reproduces_ports_md():
    doc = ports_decode_table()
    assert set(doc) == {(2, 1), (4, 3), (3, 4)}
    for (num, den), rows in doc.items():
        assert set(rows) == {1, 2, 3}
        table = avfi.switch_table(num, den)
        for p, row in rows.items():
            assert sorted(table[p]["A"]) == sorted(row["A"]), f"{num}:{den} position {p} phase A"
            assert sorted(table[p]["B"]) == sorted(row["B"]), f"{num}:{den} position {p} phase B"


# the general rule: charge balance and energy

OTHER = [  # ratio, n_cells, charge multiplier of each cell, q_in per unit q_out
    ((4, 1), 3, "1/4", "1/4"),   # buck (n+1):1, one chain: q_out = (n+1) q
    ((1, 4), 3, "1", "4"),       # boost 1:(n+1), one chain: q_out = k q = q
    ((1, 2), 3, "1/3", "2"),     # three parallel doublers, each a third of the output
    ((3, 2), 2, "1/3", "2/3"),
    ((2, 3), 4, "1/4", "3/2"),   # two parallel chains of two
    ((5, 2), 4, "1/5", "2/5"),
]


def check_balance_and_energy(num, den, flows, n_cells):
    # one unit of output charge; input charge = output charge / ratio
    assert flows.q_out.sum() == pytest.approx(1.0, abs=1e-12)
    assert flows.q_in.sum() / flows.q_out.sum() == pytest.approx(den / num, abs=1e-12)
    # each capacitor gives back in one phase what it took in the other
    assert flows.cap.shape == (n_cells, 2)
    assert np.allclose(flows.cap.sum(axis=1), 0.0, atol=1e-12)
    # the network's KVL sets the ideal ratio, and no energy is lost: VIN*q_in = VOUT*q_out
    assert flows.vout == pytest.approx(den / num, abs=1e-12)
    vin, vout = float(num), float(den)
    assert vin * flows.q_in.sum() == pytest.approx(vout * flows.q_out.sum(), abs=1e-12)


def test_balance_and_energy_of_table(case):
    num, den = case["ratio"]
    cells = avfi.configure(num, den, case["n_cells"])
    check_balance_and_energy(num, den, avfi.charge_flows(cells, num, den), case["n_cells"])


@pytest.mark.parametrize("ratio,n_cells,mult,q_in", OTHER, ids=lambda x: str(x))
def test_other_ratios(ratio, n_cells, mult, q_in):
    num, den = ratio
    cells = avfi.configure(num, den, n_cells)
    flows = avfi.charge_flows(cells, num, den)
    check_balance_and_energy(num, den, flows, n_cells)
    assert flows.multipliers == pytest.approx([frac(mult)] * n_cells, abs=1e-12)
    assert flows.q_in.sum() == pytest.approx(frac(q_in), abs=1e-12)


def every_ratio(max_cells):
    for n_cells in range(1, max_cells + 1):
        for n in (d for d in range(1, n_cells + 1) if n_cells % d == 0):
            for k in range(1, n + 1):
                if gcd(k, n + 1) == 1:
                    yield (n + 1, k, n_cells)
                    yield (k, n + 1, n_cells)


def test_rule_for_every_ratio_up_to_eight_cells():
    for num, den, n_cells in every_ratio(8):
        cells = avfi.configure(num, den, n_cells)
        flows = avfi.charge_flows(cells, num, den)
        check_balance_and_energy(num, den, flows, n_cells)
        n = max(num, den) - 1
        # the capacitor voltages are u, 2u, .., nu, each once per chain (u = max(VIN, VOUT)/(n+1))
        u = Fraction(max(num, den), n + 1) / num
        for c in range(n_cells // n):
            levels = sorted(cells[c * n + i].v_cap / u for i in range(n))
            assert levels == list(range(1, n + 1)), (num, den, n_cells)
        assert np.allclose(flows.v_cap, [float(c.v_cap) for c in cells], atol=1e-12)
        # equal charge in every cell: (n+1)q (buck) or kq (boost) per chain
        chains = n_cells // n
        q = 1 / chains / (n + 1 if num > den else min(num, den))
        assert flows.multipliers == pytest.approx([q] * n_cells, abs=1e-12)


def test_rule_is_fast():
    start = time.perf_counter()
    for num, den, n_cells in [(2, 1, 3), (4, 3, 3), (3, 4, 3), (4, 1, 3), (1, 4, 3), (1, 2, 3)]:
        avfi.charge_flows(avfi.configure(num, den, n_cells), num, den)
        if max(num, den) <= 4 and n_cells == 3 and (num, den) not in [(4, 1), (1, 4)]:
            avfi.switch_table(num, den)
    assert time.perf_counter() - start < 1.0


def test_checker_rejects_a_wrong_feed_in():
    cells = avfi.configure(4, 3)
    wrong = [cells[0], avfi.CellConfig(**{**cells[1].__dict__, "feed_in": (avfi.VOUT, avfi.VOUT)}), cells[2]]
    with pytest.raises(ValueError):
        avfi.charge_flows(wrong, 4, 3)


def test_checker_rejects_a_wrong_in_phase():
    cells = avfi.configure(4, 3)
    wrong = [avfi.CellConfig(**{**c.__dict__, "in_phase": avfi.OTHER_PHASE[c.in_phase]}) if c.position == 2 else c
             for c in cells]
    with pytest.raises(ValueError):
        avfi.charge_flows(wrong, 4, 3)


# the rational cell: what it can and cannot realise

def test_doubler_on_the_cell():
    table = avfi.switch_table(1, 2)
    for p in (1, 2, 3):
        assert table[p] == {"A": ["tpn", "bg"], "B": ["to", "bi"]}


@pytest.mark.parametrize("num,den", [(4, 1), (1, 4)])
def test_dickson_ratios_need_a_top_plate_at_vss(num, den):
    with pytest.raises(ValueError, match="top plate"):
        avfi.switch_table(num, den)


# ratios that three cells cannot make

@pytest.mark.parametrize(
    "num,den,n_cells,why",
    [
        (3, 2, 3, "chains of 2 cells"),
        (2, 3, 3, "chains of 2 cells"),
        (5, 4, 3, "chain of 4 cells"),
        (1, 5, 3, "chain of 4 cells"),
        (0, 1, 3, "positive"),
        (2, 0, 3, "positive"),
        (-1, 2, 3, "positive"),
        (1, 1, 3, "unity"),
        (6, 6, 3, "unity"),
        (2, 1, 0, "at least one cell"),
        (2.5, 1, 3, "integers"),
    ],
)
def test_unrealisable_ratios_raise(num, den, n_cells, why):
    with pytest.raises(ValueError, match=why):
        avfi.configure(num, den, n_cells)


def test_ratio_is_reduced():
    assert avfi.configure(4, 2) == avfi.configure(2, 1)
    assert avfi.switch_table(8, 6) == avfi.switch_table(4, 3)


# the generated SystemVerilog include

def test_ratio_decode_svh_is_current():
    path = ROOT / "rtl" / "ratio_decode.svh"
    assert path.read_text() == gen_decode.render()
    assert path.read_text().splitlines()[0].startswith("// Generated by model/gen_decode.py")


def test_ratio_decode_words():
    text = gen_decode.render()
    for code, num, den in gen_decode.RATIOS:
        table = avfi.switch_table(num, den)
        for p in (1, 2, 3):
            for ph in ("A", "B"):
                m = re.search(rf"localparam logic \[6:0\] SEL{ph}_R{num}{den}_P{p} = 7'b([01]{{7}});", text)
                bits = int(m.group(1), 2)
                on = [s for i, s in enumerate(avfi.SWITCHES) if bits >> i & 1]
                assert on == table[p][ph]
