* bench drive: supplies, clock and reset, then the cosimulated sequencer and host with the macro

* supplies: the macro's own, and the bench's for the clock, bridges and drivers
VDDM vddm 0 {vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and reset
VCLK clk_source 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
RCLK clk_source clk 1k
XCLK_LOAD clk 0 cparasitic c=5f
VRST rst_source 0 pwl(0 0 4n 0 4.05n {vdd})
RRST rst_source rst_n 1k
XRST_LOAD rst_n 0 cparasitic c=5f

.include benches/host.sp
