//-----------------------------------------------------------------------------
// pipeline.v: four-stage bundled-data pipeline of dolay cells
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

//-----------------------------------------------------------------------------
// Stage
//-----------------------------------------------------------------------------

// One MOUSETRAP stage: the request passes a delay cell that covers the adder,
// and the stage latches close once the request is captured until the next
// stage has taken it.
module stage #(
    parameter CELL = "dldc4_1"
) (
    input        rst_n,
    input        req_in,
    input        ack_in,
    input  [3:0] code,
    input  [7:0] a_in,
    input  [7:0] b_in,
    output       done,
    output [7:0] a_out,
    output [7:0] b_out
);

    wire       request;
    wire       enable;
    wire [7:0] sum = a_in + b_in;

    // matched delay
    generate
        if (CELL == "dldc4_1") begin : match
            dldc4_1 delay (.A(req_in), .S0(code[0]), .S1(code[1]),
                           .S2(code[2]), .S3(code[3]), .X(request));
        end else begin : match
            dlcs1_1 delay (.A(req_in), .S0(code[0]), .S1(code[1]),
                           .S2(code[2]), .S3(code[3]), .X(request));
        end
    endgenerate

    // controller
    sky130_fd_sc_hd__dlrtp_1 control (.D(request), .GATE(enable),
                                      .RESET_B(rst_n), .Q(done));
    sky130_fd_sc_hd__xnor2_1 phase (.A(done), .B(ack_in), .Y(enable));

    // data latches: the sum and the last a
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : data
            sky130_fd_sc_hd__dlxtp_1 sum_latch (.D(sum[index]), .GATE(enable),
                                                .Q(a_out[index]));
            sky130_fd_sc_hd__dlxtp_1 pass_latch (.D(a_in[index]), .GATE(enable),
                                                 .Q(b_out[index]));
        end
    endgenerate

endmodule

//-----------------------------------------------------------------------------
// Pipeline
//-----------------------------------------------------------------------------

// Stages 1 and 3 hold the cells that stand in for dlm4_1 and dlcm4_1 until
// those are drawn.
module pipeline (
    input        rst_n,
    input        req_in,
    output       ack_out,
    input  [7:0] a_in,
    input  [7:0] b_in,
    input  [3:0] code1,
    input  [3:0] code2,
    input  [3:0] code3,
    input  [3:0] code4,
    output       req_out,
    input        ack_in,
    output [7:0] a_out,
    output [7:0] b_out
);

    wire [4:1] done;
    wire [7:0] a [0:4];
    wire [7:0] b [0:4];

    assign a[0]    = a_in;
    assign b[0]    = b_in;
    assign a_out   = a[4];
    assign b_out   = b[4];
    assign ack_out = done[1];
    assign req_out = done[4];

    stage #(.CELL("dldc4_1")) stage1 (
        .rst_n(rst_n), .req_in(req_in),  .ack_in(done[2]), .code(code1),
        .a_in(a[0]), .b_in(b[0]), .done(done[1]), .a_out(a[1]), .b_out(b[1]));

    stage #(.CELL("dldc4_1")) stage2 (
        .rst_n(rst_n), .req_in(done[1]), .ack_in(done[3]), .code(code2),
        .a_in(a[1]), .b_in(b[1]), .done(done[2]), .a_out(a[2]), .b_out(b[2]));

    stage #(.CELL("dlcs1_1")) stage3 (
        .rst_n(rst_n), .req_in(done[2]), .ack_in(done[4]), .code(code3),
        .a_in(a[2]), .b_in(b[2]), .done(done[3]), .a_out(a[3]), .b_out(b[3]));

    stage #(.CELL("dlcs1_1")) stage4 (
        .rst_n(rst_n), .req_in(done[3]), .ack_in(ack_in),  .code(code4),
        .a_in(a[3]), .b_in(b[3]), .done(done[4]), .a_out(a[4]), .b_out(b[4]));

endmodule
