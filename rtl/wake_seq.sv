// wake_seq: start, restart, power-down and power-good of libscrationalsupply.
//
// EN low parks the stage at once (asynchronous): every switch open, precharge off, PGOOD low. The
// flying capacitors are then discharged once, B before T (T3 before B3 after 3:4, design review
// DR-9): 5 cycles of DIS1, 5 of DIS2, then every node is released (DR-8) and the logic's clock
// may stop. That count is armed while EN is high and runs after EN falls; EN itself resets the
// run state.
//
// From EN high, counted in CLK cycles (20 ns):
//   PUMP   VDRV charging (vdrv_pump's monitor clocks the pump while VDRV is low and raises
//          vdrv_rdy when it is ready), precharge holding VOUT (DR-11), vin_guard deciding. Left
//          when vdrv_rdy is high, once vin_guard has decided that VIN is within the ratio's
//          ceiling (guard_ok): the stage never switches before. If vdrv_rdy has not come 50
//          cycles (1 us) after the start, the stage starts anyway (a time-out, so that a monitor
//          that never trips cannot hold the macro off). From zero the pump charges the drivers'
//          bootstrap capacitors too: in the second cut's converter runs VDRV was 2.1 V at 0.3 us
//          at tt but 1.4 V at ss_cold, where its 15-cycle time-out started the stage on a VDRV of
//          1.5 V and the first on-interval drove the gates to 1.29 V (design notes).
//   RUN    clock generators and skip control running; precharge still fired by the comparator,
//          but only below the in-band threshold and only up to the CLK fall (pshort, below)
//   GOOD   PGOOD high after 8 strobes in a row with VOUT at or above the in-band threshold
//          (about 1.046 V, a second comparator), once vin_guard has decided VIN-high in 2:1
//          (hi_known: until then skip_ctrl fires one cell a strobe, short of 3 mA at VIN 2.5 V);
//          precharge off. PGOOD falls after 4 strobes in a
//          row below it, after 16 firings in a row at the most cells the ratio allows (the stage
//          is out of capacity: VIN or the load has left the range, DR-11), on EN low, on a ratio
//          change (restart) and on OVER (park).
// The precharge's firing (pdown's FIRE; pdown ANDs it with PRE). Fired for a whole CLK
// period by the latched FIRE, mout's 6.5 to 7.6 mA lifts C_out (2.2 nF, no load) by up to 70 mV.
// With the stage parked (DIS1, DIS2, PUMP) it fires so, up to VREF: it alone holds VOUT there
// (DR-11), and the higher VOUT is when RUN starts, the better: a firing on the stage's first
// strobe after a restart's discharge took 78 mV from VOUT in one period (4:3 to 2:1 at VIN 2.5 V,
// 3 mA, tt: 1.061 to 0.983 V, lowest 0.977 V, in a first cut whose parked precharge fired short
// from the in-band threshold up, so that VOUT sat near 1.05 to 1.08 V; design notes). In RUN the
// stage fires on the same decision, and at VIN 3.3 V one cell adds up to about 55 mV to the
// precharge's packet: run N's wake-up peak of 1.171 V at 2:1, VIN 3.3 V, no load, ff_hot was a
// strobe at 1.076 V that fired one cell and the whole-period precharge (+91 mV; second review of
// the plan, case 1: the precharge must not overdrive VOUT at high VIN). So in RUN the precharge
// fires only while VOUT is below the in-band threshold (about 1.046 V, !inband), and only from
// the decision to the CLK fall (FIREP): mout reaches 5 mA 4 to 9 ns after FIRE, so that firing
// gives roughly a third of a whole period's charge (about 18 mV on C_out at tt). From the threshold up to VREF the stage
// regulates alone; below it the precharge tops up the stage's one cell a strobe at VIN 2.5 V
// before vin_guard's VIN-high decision. This block gives the mode only (pshort, which changes on
// CLK rises); the top makes the firing from the comparators' own outputs (FIRE while pshort is
// low, FIREP & below while it is high), so the decision reaches mout with no co-simulation event
// inside the comparators' regeneration (a first cut that made the firing here stopped a ratio
// change with "timestep too small" 0.64 ns after a CLK rise).
//
// PGOOD comes from the in-band comparison, not from skips: at 3:4, VIN 1.0 V, 3 mA the stage may
// fire on many strobes with VOUT in band (second review of the plan, case 2).
// A RATIO change while running restarts: stage parked with precharge on, DIS1 and DIS2 as at
// power-down, then PUMP. RATIO = 11 or OVER park the stage (no switching, no precharge, PGOOD low)
// until they clear, then restart the same way.
//
// r34a, r34b (pdown's discharge order for cell 3 of copies a and b): T3 goes before B3 when the
// capacitors were charged in 3:4 and that cell was left in phase B, where V_C3 = VOUT - VIN, down
// to -0.6 V at VIN 1.7 V; left in phase A, V_C3 = VIN - B2 is positive (+0.7 V seen at VIN 1.7 V,
// tt), and B3 goes first as in the other ratios. The 3:4 flag is set while the stage runs in 3:4,
// cleared while it runs in another ratio, and otherwise held until a discharge has ended (design
// review RV-4), whatever EN and the RATIO pins do meanwhile; the phases come from skip_ctrl, held
// likewise. The flag has no reset of its own: a finished discharge clears it, and until the first
// one it may be unknown in simulation, which the top's bridge reads as 0 (nothing is charged).
`default_nettype none
`timescale 1ns/10ps

