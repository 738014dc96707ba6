* SUPPLIES
vcd vcc_drv 0 pwl(0 0 100n {vdd})
vco vcc_out 0 pwl(0 0 100n {vdd})
vdd vdd 0 pwl(0 0 100n {vdd})

* CLOCK AND RESET, 50 ohm and 50 ps edges
* The clock starts 300 ns before the release, once the bias has started. d_cosim runs the
* controller at each input event before ngspice has accepted the step, and an edge during the
* start-up's fast transients made a rejected step reach back past it, so Icarus reported a time
* reversal (all 10 tt runs with the clock from 150 ns).
vclk clk_source 0 pulse(0 {vdd} {trst-300n} 50p 50p 9.95n 20n)
rclk clk_source clk_pin 50
vrst rst_source 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
rrst rst_source rst_pin 50
