* rc steps where the middle point never crosses its threshold
v1 in 0 pulse(0 1 1n 10p 10p 50n 100n)
r1 in out 1k
c1 out 0 1p
.control
echo "point 0"
tran 10p 5n
meas tran m_0 when v(out)=0.5 rise=1
echo "m_0 = $&m_0"
echo "point 1"
alter c1 = 10p
tran 10p 5n
meas tran m_1 when v(out)=0.5 rise=1
echo "m_1 = $&m_1"
echo "point 2"
alter c1 = 2p
tran 10p 5n
meas tran m_2 when v(out)=0.5 rise=1
echo "m_2 = $&m_2"
quit
.endc
.end
