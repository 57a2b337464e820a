"""AVFI configuration model: which plate meets which rail, and the charge each capacitor carries.

The algorithmic voltage-feed-in (AVFI) topology (Jiang et al., "A 0.22-to-2.4V-Input Fine-Grained
Fully Integrated Rational Buck-Boost SC DC-DC Converter Using Algorithmic Voltage-Feed-In (AVFI)
Topology", ISSCC 2018, 27.1) cascades n identical rational cells that all carry the same charge
and feeds VIN or VOUT into the plate of each cell that is not on the charge path. This module
derives, for a ratio VIN:VOUT = num:den, the configuration of every cell of the stage, checks it by
solving the ideal two-phase network, and turns it into the switch decode of the rational cell.

Terms (architecture, "Topology")
---------------------------------
A cell has a flying capacitor C with top plate T and bottom plate B, V_C = V_T - V_B. It takes a
charge q in its *in-phase* (V_C rises) and gives it back in its *out-phase*. The charge path (the
"chain") enters the cell through one plate in the in-phase and leaves it through one plate in the
out-phase; the mode names those two plates (TT, BB: Dickson; TB, BT: charge-path folding). The
cell's other plate meets a rail, its *feed-in* a*VIN + b*VOUT: (a, b) = (1, 0) VIN, (0, 1) VOUT,
(0, 0) VSS. The chain enters the first cell from VIN; between cells it runs plate to plate of the
same kind (here always bottom to bottom, the BL switch); `chain_out` says what the leaving plate
meets in the out-phase: "next" (the next cell's entering plate) or a rail ("VSS", "VIN", "VOUT").

Each phase then gives one KVL equation for every cell whose plates both meet rails, and one for
every link (two cells in series between two rails):

    first cell, in-phase:    VIN = F_in,1 + s_in,1 * V_1                      (1)
    link i -> i+1:           F_out,i + s_i * V_i = F_in,i+1 + s_i * V_i+1      (2)
    last cell, out-phase:    R = F_out,n + s_out,n * V_n                       (3)

with s = +1 for a top plate on the chain and -1 for a bottom plate, F the feed-ins and R the rail
of chain_out. KCL at a link node makes the two linked cells carry the same charge, so every cell
of a chain carries the same q; the rails' charges follow, and the network's KVL fixes VOUT/VIN.

The constructive rule
---------------------
Write the ratio in lowest terms as (n+1):k (buck) or k:(n+1) (boost), 1 <= k <= n, and let
u = max(VIN, VOUT)/(n+1), so that VIN, VOUT = (n+1)u, ku (buck) or ku, (n+1)u (boost). The cell
voltages are the multiples u, 2u, ..., nu, each once, visited from the first cell in steps of -k
(buck) or +k (boost) modulo n+1:

    buck:   V_i = ((-i*k) mod (n+1)) * u          boost:   V_i = ((i*k) mod (n+1)) * u      (4)

and the feed-ins are what (1)-(3) need for these voltages, with the chain through bottom plates:

    first cell (in through T from VIN):  F_in,1 = VOUT (buck, V_1 = VIN - VOUT)
                                         F_in,1 = VSS  (boost, V_1 = VIN)
    link i -> i+1 (s = -1):              V_i+1 = V_i + F_in,i+1 - F_out,i
        buck:  F_out,i = VOUT;  F_in,i+1 = VIN (step + (n+1-k)u) or VSS (step -ku)
        boost: F_in,i+1 = VIN;  F_out,i = VOUT (step -(n+1-k)u) or VSS (step +ku)
    last cell, out-phase:                T meets VOUT, B meets VOUT - V_n = VSS (buck) or VIN (boost)

The last cell leaves through the plate it did not enter by (charge-path folding): BT after a
cascade, TB for a single cell, whose chain then ends at the rail of its bottom plate. In-phases
alternate along the chain, the first cell taking charge in phase A. A chain of n cells gives
q_out = (n+1)q (buck) or kq (boost); n_cells = c*n cells make c parallel chains that share the
output equally (2:1 on three cells: three single-cell chains, each ending at VSS).

On the rational cell of this project (docs/ports.md) the top plate meets only VIN (TP_P in buck,
TP_N in boost) or VOUT (TO); the bottom plate meets VIN (BI), VOUT (BO), VSS (BG) or the next
cell's bottom plate (BL). Rule (4) needs a top plate at VSS wherever a step is -ku (buck) or +ku
(boost), so the cell realises exactly the ratios whose steps are all of VIN - VOUT: (m+1):m and
m:(m+1) with m = n, that is 2:1, 4:3, 3:4 (and 1:2) on three cells. `switch_table` says so for
the others; `configure` and `charge_flows` work for all.
"""

