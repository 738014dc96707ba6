* SUPPLIES
vcd vcc_drv 0 pwl(0 0 100n {vdd})
vco vcc_out 0 pwl(0 0 100n {vdd})
vdd vdd 0 pwl(0 0 100n {vdd})

* CLOCK AND RESET, 50 ohm and 50 ps edges
* The clock starts once the supplies are up, and d_cosim steps the controller only from its
* first edge. A clock from 0 sat at the bridge's threshold while vdd passed 0.6 V, and a time
* step rejected after an edge there stopped Icarus with a time reversal.
vclk clk_source 0 pulse(0 {vdd} 100n 50p 50p 9.95n 20n)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
rrst rst_source rst_pin 50
