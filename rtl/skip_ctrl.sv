// skip_ctrl: pulse-skipping control of the six AVFI cells of libscrationalsupply.
//
// Each CLK rise strobes the comparator. A decision "fire" (VOUT below VREF) toggles the cells of the
// chosen segment at once: tog = firep ? seg : 0, where firep is the comparator's return-to-zero
// decision. There is no clock stage between the decision and the toggles (design review, DR-1);
// the segment itself is chosen on the CLK rise from the decisions before it, so it is settled before
// the strobe resolves.
//
// Segment choice (architecture, Blocks; design review DR-2):
//   k = 1 after a skip, and k doubles on each firing in a row, up to all.
//   2:1      six single-cell chains, round robin; k in 1, 2, 4, 6 cells. Where VIN is high
//            (vin_hi, VIN above about 2.9 V, from vin_guard) k stays 1: one cell's packet there
//            is 2 C (VIN/2 - VOUT), 72 pC at 2.9 V and 112 pC at 3.3 V (36 and 55 mV on C_out),
//            enough for 3.6 and 5.6 mA at one cell a strobe, and two cells would lift VOUT by
//            up to 110 mV in one firing (design review RV-9).
//   4:3, 3:4 two three-cell cascades a (cells 0-2) and b (cells 3-5), alternating; k in 1, 2
//            cascades. Copies a and b start in opposite phases.
// The per-position switch decode comes from model/avfi.py's table (ratio_decode.svh, generated).
`default_nettype none
`timescale 1ns/10ps

module skip_ctrl (
    input  wire       clk,      // 50 MHz, rising edge = comparator strobe
    input  wire       rst_n,    // low: cells parked, state cleared (from wake_seq)
    input  wire [1:0] ratio,    // latched ratio: 00 2:1, 01 4:3, 10 3:4, 11 parked
    input  wire       fire,     // SR-latched decision of the last strobe (1 = VOUT below VREF)
    input  wire       firep,    // the same decision, return to zero (high from decision to CLK fall)
    input  wire       vin_hi,   // VIN above about 2.9 V (vin_guard): 2:1 fires one cell a strobe
    output wire       k_full,   // the next firing toggles the most this ratio allows (for PGOOD)
    output wire [5:0] phase,    // cascades: each cell's last phase (1 = B), held after the stage stops
    output wire [5:0] tog,      // toggle pulse per cell
    output wire [5:0] init,     // phase each cell's flip-flop takes while parked (1 = phase B)
    output wire [6:0] sela1, selb1, sela2, selb2, sela3, selb3  // switch decode per position
);
    `include "ratio_decode.svh"

    localparam logic [1:0] R21 = 2'b00;
    localparam logic [1:0] PARK = 2'b11;

    logic [2:0] ptr;      // 2:1: next cell of the round robin (0..5); cascades: next cascade (0, 1)
    logic [2:0] k;        // cells (2:1) or cascades (4:3, 3:4) the next firing toggles
    wire  [5:0] seg;

    wire cascade = (ratio != R21);
    wire [2:0] k_max = cascade ? 3'd2 : (vin_hi ? 3'd1 : 3'd6);
    wire [2:0] k_eff = (k > k_max) ? k_max : k;   // vin_hi may rise after an escalation
    wire [3:0] k2    = {k_eff, 1'b0};              // 2 k_eff
    wire [3:0] pk    = {1'b0, ptr} + {1'b0, k_eff}; // ptr + k_eff in four bits (up to 11)

    // Segment state: advances on each CLK rise by what the previous decision did.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ptr <= 3'd0;
            k   <= 3'd1;
        end else if (fire) begin
            // the last strobe fired k units from ptr: move past them, and double k
            ptr <= cascade ? ((k_eff == 3'd1) ? {2'b00, ~ptr[0]} : ptr)
                           : ((pk >= 4'd6) ? pk[2:0] - 3'd6 : pk[2:0]);
            // doubled in four bits: 4 << 1 in three bits would wrap to 0 (a first-cut fault)
            k   <= (k2 > {1'b0, k_max}) ? k_max : k2[2:0];
        end else begin
            k <= 3'd1;  // a skip: the next firing moves one unit
        end
    end

    // The cells that a firing at this strobe toggles: k units from ptr.
    wire [5:0]  run_k   = 6'b111111 >> (3'd6 - k_eff);      // k ones (k <= 6)
    wire [11:0] rotated = {6'b000000, run_k} << ptr;        // rotate left by ptr within six cells
    assign seg = cascade ? ((k_eff >= 3'd2) ? 6'b111111 : (ptr[0] ? 6'b111000 : 6'b000111))
                         : (rotated[5:0] | rotated[11:6]);

    wire running = rst_n && (ratio != PARK);

    // The phase each cell was left in (pdown's discharge order, design review RV-4 and DR-9): the
    // toggles since the stage last started, taken at each CLK rise from the decision that ended
    // (seg is still the segment that decision toggled), cleared at the first rise of a run and
    // held while the stage is stopped (no reset by rst_n: the capacitors keep their charge). No
    // reset of its own: a run's first rise clears it; before the first run it is unknown in
    // simulation, read as 0 by the top's bridge (nothing is charged then).
    logic [5:0] par;      // phase parity of each cell since the run started
    logic       run_d;    // rst_n at the last CLK rise
    always_ff @(posedge clk) begin
        run_d <= rst_n;
        if (rst_n) par <= (run_d ? par : 6'b000000) ^ (fire ? seg : 6'b000000);
    end
    assign phase = 6'b111000 ^ par;   // the cascades' start phases (init), with the toggles
    assign k_full = (k_eff == k_max);
    assign tog  = (running && firep) ? seg : 6'b000000;
    // 2:1: neighbours in opposite phases (design review DR-7); cascades: b opposite to a.
    assign init = cascade ? 6'b111000 : 6'b101010;

    assign sela1 = running ? sel_a(ratio, 2'd1) : 7'b0;
    assign selb1 = running ? sel_b(ratio, 2'd1) : 7'b0;
    assign sela2 = running ? sel_a(ratio, 2'd2) : 7'b0;
    assign selb2 = running ? sel_b(ratio, 2'd2) : 7'b0;
    assign sela3 = running ? sel_a(ratio, 2'd3) : 7'b0;
    assign selb3 = running ? sel_b(ratio, 2'd3) : 7'b0;
endmodule

`default_nettype wire
