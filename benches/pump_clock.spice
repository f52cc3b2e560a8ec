* Pump clock of the Tulpix channel, 100 MHz, rising edges at 5 ns + k 10 ns
vclk_source clk_s 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
rclk clk_s clk 50
