* two sources in parallel
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
echo "point 0"
tran 1n 10n
meas tran m_0 max v(a)
echo "m_0 = $&m_0"
quit
.endc
.end
