* Upset bench of a cell, its unhardened reference and the kit's flip-flop and latch

* clock at 100 MHz, first rising edge at 2 ns
.param slew=100p period=10n first=2n

* supply
vvdd vdd 0 {vdd}

* clock and its ideal complement
vclk clk 0 pulse(0 {vdd} {first-slew/2} {slew} {slew} {period/2-slew} {period})
vclkb clkb 0 pulse({vdd} 0 {first-slew/2} {slew} {slew} {period/2-slew} {period})

* struck cells with their data, loads, strikes and measures, written by belas.bench.upset for each run
.include strikes.sp

* Stop as the second rising edge begins, after the last judgement.
.tran 100p {first+period-slew/2}

.end
