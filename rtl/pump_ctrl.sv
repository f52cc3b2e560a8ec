// Pump sequencer of the Tulpix channel.
// The comparator is sampled by one flop on the falling edge of the pump clock, and the pump
// flop itself is the second synchroniser stage on the rising edge, so `pump` is a glitch-free
// flop output 5 ns to 15 ns after a comparator edge and the first stage has half a period to
// resolve. A pump is held for three cycles and followed by two idle cycles, which flush the
// pre-pump comparator level out of the first stage. `enable` only gates the start of a pump,
// so a pump that has begun always completes. `pump_chain` marks a pump that starts in the
// first cycle allowed, so the comparator was still high right after the previous pump.
// The pump flop and the sequence take the clock through a clock gate only while the first
// stage holds a high comparator or a pump and its idle cycles are in progress.

`timescale 1ns / 1ps

module pump_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic comp,
    output logic pump,
    output logic pump_strobe,
    output logic pump_chain
);

    logic       sample;
    logic [1:0] count;
    logic       idle;
    logic       start;
    logic       busy;
    logic       pump_clk;

    // after a pump the count runs 2, 1, 0, and count 1 is the first idle cycle
    assign idle  = !pump && !count[1];
    assign start = sample && idle && enable;

    // clock gate of the sequence
    // The first stage keeps the free clock, because its input is the asynchronous
    // comparator, and a clock gate's latch must only see a synchronised enable. Its output
    // changes on the falling edge, half a period before the gate's latch closes.
    assign busy = sample || pump || (count != 2'd0);
    sky130_fd_sc_hd__dlclkp_1 pump_gate (.CLK(clk), .GATE(busy), .GCLK(pump_clk));

    // first synchroniser stage, half a period ahead of the pump flop
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b0;
        else        sample <= comp;
    end

    // pump flop and sequence
    always_ff @(posedge pump_clk or negedge rst_n) begin
        if (!rst_n) begin
            pump        <= 1'b0;
            count       <= 2'd0;
            pump_strobe <= 1'b0;
            pump_chain  <= 1'b0;
        end else begin
            pump_strobe <= start;
            pump_chain  <= start && (count == 2'd1);
            if (start) begin
                pump  <= 1'b1;
                count <= 2'd1;
            end else if (pump) begin
                // three cycles high, then the precharge cycle
                if (count == 2'd3) begin
                    pump  <= 1'b0;
                    count <= 2'd2;
                end else begin
                    count <= count + 2'd1;
                end
            end else if (count != 2'd0) begin
                count <= count - 2'd1;
            end
        end
    end

endmodule