from dataclasses import dataclass
from fractions import Fraction
from math import gcd

import numpy as np

# Rails as feed-in coefficients (a, b) of a*VIN + b*VOUT.
VIN = (1, 0)
VOUT = (0, 1)
VSS = (0, 0)
RAIL_NAME = {VIN: "VIN", VOUT: "VOUT", VSS: "VSS"}

PHASES = ("A", "B")
OTHER_PHASE = {"A": "B", "B": "A"}
OTHER_PLATE = {"T": "B", "B": "T"}
PLATE_SIGN = {"T": +1, "B": -1}

# Switches of the rational cell, by index s (docs/ports.md, "The switch decode").
SWITCHES = ("tpp", "tpn", "to", "bi", "bo", "bg", "bl")


@dataclass(frozen=True)
class CellConfig:
    """One cell of the stage: the four fields of the architecture's table, and two for reading.

    mode       plates through which the chain enters (in-phase) and leaves (out-phase): "TB", ...
    feed_in    ((a_in, b_in), (a_out, b_out)): the rail a*VIN + b*VOUT that the other plate meets
    in_phase   "A" or "B": the phase in which the cell takes charge
    chain_out  "next", "VSS", "VIN" or "VOUT": what the leaving plate meets in the out-phase
    v_cap      ideal V_C as a fraction of VIN (for reading and tests; charge_flows re-derives it)
    position   1..n_cells, the cell's place in the stage (a chain holds consecutive positions)
    """

    mode: str
    feed_in: tuple
    in_phase: str
    chain_out: str
    v_cap: Fraction
    position: int


@dataclass(frozen=True)
class Flows:
    """Ideal charges per unit of output charge (sum of q_out = 1).

    cap[i, p]  charge into cell i's capacitor (C * dV_C) in phase p (columns A, B)
    q_in[p]    charge drawn from VIN in phase p
    q_out[p]   charge delivered to VOUT in phase p
    v_cap[i]   V_C of cell i as a fraction of VIN, from the network's KVL
    vout       VOUT / VIN that the network's KVL sets
    """

    cap: np.ndarray
    q_in: np.ndarray
    q_out: np.ndarray
    v_cap: np.ndarray
    vout: float

    @property
    def multipliers(self):
        """Charge multiplier of each capacitor: |charge| per unit output charge (a_c)."""
        return np.abs(self.cap[:, 0])

    @property
    def sum_sq(self):
        """Sum of squares of the charge multipliers (R_SSL = sum_sq / (C f) for equal C)."""
        return float(np.sum(self.multipliers ** 2))


def chain_length(num, den, n_cells=3):
    """Reduce num:den and return (num, den, n, chains): n cells a chain, chains in parallel."""
    if not all(isinstance(x, (int, np.integer)) and not isinstance(x, bool) for x in (num, den, n_cells)):
        raise ValueError(f"ratio {num}:{den} and n_cells {n_cells} must be integers")
    if num <= 0 or den <= 0:
        raise ValueError(f"ratio {num}:{den}: VIN and VOUT must both be positive")
    if n_cells <= 0:
        raise ValueError(f"n_cells {n_cells}: the stage needs at least one cell")
    g = gcd(num, den)
    num, den = num // g, den // g
    if num == den:
        raise ValueError(f"ratio {num}:{den} is unity: a switched-capacitor stage has nothing to convert")
    n = max(num, den) - 1  # (n+1):k or k:(n+1)
    if n > n_cells:
        raise ValueError(f"ratio {num}:{den} needs a chain of {n} cells; the stage has {n_cells}")
    if n_cells % n:
        raise ValueError(
            f"ratio {num}:{den} needs chains of {n} cells; {n_cells} cells do not split into such chains"
        )
    return num, den, n, n_cells // n


