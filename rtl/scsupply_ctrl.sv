// scsupply_ctrl: the logic of libscrationalsupply as one block for the analog simulation.
// skip_ctrl and wake_seq, with one input vector and the outputs in two vectors so that ngspice's
// d_cosim maps its ports in a fixed order (first node = most significant bit of the first port).
// The outputs are split because d_cosim with Icarus passes at most 32 bits a port: a single
// 61-bit output came out scrambled.
`default_nettype none
`timescale 1ns/1ps

module scsupply_ctrl (
    // in: clk en ratio[1] ratio[0] over below fire firep  (below: VOUT under the in-band threshold)
    input  wire [7:0]  in,
    // {oa, ob}: tog[5:0] init[5:0] sela1 selb1 sela2 selb2 sela3 selb3 (7 each: bl bg bo bi to
    //           tpn tpp) rst_n pre dis1 dis2 pump_en pgood r34
    output wire [30:0] oa,
    output wire [29:0] ob
);
    wire       clk    = in[7];
    wire       en     = in[6];
    wire [1:0] ratio  = in[5:4];
    wire       over   = in[3];
    wire       inband = ~in[2];
    wire       fire   = in[1];
    wire       firep  = in[0];

    wire [5:0] tog, init;
    wire [6:0] sela1, selb1, sela2, selb2, sela3, selb3;
    wire       rst_n, pre, dis1, dis2, pump_en, pgood, r34;
    wire [1:0] ratio_q;

    wake_seq u_wake (
        .clk(clk), .en(en), .ratio(ratio), .over(over), .inband(inband), .fire(fire),
        .rst_n(rst_n), .pre(pre), .dis1(dis1), .dis2(dis2), .pump_en(pump_en), .pgood(pgood),
        .ratio_q(ratio_q), .r34(r34)
    );

    skip_ctrl u_skip (
        .clk(clk), .rst_n(rst_n), .ratio(ratio_q), .fire(fire), .firep(firep),
        .tog(tog), .init(init),
        .sela1(sela1), .selb1(selb1), .sela2(sela2), .selb2(selb2), .sela3(sela3), .selb3(selb3)
    );

    assign {oa, ob} = {tog, init, sela1, selb1, sela2, selb2, sela3, selb3,
                       rst_n, pre, dis1, dis2, pump_en, pgood, r34};
endmodule

`default_nettype wire
