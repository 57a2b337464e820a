// wake_seq: start, restart, power-down and power-good of libscrationalsupply (first cut).
//
// EN low parks the stage at once (asynchronous): every switch open, pump and precharge off,
// PGOOD low. The flying capacitors are then discharged once, B before T (T3 before B3 in 3:4,
// design review DR-9): 5 cycles of DIS1, 5 of DIS2, then every node is released (DR-8) and the
// logic's clock may stop. That count is armed while EN is high and runs after EN falls, so it
// needs no reset of its own; EN itself resets the run state.
//
// From EN high, counted in CLK cycles (20 ns):
//   PUMP   until cycle 15 (0.3 us): VDRV charging, precharge holding VOUT (design review DR-11);
//          afterwards the pump is clocked only in cycles whose strobe fired
//   RUN    clock generators and skip control running; precharge still fired by the comparator
//   GOOD   PGOOD high after 8 strobes in a row with VOUT at or above the in-band threshold
//          (about 1.046 V, a second comparator); precharge off. PGOOD falls after 4 strobes in a
//          row below it, on EN low, on a ratio change (restart) and on OVER.
// PGOOD comes from the in-band comparison, not from skips: at 3:4, VIN 1.0 V, 3 mA the stage may
// fire on every strobe with VOUT in band (second review of the plan, case 2).
// A RATIO change while running restarts: stage parked with precharge on, DIS1 and DIS2 as at
// power-down, then PUMP. RATIO = 11 or OVER park the stage (no switching, no precharge, PGOOD low)
// until they clear, then restart the same way.
`default_nettype none
`timescale 1ns/1ps

module wake_seq (
    input  wire       clk,
    input  wire       en,       // high: run; low: power down (asynchronous)
    input  wire [1:0] ratio,    // RATIO pins: 00 2:1, 01 4:3, 10 3:4, 11 parked
    input  wire       over,     // VIN above the selected ratio's ceiling (vin_guard)
    input  wire       inband,   // VOUT at or above the in-band threshold at the last strobe
    input  wire       fire,     // the regulation comparator's decision of this cycle (latched)
    output logic      rst_n,    // high: clock generators and skip control run
    output logic      pre,      // precharge path enabled (fired by the comparator)
    output logic      dis1,     // discharge step 1
    output logic      dis2,     // discharge step 2
    output logic      pump_en,  // driver-rail pump on
    output logic      pgood,
    output logic [1:0] ratio_q, // ratio sampled at start
    output logic      r34       // 3:4 in use (pdown's discharge order)
);
    localparam logic [2:0] S_DIS1 = 3'd0, S_DIS2 = 3'd1, S_PUMP = 3'd2, S_RUN = 3'd3,
                           S_GOOD = 3'd4, S_PARK = 3'd5;
    localparam logic [4:0] DIS1_END = 5'd5, DIS2_END = 5'd10, PUMP_END = 5'd15;
    localparam logic [3:0] GOOD_IN = 4'd8;
    localparam logic [2:0] GOOD_OUT = 3'd4;

    logic [2:0] state;
    logic [4:0] count;      // cycles since the start or restart (saturates at 31)
    logic [3:0] run_in;     // strobes in a row in band (saturates)
    logic [2:0] run_out;    // strobes in a row out of band (saturates)
    logic [3:0] off_count;  // cycles since EN fell (armed at 0 while EN is high, stops at 10)

    wire park_req = (ratio == 2'b11) || over;
    wire [4:0] next_count = (count == 5'd31) ? count : count + 5'd1;

    // Run state: reset by EN low.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state   <= S_PUMP;
            count   <= 5'd0;
            run_in  <= 4'd0;
            run_out <= 3'd0;
            ratio_q <= 2'b11;
        end else begin
            count <= next_count;
            case (state)
                S_DIS1:  if (next_count >= DIS1_END) state <= S_DIS2;
                S_DIS2:  if (next_count >= DIS2_END) state <= S_PUMP;
                S_PUMP: begin
                    ratio_q <= ratio;
                    if (next_count >= PUMP_END) state <= S_RUN;
                end
                S_RUN: begin
                    run_in <= inband ? ((run_in == 4'd15) ? run_in : run_in + 4'd1) : 4'd0;
                    if (inband && run_in + 4'd1 >= GOOD_IN) state <= S_GOOD;
                end
                S_GOOD: begin
                    run_out <= inband ? 3'd0 : ((run_out == 3'd7) ? run_out : run_out + 3'd1);
                    if (!inband && run_out + 3'd1 >= GOOD_OUT) begin
                        state  <= S_RUN;
                        run_in <= 4'd0;
                    end
                end
                default: ;  // S_PARK: left below
            endcase
            // A park request parks; its end, or a ratio change once running, restarts.
            if (park_req && state != S_PARK) begin
                state <= S_PARK;
            end else if (!park_req && (state == S_PARK ||
                         ((state == S_RUN || state == S_GOOD) && ratio != ratio_q))) begin
                state   <= S_DIS1;
                count   <= 5'd0;
                run_in  <= 4'd0;
                run_out <= 3'd0;
            end
        end
    end

    // Power-down discharge: armed while EN is high, runs once after EN falls.
    always_ff @(posedge clk or posedge en) begin
        if (en)                    off_count <= 4'd0;
        else if (off_count != 4'd10) off_count <= off_count + 4'd1;
    end

    always_comb begin
        rst_n   = en && (state == S_RUN || state == S_GOOD);
        pre     = en && (state == S_DIS1 || state == S_DIS2 || state == S_PUMP || state == S_RUN);
        dis1    = en ? (state == S_DIS1) : (off_count < 4'd5);
        dis2    = en ? (state == S_DIS2) : (off_count >= 4'd5 && off_count < 4'd10);
        // the pump runs through its start-up slot, and then only in cycles whose strobe fired,
        // when the drivers draw on VDRV: its switching at 50 MHz is most of the no-load power
        pump_en = en && (state == S_PUMP || ((state == S_RUN || state == S_GOOD) && fire));
        pgood   = en && (state == S_GOOD);
        // the ratio the capacitors were charged in: the latched one, or the pins while EN is low
        r34     = en ? (ratio_q == 2'b10) : (ratio == 2'b10);
    end
endmodule

`default_nettype wire