def configure(num, den, n_cells=3):
    """Configuration of every cell for VIN:VOUT = num:den, by the constructive rule (4).

    Returns a list of CellConfig, one per cell in position order. Raises ValueError for a ratio that
    n_cells cells cannot realise (not positive, unity, a chain longer than the stage, or a chain
    length that does not divide n_cells).
    """
    num, den, n, chains = chain_length(num, den, n_cells)
    buck = num > den
    m = n + 1
    k = min(num, den)
    u = Fraction(1, m) if buck else Fraction(1, k)  # u as a fraction of VIN
    vin_u, vout_u = (m, k) if buck else (k, m)  # VIN and VOUT in units of u

    # (4): cell voltages in units of u, a walk over 1..n in steps of -k (buck) or +k (boost) mod n+1
    level = [((-i * k) % m) if buck else ((i * k) % m) for i in range(1, n + 1)]
    rail_u = {VIN: vin_u, VOUT: vout_u, VSS: 0}

    chain = []
    for i in range(n):
        first, last = i == 0, i == n - 1
        plate_in = "T" if first else "B"
        plate_out = OTHER_PLATE[plate_in] if last else "B"

        # feed-in of the in-phase: (1) for the first cell, (2) for the others
        if first:
            f_in = VOUT if buck else VSS
        elif buck:
            f_in = VIN if level[i] > level[i - 1] else VSS
        else:
            f_in = VIN

        # feed-in of the out-phase and the chain's continuation: (2), or (3) for the last cell
        if not last:
            chain_out = "next"
            if buck:
                f_out = VOUT
            else:
                f_out = VOUT if level[i + 1] < level[i] else VSS
        else:
            # last cell, out-phase: T meets VOUT, B meets the rail at VOUT - V_n
            b_rail = next((r for r, v in rail_u.items() if v == vout_u - level[i]), None)
            if b_rail is None:
                raise AssertionError(f"rule (4) left the last cell at {level[i]}u with no rail for B")
            if plate_out == "T":  # BT: the chain leaves through T into VOUT; B meets the feed-in
                f_out, chain_out = b_rail, "VOUT"
            else:  # TB (single cell): the chain leaves through B into its rail; T meets VOUT
                f_out, chain_out = VOUT, RAIL_NAME[b_rail]

        chain.append(
            dict(
                mode=plate_in + plate_out,
                feed_in=(f_in, f_out),
                in_phase="A" if i % 2 == 0 else "B",
                chain_out=chain_out,
                v_cap=level[i] * u,
            )
        )

    return [CellConfig(position=c * n + i + 1, **chain[i]) for c in range(chains) for i in range(n)]


def plate_connections(cells):
    """What each plate meets in each phase: {(position, phase): {"T": x, "B": x}}.

    x is a rail name, or ("link", p) for the node that joins cell p's leaving plate to cell p+1's
    entering plate. A chain starts at a cell whose predecessor does not continue into it.
    """
    by_pos = {c.position: c for c in cells}
    conn = {}
    for c in cells:
        prev = by_pos.get(c.position - 1)
        upstream = ("link", c.position - 1) if prev is not None and prev.chain_out == "next" else "VIN"
        downstream = ("link", c.position) if c.chain_out == "next" else c.chain_out
        if c.chain_out == "next" and c.position + 1 not in by_pos:
            raise ValueError(f"cell {c.position} continues into a cell that does not exist")
        plate_in, plate_out = c.mode[0], c.mode[1]
        f_in, f_out = c.feed_in
        in_ph, out_ph = c.in_phase, OTHER_PHASE[c.in_phase]
        conn[(c.position, in_ph)] = {plate_in: upstream, OTHER_PLATE[plate_in]: RAIL_NAME[tuple(f_in)]}
        conn[(c.position, out_ph)] = {plate_out: downstream, OTHER_PLATE[plate_out]: RAIL_NAME[tuple(f_out)]}
    return conn


