# 4:3 on three cells, worked by hand from the architecture document ("Topology"). u = VIN/4,
# VOUT = 3u. Every cell carries q (in its in-phase C*V_C rises by q).
# Phase A: VIN -> T1, B1 at VOUT (cell 1 in: q to VOUT, q from VIN);
#          VOUT at T2, B2 = B3, T3 at VIN (cells 2 out, 3 in: q from VIN to VOUT).
# Phase B: VIN at T2, B2 = B1, T1 at VOUT (cells 2 in, 1 out: q from VIN to VOUT);
#          T3 at VOUT, B3 at VSS (cell 3 out: q from VSS to VOUT).
# VOUT gets 2q + 2q = 4q = 1, so q = 1/4; VIN gives 2q in A and q in B: 3/4.
ratio = [4, 3]
n_cells = 3
q_in = ["1/2", "1/4"]
q_out = ["1/2", "1/2"]
sum_sq = "3/16"            # 3 * (1/4)^2

[[cell]]
position = 1
mode = "TB"
feed_in = [[0, 1], [0, 1]]  # VOUT, VOUT
in_phase = "A"
chain_out = "next"
v_cap = "1/4"               # u: T 4u/3u, B 3u/2u
charge = "1/4"
switches_a = ["tpp", "bo"]
switches_b = ["to", "bl"]   # BL12

[[cell]]
position = 2
mode = "BB"
feed_in = [[1, 0], [0, 1]]  # VIN, VOUT
in_phase = "B"
chain_out = "next"
v_cap = "1/2"               # 2u: T 3u/4u, B 1u/2u
charge = "1/4"
switches_a = ["to", "bl"]   # BL23
switches_b = ["tpp"]        # with BL12, closed by position 1

[[cell]]
position = 3
mode = "BT"
feed_in = [[1, 0], [0, 0]]  # VIN, VSS
in_phase = "A"
chain_out = "VOUT"          # the chain leaves through T into VOUT
v_cap = "3/4"               # 3u: T 4u/3u, B 1u/0
charge = "1/4"
switches_a = ["tpp"]        # with BL23, closed by position 2
switches_b = ["to", "bg"]
