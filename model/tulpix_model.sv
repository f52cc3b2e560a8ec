// Real-number model of the Tulpix channel around its own logic RTL

`timescale 1ns / 1ps

module tulpix_model (
    input  logic        clk,
    input  logic        rst,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        frame_end,
    output logic        comp,
    output logic        pump,
    output logic        pump_strobe,
    output logic [11:0] count,
    output logic        overflow,
    output logic        overrange
);

    wire real photons;
    wire real packages;
    wire real charge;
    wire real out;
    wire real sag;
    wire      above;
    real threshold;

    initial if (!$value$plusargs("threshold=%f", threshold)) $fatal(1, "tulpix_model: no +threshold");

    assign charge = photons - packages;

    // analog level
    sensor_model sensor (.charge(photons));
    csa_model csa (.charge(charge), .rst(rst), .out(out), .sag(sag));
    comparator_model comparator (.out(out), .threshold(threshold), .comp(comp));
    level_model level (.out(out), .above(above));
    pump_model pump_source (.pump(pump), .sag(sag), .charge(packages));

    // logic
    tulpix_logic logic_block (
        .clk(clk), .rst_n(rst_n), .enable(enable), .comp(comp), .above(above),
        .frame_end(frame_end), .pump(pump), .pump_strobe(pump_strobe), .count(count),
        .overflow(overflow), .overrange(overrange)
    );

endmodule
