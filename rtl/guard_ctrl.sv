// guard_ctrl: strobe, tap choice and decisions of vin_guard
`default_nettype none
`timescale 1ns/10ps

module guard_ctrl (
    input  wire       clk,
    input  wire       en,  // low: reset, divider off
    input  wire [1:0] ratio,
    input  wire       gfire,  // 1 = tap above the reference
    output wire       gen,  // strobe enable
    output wire [3:0] gsel,  // [3] 3:4, [2] 4:3, [1] 2:1 ceiling, [0] VIN-high
    output wire       over,
    output wire       ok,
    output wire       vin_hi,  // 1 until decided
    output wire       hi_known
);
    localparam logic [1:0] R21 = 2'b00, R43 = 2'b01, R34 = 2'b10;
    localparam logic [1:0] TAKE = 2'd3;

    logic [1:0] gcnt;
    logic       valid;  // an OVER decision taken
    logic [1:0] settle;
    logic       over_q;  // 1 until decided
    logic       hi_q;  // 1 until decided
    logic       sel_hi;
    logic       hi_taken;
    logic [1:0] ratio_s;

    // Everything changes on the CLK fall, so gen and gsel are steady around the strobe.
    // The input node settles about 80 ns after a tap change: three decisions are not taken
    // on the OVER tap and one on the VIN-high tap.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            gcnt    <= 2'd0;
            valid   <= 1'b0;
            settle  <= 2'd0;
            over_q  <= 1'b1;
            hi_q    <= 1'b1;
            hi_taken <= 1'b0;
            sel_hi  <= 1'b0;
            ratio_s <= ratio;
        end else if (ratio != ratio_s) begin
            gcnt    <= 2'd0;
            valid   <= 1'b0;
            settle  <= 2'd0;
            over_q  <= 1'b1;
            hi_q    <= 1'b1;
            hi_taken <= 1'b0;
            sel_hi  <= 1'b0;
            ratio_s <= ratio;
        end else begin
            gcnt <= gcnt + 2'd1;
            if (gcnt == TAKE) begin
                if (settle != 2'd3) begin
                    settle <= settle + 2'd1;  // still settling
                end else begin
                    if (sel_hi) begin
                        hi_q     <= gfire;
                        hi_taken <= 1'b1;
                    end else begin
                        over_q <= gfire;
                        valid  <= 1'b1;
                    end
                    // 2:1 alternates the ceiling and VIN-high taps
                    if (ratio_s == R21) begin
                        sel_hi <= !sel_hi;
                        settle <= sel_hi ? 2'd0 : 2'd2;
                    end
                end
            end
        end
    end

    assign gen    = (gcnt == TAKE);
    assign gsel   = sel_hi             ? 4'b0001 :
                    (ratio_s == R34)   ? 4'b1000 :
                    (ratio_s == R43)   ? 4'b0100 : 4'b0010;
    assign over   = valid && over_q;
    assign ok     = valid && !over_q;
    assign vin_hi = hi_q;
    assign hi_known = (ratio_s != R21) || hi_taken;
endmodule

`default_nettype wire
