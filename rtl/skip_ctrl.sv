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
//   2:1      six single-cell chains, round robin; k in 1, 2, 4, 6 cells.
//   4:3, 3:4 two three-cell cascades a (cells 0-2) and b (cells 3-5), alternating; k in 1, 2
//            cascades. Copies a and b start in opposite phases.
// The per-position switch decode comes from model/avfi.py's table (ratio_decode.svh, generated).
`default_nettype none
`timescale 1ns/1ps

module skip_ctrl (
    input  wire       clk,      // 50 MHz, rising edge = comparator strobe
    input  wire       rst_n,    // low: cells parked, state cleared (from wake_seq)
    input  wire [1:0] ratio,    // latched ratio: 00 2:1, 01 4:3, 10 3:4, 11 parked
    input  wire       fire,     // SR-latched decision of the last strobe (1 = VOUT below VREF)
    input  wire       firep,    // the same decision, return to zero (high from decision to CLK fall)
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
    wire [2:0] k_max = cascade ? 3'd2 : 3'd6;

    // Segment state: advances on each CLK rise by what the previous decision did.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ptr <= 3'd0;
            k   <= 3'd1;
        end else if (fire) begin
            // the last strobe fired k units from ptr: move past them, and double k
            ptr <= cascade ? ((k == 3'd1) ? {2'b00, ~ptr[0]} : ptr)
                           : ((ptr + k >= 3'd6) ? ptr + k - 3'd6 : ptr + k);
            k   <= ((k << 1) > k_max) ? k_max : (k << 1);
        end else begin
            k <= 3'd1;  // a skip: the next firing moves one unit
        end
    end

    // The cells that a firing at this strobe toggles: k units from ptr.
    wire [5:0]  run_k   = 6'b111111 >> (3'd6 - k);          // k ones (k <= 6)
    wire [11:0] rotated = {6'b000000, run_k} << ptr;        // rotate left by ptr within six cells
    assign seg = cascade ? ((k >= 3'd2) ? 6'b111111 : (ptr[0] ? 6'b111000 : 6'b000111))
                         : (rotated[5:0] | rotated[11:6]);

    wire running = rst_n && (ratio != PARK);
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
