// Level detector: `above` follows out > V_top after its rising or falling delay

`timescale 1ns / 1ps

module level_model #(
    parameter real STEP = 0.1
) (
    input  real  out,
    output logic above
);

    real threshold;
    real rise_delay;
    real fall_delay;
    real crossed = 0.0;
    logic over = 1'b0;

    initial begin
        if (!$value$plusargs("level_threshold=%f", threshold))
            $fatal(1, "level_model: no +level_threshold");
        if (!$value$plusargs("level_rise_delay=%f", rise_delay))
            $fatal(1, "level_model: no +level_rise_delay");
        if (!$value$plusargs("level_fall_delay=%f", fall_delay))
            $fatal(1, "level_model: no +level_fall_delay");
        above = 1'b0;
    end

    // as in the comparator, an excursion shorter than the delay is lost
    always #(STEP) begin
        if ((out > threshold) != over) begin
            over = !over;
            crossed = $realtime;
        end
        if (above != over && $realtime - crossed >= (over ? rise_delay : fall_delay) - STEP / 2.0)
            above = over;
    end

endmodule
