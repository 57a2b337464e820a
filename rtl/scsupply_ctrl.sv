// scsupply_ctrl: the logic as one block for d_cosim
// Outputs come in three vectors because d_cosim with Icarus passes at most 32 bits a port.
`default_nettype none
// The shim reports any step back of ngspice's time by more than one tick after the
// logic has advanced, and that voids the run. 10 ps ticks absorb the routine step-backs.
`timescale 1ns/10ps

module scsupply_ctrl (
    input  wire [8:0]  in,  // clk en ratio[1:0] gfire below fire firep vdrv_rdy
    output wire [29:0] oa,  // tog init sela1 selb1 rst_n pre dis1 dis2
    output wire [27:0] ob,  // sela2 selb2 sela3 selb3
    output wire [8:0]  oc  // pgood r34a r34b gen gsel pshort
);
    wire       clk      = in[8];
    wire       en       = in[7];
    wire [1:0] ratio    = in[6:5];
    wire       gfire    = in[4];
    wire       inband   = ~in[3];
    wire       fire     = in[2];
    wire       firep    = in[1];
    wire       vdrv_rdy = in[0];

    wire [5:0] tog, init;
    wire [6:0] sela1, selb1, sela2, selb2, sela3, selb3;
    wire       rst_n, pre, pshort, dis1, dis2, pgood, r34a, r34b, k_full;
    wire [5:0] phase;
    wire       gen, over, guard_ok, vin_hi, hi_known;
    wire [3:0] gsel;
    wire [1:0] ratio_q;

    guard_ctrl u_guard (
        .clk(clk), .en(en), .ratio(ratio), .gfire(gfire),
        .gen(gen), .gsel(gsel), .over(over), .ok(guard_ok), .vin_hi(vin_hi),
        .hi_known(hi_known)
    );

    wake_seq u_wake (
        .clk(clk), .en(en), .ratio(ratio), .over(over), .guard_ok(guard_ok), .hi_known(hi_known),
        .vdrv_rdy(vdrv_rdy),
        .inband(inband), .fire(fire), .k_full(k_full), .ph3a(phase[2]), .ph3b(phase[5]),
        .rst_n(rst_n), .pre(pre), .pshort(pshort), .dis1(dis1), .dis2(dis2), .pgood(pgood),
        .ratio_q(ratio_q), .r34a(r34a), .r34b(r34b)
    );

    skip_ctrl u_skip (
        .clk(clk), .rst_n(rst_n), .ratio(ratio_q), .fire(fire), .firep(firep), .vin_hi(vin_hi),
        .k_full(k_full), .phase(phase), .tog(tog), .init(init),
        .sela1(sela1), .selb1(selb1), .sela2(sela2), .selb2(selb2), .sela3(sela3), .selb3(selb3)
    );

    assign oa = {tog, init, sela1, selb1, rst_n, pre, dis1, dis2};
    assign ob = {sela2, selb2, sela3, selb3};
    assign oc = {pgood, r34a, r34b, gen, gsel, pshort};
endmodule

`default_nettype wire
