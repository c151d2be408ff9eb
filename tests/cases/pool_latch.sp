* latch with no solution after the clock edge
* Once clk is high, out = 1 when out < 0.5 and 0 otherwise, so no voltage
* satisfies the circuit and the transient cannot step past the edge.
vclk clk 0 pulse(0 1 1n 100p 100p 5n 10n)
bflip out 0 v = v(clk) > 0.5 ? (v(out) > 0.5 ? 0 : 1) : 0
rout out 0 1k
.control
echo "point 0"
tran 10p 3n
meas tran m_0 find v(out) at=2n
echo "m_0 = $&m_0"
quit
.endc
.end
