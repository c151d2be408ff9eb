* rc step with values that are not numbers
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
echo "point 0"
tran 10p 5n
echo "m_0 = abc"
echo "point 1"
echo "m_1 = nan"
quit
.endc
.end
