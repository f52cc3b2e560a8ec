// The synthesised frame counter inside ngspice's d_cosim, which takes one input and one output
// vector. d_cosim connects a vector's most significant bit to the first node of its list, so
// each concatenation below reads in the order of the bridge nodes in the channel.

`timescale 1ns / 1ps

module frame_counter_cosim (
    input  wire [6:0]  inputs,
    output wire [13:0] outputs
);

    wire        clk;
    wire        rst_n;
    wire        enable;
    wire        above;
    wire        frame_end;
    wire        pump_strobe;
    wire        pump_chain;
    wire [11:0] count;
    wire        overflow;
    wire        overrange;

    assign {clk, rst_n, enable, above, frame_end, pump_strobe, pump_chain} = inputs;
    assign outputs = {count, overflow, overrange};

    frame_counter counter (
        .clk(clk), .rst_n(rst_n), .enable(enable), .above(above), .frame_end(frame_end),
        .pump_strobe(pump_strobe), .pump_chain(pump_chain),
        .count(count), .overflow(overflow), .overrange(overrange)
    );

endmodule