def _solve_kvl(cells, conn):
    """Ideal KVL in both phases with VIN = 1: returns (V_C of each cell, VOUT). Raises if not unique."""
    n = len(cells)
    # unknowns: V_C of each cell, VOUT, then each link node's potential in the phase it exists
    nodes = sorted({(x, ph) for (_, ph), plates in conn.items() for x in plates.values() if isinstance(x, tuple)})
    node_index = {node: n + 1 + j for j, node in enumerate(nodes)}
    n_unknown = n + 1 + len(node_index)
    rows, rhs = [], []
    for i, c in enumerate(cells):
        for ph in PHASES:
            row = np.zeros(n_unknown)
            const = 0.0  # known part of pot(T) - pot(B)
            for plate, sign in PLATE_SIGN.items():
                x = conn[(c.position, ph)][plate]
                if isinstance(x, tuple):
                    row[node_index[(x, ph)]] += sign
                elif x == "VOUT":
                    row[n] += sign
                elif x == "VIN":
                    const += sign * 1.0
            row[i] -= 1.0  # pot(T) - pot(B) - V_C = 0
            rows.append(row)
            rhs.append(-const)
    a, b = np.array(rows), np.array(rhs)
    sol, _, rank, _ = np.linalg.lstsq(a, b, rcond=None)
    if rank < n_unknown:
        raise ValueError("the network leaves VOUT undetermined: its KVL does not fix the ratio")
    if not np.allclose(a @ sol, b, atol=1e-9):
        raise ValueError("the network's KVL is inconsistent: no steady state exists")
    return sol[:n], float(sol[n])


def chains_of(cells):
    """The chains of the stage as lists of indices into cells: a chain starts where the cell
    before it does not continue into it (chain_out != "next")."""
    chains = []
    for i, c in enumerate(cells):
        if i == 0 or cells[i - 1].chain_out != "next":
            chains.append([])
        chains[-1].append(i)
    return chains


def _solve_kcl(cells, conn, members):
    """Charge into each capacitor of one chain in phase A (phase B: the negative), up to a scale.

    At a link node the currents into the plates sum to zero in that phase; a current into T
    raises Q = C*V_C, into B lowers it. Raises ValueError unless the chain carries one charge.
    """
    index = {cells[i].position: j for j, i in enumerate(members)}
    nodes = {}
    for (pos, ph), plates in conn.items():
        if pos not in index:
            continue
        for plate, x in plates.items():
            if isinstance(x, tuple):
                nodes.setdefault((x, ph), []).append((pos, plate, ph))
    rows = [np.zeros(len(members))]
    for node in nodes.values():
        row = np.zeros(len(members))
        for pos, plate, ph in node:
            phase_sign = 1.0 if ph == "A" else -1.0  # dQ in phase B = -dQ in phase A
            row[index[pos]] += PLATE_SIGN[plate] * phase_sign
        rows.append(row)
    _, s, vt = np.linalg.svd(np.array(rows))
    rank = int(np.sum(s > 1e-9))
    if vt.shape[0] - rank != 1:
        raise ValueError("a chain's KCL does not give one charge for all its cells")
    return vt[-1]


def charge_flows(cells, num, den):
    """Charge through each capacitor, from VIN and into VOUT in each phase, per unit output charge.

    Solves the ideal two-phase network of `cells`: KVL in both phases (which must fix VOUT/VIN at
    den/num), KCL at the link nodes (each chain carries one charge q), and shares the output equally
    between parallel chains. Raises ValueError if the network does not realise num:den or a cell
    does not take charge in its in-phase.
    """
    g = gcd(num, den)
    num, den = num // g, den // g
    conn = plate_connections(cells)
    v_cap, vout = _solve_kvl(cells, conn)
    if not np.isclose(vout, den / num, atol=1e-9):
        raise ValueError(f"the network sets VIN:VOUT = 1:{vout:.6g}, not {num}:{den}")

    n = len(cells)

    def rail_charges(x):
        """Charge drawn from VIN and delivered to VOUT in each phase for cap charges x (phase A)."""
        q_in, q_out = np.zeros(2), np.zeros(2)
        for i, c in enumerate(cells):
            for p, ph in enumerate(PHASES):
                dq = x[i] if ph == "A" else -x[i]
                for plate, sign in PLATE_SIGN.items():
                    into_plate = sign * dq  # charge flowing from the plate's node into the plate
                    where = conn[(c.position, ph)][plate]
                    if where == "VIN":
                        q_in[p] += into_plate
                    elif where == "VOUT":
                        q_out[p] -= into_plate
        return q_in, q_out

    # each chain alone: normalise it to an equal share of the output
    chains = chains_of(cells)
    x = np.zeros(n)
    for members in chains:
        xc = np.zeros(n)
        xc[members] = _solve_kcl(cells, conn, members)
        _, q_out = rail_charges(xc)
        if np.isclose(q_out.sum(), 0.0):
            raise ValueError("a chain delivers no charge to VOUT")
        x += xc / q_out.sum() / len(chains)
    q_in, q_out = rail_charges(x)

    cap = np.column_stack([x, -x])
    for i, c in enumerate(cells):
        if cap[i, PHASES.index(c.in_phase)] <= 0:
            raise ValueError(f"cell {c.position} gives charge in its in-phase {c.in_phase}")
    return Flows(cap=cap, q_in=q_in, q_out=q_out, v_cap=v_cap, vout=vout)


