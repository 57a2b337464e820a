// wake_seq: start, restart, power-down discharge and PGOOD
`default_nettype none
`timescale 1ns/10ps

module wake_seq (
    input  wire       clk,
    input  wire       en,  // low: power down, asynchronous
    input  wire [1:0] ratio,
    input  wire       over,
    input  wire       guard_ok,
    input  wire       hi_known,
    input  wire       vdrv_rdy,
    input  wire       inband,
    input  wire       fire,
    input  wire       k_full,
    input  wire       ph3a,
    input  wire       ph3b,
    output logic      rst_n,
    output logic      pre,
    output logic      pshort,
    output logic      dis1,
    output logic      dis2,
    output logic      pgood,
    output logic [1:0] ratio_q,
    output logic      r34a,
    output logic      r34b
);
    localparam logic [2:0] S_DIS1 = 3'd0, S_DIS2 = 3'd1, S_PUMP = 3'd2, S_RUN = 3'd3,
                           S_GOOD = 3'd4, S_PARK = 3'd5;
    localparam logic [5:0] DIS1_END = 6'd5, DIS2_END = 6'd10, PUMP_END = 6'd50;
    localparam logic [3:0] GOOD_IN = 4'd8;
    localparam logic [2:0] GOOD_OUT = 3'd4;
    localparam logic [4:0] FULL_OUT = 5'd16;
    localparam logic [3:0] OFF_END = 4'd10;

    logic [2:0] state;
    logic [5:0] count;  // cycles since a start, saturates
    logic [3:0] run_in;
    logic [2:0] run_out;
    logic [4:0] run_full;
    logic [3:0] off_count;
    logic       r34_q;

    wire park_req = (ratio == 2'b11) || over;
    wire [5:0] next_count = (count == 6'd63) ? count : count + 6'd1;
    wire running = (state == S_RUN || state == S_GOOD);
    wire full_now = fire && k_full;
    wire out_of_capacity = full_now && (run_full + 5'd1 >= FULL_OUT);

    // run state, reset by EN low
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= S_PUMP;
            count    <= 6'd0;
            run_in   <= 4'd0;
            run_out  <= 3'd0;
            run_full <= 5'd0;
            ratio_q  <= 2'b11;
        end else begin
            count <= next_count;
            run_full <= !running ? 5'd0 :
                        full_now ? ((run_full == FULL_OUT) ? run_full : run_full + 5'd1) : 5'd0;
            case (state)
                S_DIS1:  if (next_count >= DIS1_END) state <= S_DIS2;
                S_DIS2:  if (next_count >= DIS2_END) state <= S_PUMP;
                S_PUMP: begin
                    ratio_q <= ratio;
                    if (guard_ok && (vdrv_rdy || next_count >= PUMP_END)) state <= S_RUN;
                end
                S_RUN: begin
                    run_in <= inband ? ((run_in == 4'd15) ? run_in : run_in + 4'd1) : 4'd0;
                    if (inband && run_in + 4'd1 >= GOOD_IN && !out_of_capacity && hi_known)
                        state <= S_GOOD;
                end
                S_GOOD: begin
                    run_out <= inband ? 3'd0 : ((run_out == 3'd7) ? run_out : run_out + 3'd1);
                    if ((!inband && run_out + 3'd1 >= GOOD_OUT) || out_of_capacity) begin
                        state   <= S_RUN;
                        run_in  <= 4'd0;
                        run_out <= 3'd0;
                    end
                end
                default: ;
            endcase
            // park, or restart on its end or a ratio change
            if (park_req && state != S_PARK) begin
                state <= S_PARK;
            end else if (!park_req && (state == S_PARK || (running && ratio != ratio_q))) begin
                state    <= S_DIS1;
                count    <= 6'd0;
                run_in   <= 4'd0;
                run_out  <= 3'd0;
            end
        end
    end

    // power-down discharge count, armed while EN is high
    always_ff @(posedge clk or posedge en) begin
        if (en)                      off_count <= 4'd0;
        else if (off_count != OFF_END) off_count <= off_count + 4'd1;
    end

    // ratio the capacitors hold, kept until a discharge ends
    // No reset of its own: a finished discharge clears it.
    wire dis_done = en ? (state == S_DIS2 && next_count >= DIS2_END)
                       : (off_count == OFF_END - 4'd1);
    always_ff @(posedge clk) begin
        if (en && running)  r34_q <= (ratio_q == 2'b10);
        else if (dis_done)  r34_q <= 1'b0;
    end

    always_comb begin
        rst_n   = en && running;
        pre     = en && (state == S_DIS1 || state == S_DIS2 || state == S_PUMP || state == S_RUN);
        dis1    = en ? (state == S_DIS1) : (off_count < 4'd5);
        dis2    = en ? (state == S_DIS2) : (off_count >= 4'd5 && off_count < OFF_END);
        pgood   = en && (state == S_GOOD);
        // parked: whole-period firing up to VREF; run: short firing below the in-band threshold
        pshort  = en && (state == S_RUN);
        r34a    = r34_q && ph3a;
        r34b    = r34_q && ph3b;
    end
endmodule

`default_nettype wire
