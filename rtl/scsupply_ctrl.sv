// scsupply_ctrl: the logic of libscrationalsupply as one block for the analog simulation.
// skip_ctrl, wake_seq and guard_ctrl, with one input vector and the outputs in three vectors so
// that ngspice's d_cosim maps its ports in a fixed order (first node = most significant bit of
// the first port). The outputs are split because d_cosim with Icarus passes at most 32 bits a
// port: a single 61-bit output came out scrambled.
`default_nettype none
// Time precision 10 ps (every module of the logic): d_cosim's Icarus shim reports an ngspice step
// back of more than one Icarus tick after the logic has advanced ("time reversal"), an ngspice error
// that voids a run; with 1 ps ticks the routine step-backs of a few ps did (converter at 2:1, VIN 2.5
// V, tt; ratio change at ff_hot: run T). The logic has no delays of its own and the CLK period is
// 20 ns, so 10 ps loses nothing; a step back of more than 10 ps is still reported (design notes).
`timescale 1ns/10ps

module scsupply_ctrl (
    // in: clk en ratio[1] ratio[0] gfire below fire firep vdrv_rdy
    //     (gfire: vin_guard's comparator, tap above its reference; below: VOUT under the in-band
    //     threshold; vdrv_rdy: vdrv_pump's monitor, VDRV ready)
    input  wire [8:0]  in,
    // oa: tog[5:0] init[5:0] sela1 selb1 (7 each: bl bg bo bi to tpn tpp) rst_n pre dis1 dis2
    output wire [29:0] oa,
    // ob: sela2 selb2 sela3 selb3
    output wire [27:0] ob,
    // oc: pgood r34a r34b gen gsel[3:0] pshort
    output wire [8:0]  oc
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
