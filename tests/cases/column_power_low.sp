* Power per bit of an 8-bit column with every D held low, by its own measure lines
{header}
.include {netlist}

* 500 MHz clock, ramps of 100 ps from 0 to 100 %, rising from t = 0
vvdd vdd 0 {{vdd}}
vck ck 0 pulse(0 {{vdd}} 0 100p 100p 900p 2n)

* D0 to D7 on ground, and Q0 to Q7 left open because they never switch
xcol 0 0 0 0 0 0 0 0 ck q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 {cell}

.tran 10p 12n

* charge from the supply over cycles 3 to 6
.meas tran q_vdd integ i(vvdd) from=4n to=12n

* charge from CK while it rises or stays high in the same cycles, as a CMOS driver would draw it
.meas tran q_ck3 integ i(vck) from=4n to=5n
.meas tran q_ck4 integ i(vck) from=6n to=7n
.meas tran q_ck5 integ i(vck) from=8n to=9n
.meas tran q_ck6 integ i(vck) from=10n to=11n

.meas tran p_low_uw param='-{vdd_value} * (q_vdd + q_ck3 + q_ck4 + q_ck5 + q_ck6) / 8e-9 / 8 * 1e6'
.end
