// Logic of the Tulpix channel: pump sequencer, counter, count latch and overrange flag

`timescale 1ns / 1ps

module tulpix_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        comp,
    input  logic        above,
    input  logic        frame_end,
    output logic        pump,
    output logic        pump_strobe,
    output logic [11:0] count,
    output logic        overflow,
    output logic        overrange
);

    logic pump_chain;

    pump_ctrl sequencer (
        .clk(clk), .rst_n(rst_n), .enable(enable), .comp(comp),
        .pump(pump), .pump_strobe(pump_strobe), .pump_chain(pump_chain)
    );

    frame_counter counter (
        .clk(clk), .rst_n(rst_n), .enable(enable), .above(above), .frame_end(frame_end),
        .pump_strobe(pump_strobe), .pump_chain(pump_chain),
        .count(count), .overflow(overflow), .overrange(overrange)
    );

endmodule
