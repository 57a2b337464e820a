// guard_ctrl: the logic side of vin_guard (design review DR-10, RV-9).
//
// vin_guard has one comparator, which compares a divided VIN (one of four taps, chosen by gsel)
// with a fraction of VREF. This block strobes it once every four CLK periods, chooses the tap, and
// keeps what it decided:
//   over    VIN above the ceiling of the ratio on the RATIO pins + 0.1 V (tap for 3:4, 4:3, or,
//           for 2:1 and parked, 3.4 V): wake_seq parks the stage and drops PGOOD.
//   vin_hi  2:1 only: VIN above about 2.9 V, where one cell's packet is large (skip_ctrl then
//           fires one cell at a time).
//   valid   an OVER decision taken since EN rose or the RATIO pins last changed (wake_seq leaves
//           its pump slot only with valid and not over).
//   hi_known  2:1: a VIN-high decision taken since EN rose or the RATIO pins last changed; 1 in
//           the other ratios. wake_seq raises PGOOD (and ends the precharge) only with it: until
//           then vin_hi is 1 and skip_ctrl fires one cell a strobe, 1.6 to 2.1 mA at VIN 2.5 to
//           2.6 V, under the 3 mA load (run N: VOUT sagged to 1.026 V after the precharge ended at
//           2:1, VIN 2.5 V, tt, and PGOOD and the precharge came back in the converter's window).
// The comparator's input node is decoupled (to make its kick common-mode with the reference's),
// so after EN rises it settles from 0 V with a time constant of about 80 ns: the first three
// decisions on the OVER tap are not taken (240 ns, 3 time constants), and the fourth is. In 2:1
// the tap then alternates, OVER, VIN-high, OVER, ... Moving to the VIN-high tap (t20 to t23) is a
// step of 3/102 of VIN, and the VIN-high threshold is loose (about 2.9 V): one decision is not
// taken and the second is (160 ns, 2 time constants: 0.4 % of VIN left, read about 1.8 % low, so
// the threshold sits near 2.95 V). Moving back to the OVER tap keeps three, since a residual there
// reads VIN high and a false OVER parks the stage. OVER is taken every 480 ns, VIN-high 160 ns after
// each OVER decision.
//
// Timing. Everything here changes on the CLK fall, so that gen and gsel are still around the CLK
// rise. gen is ANDed with CLK in the analog top (the guard's strobe); the strobe at the rise in
// the middle of "gcnt == 3" resolves in about 2 ns, and its decision (the comparator's latched
// FIRE, gfire) is taken at the next fall. gsel changes at that fall, 70 ns before the next strobe.
//
//   CLK   _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
//   gcnt   0 | 1 | 2 | 3 | 0 | 1 | 2 | 3 |      (changes on each fall)
//   gen    __________/~~~\___________/~~~\_
//   strobe            ^ rise                ^
//   take                  v fall: gfire -> over_q or hi_q; gsel may change
`default_nettype none
`timescale 1ns/10ps

module guard_ctrl (
    input  wire       clk,
    input  wire       en,       // low: reset (power-down); the divider is off
    input  wire [1:0] ratio,    // RATIO pins: 00 2:1, 01 4:3, 10 3:4, 11 parked
    input  wire       gfire,    // guard comparator's latched decision: 1 = tap above reference
    output wire       gen,      // strobe enable (ANDed with CLK in the top)
    output wire [3:0] gsel,     // one-hot tap: [3] 3:4 ceiling, [2] 4:3 ceiling, [1] 3.4 V, [0] 2.9 V
    output wire       over,     // valid and VIN above the ceiling
    output wire       ok,       // valid and VIN within the ceiling
    output wire       vin_hi,   // 2:1, VIN above about 2.9 V (1 until known: the safe side)
    output wire       hi_known  // 2:1: vin_hi decided since the last reset; 1 in other ratios
);
    localparam logic [1:0] R21 = 2'b00, R43 = 2'b01, R34 = 2'b10;
    localparam logic [1:0] TAKE = 2'd3;

    logic [1:0] gcnt;     // position in the four-period frame
    logic       valid;    // an OVER decision has been taken since the last reset
    logic [1:0] settle;   // decisions seen since the tap last changed (saturates at 3: take)
    logic       over_q;   // last OVER decision (1 until decided: the safe side)
    logic       hi_q;     // last VIN-high decision (1 until decided)
    logic       sel_hi;   // the VIN-high tap is selected (2:1 only)
    logic       hi_taken; // a VIN-high decision taken since the last reset
    logic [1:0] ratio_s;  // RATIO pins as last seen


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
            // new ceiling: decide again from the start of a frame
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
                    settle <= settle + 2'd1;      // the tap is still settling: not taken
                end else begin
                    if (sel_hi) begin
                        hi_q     <= gfire;
                        hi_taken <= 1'b1;
                    end else begin
                        over_q <= gfire;
                        valid  <= 1'b1;
                    end
                    // 2:1: alternate the two taps (each change settles again: one decision not
                    // taken on the VIN-high tap, three on the OVER tap)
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
