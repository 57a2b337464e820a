# 2:1 on three cells, worked by hand from the architecture document ("Topology").
# Three parallel single-cell chains, each ending at VSS. u = VIN/4.
# Phase A: VIN -> T, B at VOUT (C in series with the output); phase B: T at VOUT, B at VSS.
# Each cell carries q; a chain gives q to VOUT in each phase (2q) and takes q from VIN in A.
# Three chains share one unit of output: 2q * 3 = 1, q = 1/6.
ratio = [2, 1]
n_cells = 3
q_in = ["1/2", "0"]        # from VIN in phase A, phase B: 3 * q in A
q_out = ["1/2", "1/2"]     # into VOUT in phase A, phase B
sum_sq = "1/12"            # 3 * (1/6)^2

[[cell]]
position = 1
mode = "TB"
feed_in = [[0, 1], [0, 1]]  # VOUT, VOUT
in_phase = "A"
chain_out = "VSS"
v_cap = "1/2"               # 2u
charge = "1/6"
switches_a = ["tpp", "bo"]
switches_b = ["to", "bg"]

[[cell]]
position = 2
mode = "TB"
feed_in = [[0, 1], [0, 1]]  # VOUT, VOUT
in_phase = "A"
chain_out = "VSS"
v_cap = "1/2"
charge = "1/6"
switches_a = ["tpp", "bo"]
switches_b = ["to", "bg"]

[[cell]]
position = 3
mode = "TB"
feed_in = [[0, 1], [0, 1]]  # VOUT, VOUT
in_phase = "A"
chain_out = "VSS"
v_cap = "1/2"
charge = "1/6"
switches_a = ["tpp", "bo"]
switches_b = ["to", "bg"]