def switch_table(num, den, n_cells=3):
    """Switches of each cell position that are on in phase A and in phase B.

    Returns {position: {"A": [names], "B": [names]}}, names from SWITCHES in index order. A top
    plate meets VIN through tpp (buck) or tpn (boost), VOUT through to; a bottom plate meets VIN
    through bi, VOUT through bo, VSS through bg, and the next position's bottom plate through this
    position's bl. Raises ValueError where the configuration needs a connection the cell lacks.
    """
    cells = configure(num, den, n_cells)
    charge_flows(cells, num, den)  # the network must hold before it is decoded
    tp = "tpp" if num > den else "tpn"
    conn = plate_connections(cells)
    table = {}
    for c in cells:
        table[c.position] = {}
        for ph in PHASES:
            on = set()
            for plate, x in conn[(c.position, ph)].items():
                if plate == "T":
                    if x == "VIN":
                        on.add(tp)
                    elif x == "VOUT":
                        on.add("to")
                    elif x == "VSS":
                        raise ValueError(
                            f"ratio {num}:{den}: cell {c.position} needs its top plate at VSS in phase {ph}; "
                            "the rational cell's top plate meets only VIN and VOUT"
                        )
                    else:
                        raise ValueError(
                            f"ratio {num}:{den}: cell {c.position} needs a top-plate link; "
                            "the rational cell links bottom plates only"
                        )
                else:
                    if isinstance(x, tuple):
                        if x[1] == c.position:  # this cell's own link to the next position
                            on.add("bl")
                    else:
                        on.add({"VIN": "bi", "VOUT": "bo", "VSS": "bg"}[x])
            table[c.position][ph] = [s for s in SWITCHES if s in on]
        both = set(table[c.position]["A"]) & set(table[c.position]["B"])
        if both:
            raise ValueError(f"ratio {num}:{den}: cell {c.position} needs {sorted(both)} on in both phases")
    if "bl" in table[n_cells]["A"] + table[n_cells]["B"]:
        raise ValueError(f"ratio {num}:{den}: the last position has no next cell to link")
    return table


def describe(num, den, n_cells=3):
    """The configuration and its charges as a text table (python3 model/avfi.py NUM DEN)."""
    cells = configure(num, den, n_cells)
    flows = charge_flows(cells, num, den)
    lines = [f"{num}:{den} on {n_cells} cells: q_in/q_out = {Fraction(flows.q_in.sum()).limit_denominator(1000)}"]
    lines.append("pos mode feed-in(in, out)  in  chain_out  V_C/VIN  charge")
    for i, c in enumerate(cells):
        fi = ", ".join(RAIL_NAME[tuple(f)] for f in c.feed_in)
        q = Fraction(flows.cap[i, PHASES.index(c.in_phase)]).limit_denominator(1000)
        lines.append(f"{c.position:3d} {c.mode:4s} {fi:16s} {c.in_phase:3s} {c.chain_out:10s} {str(c.v_cap):8s} {q}")
    fr = [str(Fraction(v).limit_denominator(1000)) for v in (*flows.q_out, *flows.q_in)]
    lines.append(f"q_out A/B = {fr[0]} / {fr[1]}, q_in A/B = {fr[2]} / {fr[3]}, "
                 f"sum of squares = {Fraction(flows.sum_sq).limit_denominator(1000)}")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys

    a, b, cells = (int(x) for x in (sys.argv[1:] + ["4", "3", "3"][len(sys.argv) - 1:])[:3])
    print(describe(a, b, cells))
    try:
        for pos, row in switch_table(a, b, cells).items():
            print(f"position {pos}: A {', '.join(row['A']) or 'none'} / B {', '.join(row['B']) or 'none'}")
    except ValueError as err:
        print(f"switch table: {err}")
