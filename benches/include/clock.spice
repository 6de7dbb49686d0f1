* 50 MHz clock from the chip's control logic, rising at 0, 20 ns and so on, for nclk cycles
Vclk clks 0 pulse(0 {vdig} 0 0.2n 0.2n 9.8n 20n {nclk})
Rclk clks clk 100
