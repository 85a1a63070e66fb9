* belas_tap_20 load on the CLK and CLKB spines
.param slew=100p start=1n stop=2n

xtap clk clkb vdd vss belas_tap_20
vvdd vdd 0 {vdd}
vvss vss 0 0

* move both spines at once, as the clock driver does
vclk clk 0 pwl(0 0 {start} 0 {start+slew} {vdd})
vclkb clkb 0 pwl(0 {vdd} {start} {vdd} {start+slew} 0)

.tran 1p {stop}
.meas tran q_clk integ i(vclk) from={start/2} to={stop}
.meas tran q_clkb integ i(vclkb) from={start/2} to={stop}
.meas tran clk_cap_ff param='abs(q_clk)/vdd*1e15'
.meas tran clkb_cap_ff param='abs(q_clkb)/vdd*1e15'
.end
