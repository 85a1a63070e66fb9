* Capture of a DICE latch with D moved before its closing edge, by its own measure lines
{header}
.include {netlist}

* Both copies of CLK share one node and close at 3 ns, and CLKB, which gates nothing, is tied low.
vvdd vdd 0 {{vdd}}
vclk clk 0 pwl(0 0 0.5n 0 {{0.5n+{clock_ramp}}} {{vdd}} 3n {{vdd}} {{3n+{clock_ramp}}} 0)
vd d 0 pwl(0 {start} {edge} {start} {{{edge}+{data_ramp}}} {end})
xlatch d clk 0 clk 0 q vdd 0 {cell}
cload q 0 2f

.tran 1p 6n
.meas tran dq trig v(d) val={{vdd/2}} {direction}=1 targ v(q) val={{vdd/2}} {direction}=1
.meas tran after find v(q) at=6n
.end