module wake_seq (
    input  wire       clk,
    input  wire       en,       // high: run; low: power down (asynchronous)
    input  wire [1:0] ratio,    // RATIO pins: 00 2:1, 01 4:3, 10 3:4, 11 parked
    input  wire       over,     // vin_guard: VIN above the selected ratio's ceiling
    input  wire       guard_ok, // vin_guard: decided, and VIN within the ceiling
    input  wire       hi_known, // vin_guard: VIN-high decided (2:1), or another ratio
    input  wire       vdrv_rdy, // vdrv_pump: VDRV ready
    input  wire       inband,   // VOUT at or above the in-band threshold at the last strobe
    input  wire       fire,     // the regulation comparator's decision of this cycle (latched)
    input  wire       k_full,   // skip_ctrl: this cycle's firing toggled the most cells allowed
    input  wire       ph3a,     // skip_ctrl: cell 3 of copy a last in phase B
    input  wire       ph3b,     // skip_ctrl: cell 3 of copy b last in phase B
    output logic      rst_n,    // high: clock generators and skip control run
    output logic      pre,      // precharge path enabled (fired as pshort says)
    output logic      pshort,   // precharge fires short (FIREP), below the in-band threshold only
    output logic      dis1,     // discharge step 1
    output logic      dis2,     // discharge step 2
    output logic      pgood,
    output logic [1:0] ratio_q, // ratio sampled at start
    output logic      r34a,     // cell 3a: T3 before B3 (pdown's discharge order)
    output logic      r34b      // cell 3b: T3 before B3
);
    localparam logic [2:0] S_DIS1 = 3'd0, S_DIS2 = 3'd1, S_PUMP = 3'd2, S_RUN = 3'd3,
                           S_GOOD = 3'd4, S_PARK = 3'd5;
    localparam logic [5:0] DIS1_END = 6'd5, DIS2_END = 6'd10, PUMP_END = 6'd50;
    localparam logic [3:0] GOOD_IN = 4'd8;
    localparam logic [2:0] GOOD_OUT = 3'd4;
    localparam logic [4:0] FULL_OUT = 5'd16;
    localparam logic [3:0] OFF_END = 4'd10;

    logic [2:0] state;
    logic [5:0] count;      // cycles since the start or restart (saturates at 63)
    logic [3:0] run_in;     // strobes in a row in band (saturates)
    logic [2:0] run_out;    // strobes in a row out of band (saturates)
    logic [4:0] run_full;   // firings in a row at full k (saturates at 16)
    logic [3:0] off_count;  // cycles since EN fell (armed at 0 while EN is high, stops at 10)
    logic       r34_q;

    wire park_req = (ratio == 2'b11) || over;
    wire [5:0] next_count = (count == 6'd63) ? count : count + 6'd1;
    wire running = (state == S_RUN || state == S_GOOD);
    wire full_now = fire && k_full;
    wire out_of_capacity = full_now && (run_full + 5'd1 >= FULL_OUT);

    // Run state: reset by EN low.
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
                default: ;  // S_PARK: left below
            endcase
            // A park request parks; its end, or a ratio change once running, restarts.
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

    // Power-down discharge: armed while EN is high, runs once after EN falls.
    always_ff @(posedge clk or posedge en) begin
        if (en)                      off_count <= 4'd0;
        else if (off_count != OFF_END) off_count <= off_count + 4'd1;
    end

    // The ratio the capacitors hold: follows the running ratio, held from the moment the stage
    // stops until a discharge has ended (the restart's DIS2, or the power-down's count).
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
        // parked: the whole period (latched FIRE) up to VREF; RUN: up to the CLK fall (FIREP),
        // below the in-band threshold only (the top's mux)
        pshort  = en && (state == S_RUN);
        r34a    = r34_q && ph3a;
        r34b    = r34_q && ph3b;
    end
endmodule

`default_nettype wire
