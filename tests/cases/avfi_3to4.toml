# 3:4 on three cells, worked by hand from the architecture document ("Topology"). u = VIN/3,
# VOUT = 4u. Every cell carries q (in its in-phase C*V_C rises by q).
# Phase A: VIN -> T1, B1 at VSS (cell 1 in: q from VIN);
#          VOUT at T2, B2 = B3, T3 at VIN (cells 2 out, 3 in: q from VIN to VOUT).
# Phase B: VIN at T2, B2 = B1, T1 at VOUT (cells 2 in, 1 out: q from VIN to VOUT);
#          T3 at VOUT, B3 at VIN (cell 3 out: q from VIN to VOUT).
# VOUT gets q in A and 2q in B: 3q = 1, q = 1/3; VIN gives 2q in each phase: 4/3.
ratio = [3, 4]
n_cells = 3
q_in = ["2/3", "2/3"]
q_out = ["1/3", "2/3"]
sum_sq = "1/3"             # 3 * (1/3)^2

[[cell]]
position = 1
mode = "TB"
feed_in = [[0, 0], [0, 1]]  # VSS, VOUT
in_phase = "A"
chain_out = "next"
v_cap = "1"                 # 3u: T 3u/4u, B 0/1u
charge = "1/3"
switches_a = ["tpn", "bg"]
switches_b = ["to", "bl"]   # BL12

[[cell]]
position = 2
mode = "BB"
feed_in = [[1, 0], [0, 1]]  # VIN, VOUT
in_phase = "B"
chain_out = "next"
v_cap = "2/3"               # 2u: T 4u/3u, B 2u/1u
charge = "1/3"
switches_a = ["to", "bl"]   # BL23
switches_b = ["tpn"]        # with BL12, closed by position 1

[[cell]]
position = 3
mode = "BT"
feed_in = [[1, 0], [1, 0]]  # VIN, VIN
in_phase = "A"
chain_out = "VOUT"          # the chain leaves through T into VOUT
v_cap = "1/3"               # u: T 3u/4u, B 2u/3u
charge = "1/3"
switches_a = ["tpn"]        # with BL23, closed by position 2
switches_b = ["to", "bi"]
