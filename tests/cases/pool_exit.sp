* transistor with an unknown model
v1 a 0 1
m1 a a 0 0 nosuchmodel w=1u l=1u
r1 a 0 1k
.control
echo "point 0"
tran 1n 10n
meas tran m_0 max v(a)
echo "m_0 = $&m_0"
quit
.endc
.end
