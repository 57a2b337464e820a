// skip_ctrl: pulse-skipping segment choice and switch decode of the six cells
`default_nettype none
`timescale 1ns/10ps

module skip_ctrl (
    input  wire       clk,  // strobe on rise
    input  wire       rst_n,  // low: cells parked
    input  wire [1:0] ratio,
    input  wire       fire,  // latched decision, 1 = VOUT below VREF
    input  wire       firep,  // return-to-zero decision
    input  wire       vin_hi,
    output wire       k_full,
    output wire [5:0] phase,
    output wire [5:0] tog,
    output wire [5:0] init,
    output wire [6:0] sela1, selb1, sela2, selb2, sela3, selb3
);
    `include "ratio_decode.svh"

    localparam logic [1:0] R21 = 2'b00;
    localparam logic [1:0] PARK = 2'b11;

    logic [2:0] ptr;  // next cell (2:1) or cascade
    logic [2:0] k;  // cells or cascades a firing toggles
    wire  [5:0] seg;

    wire cascade = (ratio != R21);
    wire [2:0] k_max = cascade ? 3'd2 : (vin_hi ? 3'd1 : 3'd6);
    wire [2:0] k_eff = (k > k_max) ? k_max : k;  // vin_hi may rise after an escalation
    wire [3:0] k2    = {k_eff, 1'b0};
    wire [3:0] pk    = {1'b0, ptr} + {1'b0, k_eff};

    // segment state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ptr <= 3'd0;
            k   <= 3'd1;
        end else if (fire) begin
            ptr <= cascade ? ((k_eff == 3'd1) ? {2'b00, ~ptr[0]} : ptr)
                           : ((pk >= 4'd6) ? pk[2:0] - 3'd6 : pk[2:0]);
            k   <= (k2 > {1'b0, k_max}) ? k_max : k2[2:0];  // in four bits, as 4 << 1 wraps in three
        end else begin
            k <= 3'd1;  // a skip
        end
    end

    // cells a firing at this strobe toggles
    wire [5:0]  run_k   = 6'b111111 >> (3'd6 - k_eff);
    wire [11:0] rotated = {6'b000000, run_k} << ptr;
    assign seg = cascade ? ((k_eff >= 3'd2) ? 6'b111111 : (ptr[0] ? 6'b111000 : 6'b000111))
                         : (rotated[5:0] | rotated[11:6]);

    wire running = rst_n && (ratio != PARK);

    // phase each cell was left in, for pdown's discharge order
    // No reset of its own: the first rise of a run clears it. Before the first run it is
    // unknown in simulation and read as 0, when nothing is charged.
    logic [5:0] par;
    logic       run_d;
    always_ff @(posedge clk) begin
        run_d <= rst_n;
        if (rst_n) par <= (run_d ? par : 6'b000000) ^ (fire ? seg : 6'b000000);
    end
    assign phase = 6'b111000 ^ par;
    assign k_full = (k_eff == k_max);
    assign tog  = (running && firep) ? seg : 6'b000000;
    assign init = cascade ? 6'b111000 : 6'b101010;

    // switch decode
    assign sela1 = running ? sel_a(ratio, 2'd1) : 7'b0;
    assign selb1 = running ? sel_b(ratio, 2'd1) : 7'b0;
    assign sela2 = running ? sel_a(ratio, 2'd2) : 7'b0;
    assign selb2 = running ? sel_b(ratio, 2'd2) : 7'b0;
    assign sela3 = running ? sel_a(ratio, 2'd3) : 7'b0;
    assign selb3 = running ? sel_b(ratio, 2'd3) : 7'b0;
endmodule

`default_nettype wire
