* rc step
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
echo "point 0"
tran 10p 5n
meas tran m_0 when v(out)=0.5 rise=1
echo "m_0 = $&m_0"
quit
.endc
.end
