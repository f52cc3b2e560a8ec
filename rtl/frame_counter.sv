// Pump counter, count latch and overrange flag of the Tulpix channel.
// The 12-bit saturating counter is cleared when `enable` rises at the baseline sample and then
// counts pump strobes, and the latch takes the count and both flags on every clock while
// `frame_end` is high. Each sits behind a clock gate of its own. The sticky overrange flag is
// set when RUN_LIMIT pumps in a row each start in the first cycle that the sequencer allows (the
// comparator stayed high through RUN_LIMIT + 1 back-to-back pumps), and when the level detector
// (`above`) reports the CSA output over its linear range at the baseline edge or at the first
// edge of `frame_end`.

`timescale 1ns / 1ps

module frame_counter #(
    parameter int RUN_LIMIT = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        above,
    input  logic        frame_end,
    input  logic        pump_strobe,
    input  logic        pump_chain,
    output logic [11:0] count,
    output logic        overflow,
    output logic        overrange
);

    logic        armed;
    logic        ended;
    logic        count_clk;
    logic        latch_clk;
    logic [11:0] total;
    logic [2:0]  run;
    logic        over;
    logic        full;

    assign full = &total;

    // clock gates
    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK(clk), .GATE(pump_strobe || (enable != armed) || (frame_end != ended)),
        .GCLK(count_clk)
    );
    sky130_fd_sc_hd__dlclkp_1 latch_gate (.CLK(clk), .GATE(frame_end), .GCLK(latch_clk));

    // counter and flag
    // A strobe on the clearing edge comes from a pump that started with `enable` already high,
    // so it is the frame's first count.
    // `above` is asynchronous and the flag flop samples it directly. Nothing reads the flag
    // until at least one clock period later, so a detector edge on the sampling edge settles.
    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) begin
            armed <= 1'b0;
            ended <= 1'b0;
            total <= '0;
            run   <= '0;
            over  <= 1'b0;
        end else begin
            armed <= enable;
            ended <= frame_end;
            if (enable && !armed) begin
                total <= {11'd0, pump_strobe};
                run   <= '0;
                over  <= above;
            end else begin
                if (pump_strobe) begin
                    if (!full) total <= total + 12'd1;
                    if (!pump_chain)               run  <= '0;
                    else if (run != RUN_LIMIT - 1) run  <= run + 3'd1;
                    else                           over <= 1'b1;
                end
                if (frame_end && !ended && above) over <= 1'b1;
            end
        end
    end

    // count latch
    // The end sample reaches the flag on the first edge of `frame_end` and the latch on the
    // second, so `frame_end` must stay high for at least two clock cycles.
    always_ff @(posedge latch_clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= '0;
            overflow  <= 1'b0;
            overrange <= 1'b0;
        end else begin
            count     <= total;
            overflow  <= full;
            overrange <= over;
        end
    end

endmodule
