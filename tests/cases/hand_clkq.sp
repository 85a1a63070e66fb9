* Clk-Q of belas_tgff_1 at one point of its delay table, by its own measure lines
{header}
.include {netlist}

* 0.06 ns between 20 % and 80 % is a 100 ps ramp from 0 to 100 %
.param ramp=100p

vvdd vdd 0 {{vdd}}
vclk clk 0 pwl(0 0 0.5n 0 {{0.5n+ramp}} {{vdd}} 1.5n {{vdd}} {{1.5n+ramp}} 0 3.5n 0 {{3.5n+ramp}} {{vdd}})
vclkb clkb 0 pwl(0 {{vdd}} 0.5n {{vdd}} {{0.5n+ramp}} 0 1.5n 0 {{1.5n+ramp}} {{vdd}} 3.5n {{vdd}} {{3.5n+ramp}} 0)
vd d 0 pwl(0 {start} 2n {start} {{2n+ramp}} {end})
xdut d clk clkb q vdd 0 belas_tgff_1
cload q 0 10f

.tran 1p 5n
.meas tran before find v(q) at=3.4n
.meas tran clkq trig v(clk) val={{vdd/2}} td=3n rise=1 targ v(q) val={{vdd/2}} td=3n {direction}=1
.end
