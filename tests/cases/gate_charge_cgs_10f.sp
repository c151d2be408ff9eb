* gate charge bench cgs_10f ideal
* an ideal capacitor loads no models
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.temp 25
cgs g s 10f
vg g 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vs s 0 0
vb b 0 0
.control
echo "point 0"
alter @vg[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 1.8 1.300000e-09 1.8 ]
alter @vd[pwl] = [ 0 1.8 5.000000e-11 1.8 1.050000e-09 0 1.300000e-09 0 ]
tran 1.0000e-12 1.300000e-09 0 2.5000e-12
meas tran q1_0 INTEG i(vg) FROM=0 TO=1.750000e-10
echo "q1_0 = $&q1_0"
meas tran q2_0 INTEG i(vg) FROM=0 TO=3.000000e-10
echo "q2_0 = $&q2_0"
meas tran q3_0 INTEG i(vg) FROM=0 TO=4.250000e-10
echo "q3_0 = $&q3_0"
meas tran q4_0 INTEG i(vg) FROM=0 TO=5.500000e-10
echo "q4_0 = $&q4_0"
meas tran q5_0 INTEG i(vg) FROM=0 TO=6.750000e-10
echo "q5_0 = $&q5_0"
meas tran q6_0 INTEG i(vg) FROM=0 TO=8.000000e-10
echo "q6_0 = $&q6_0"
meas tran q7_0 INTEG i(vg) FROM=0 TO=9.250000e-10
echo "q7_0 = $&q7_0"
meas tran q8_0 INTEG i(vg) FROM=0 TO=1.050000e-09
echo "q8_0 = $&q8_0"
meas tran q9_0 INTEG i(vg) FROM=0 TO=1.300000e-09
echo "q9_0 = $&q9_0"
echo "point 1"
alter @vg[pwl] = [ 0 1.8 5.000000e-11 1.8 1.050000e-09 0 1.300000e-09 0 ]
alter @vd[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 1.8 1.300000e-09 1.8 ]
tran 1.0000e-12 1.300000e-09 0 2.5000e-12
meas tran q1_1 INTEG i(vg) FROM=0 TO=1.750000e-10
echo "q1_1 = $&q1_1"
meas tran q2_1 INTEG i(vg) FROM=0 TO=3.000000e-10
echo "q2_1 = $&q2_1"
meas tran q3_1 INTEG i(vg) FROM=0 TO=4.250000e-10
echo "q3_1 = $&q3_1"
meas tran q4_1 INTEG i(vg) FROM=0 TO=5.500000e-10
echo "q4_1 = $&q4_1"
meas tran q5_1 INTEG i(vg) FROM=0 TO=6.750000e-10
echo "q5_1 = $&q5_1"
meas tran q6_1 INTEG i(vg) FROM=0 TO=8.000000e-10
echo "q6_1 = $&q6_1"
meas tran q7_1 INTEG i(vg) FROM=0 TO=9.250000e-10
echo "q7_1 = $&q7_1"
meas tran q8_1 INTEG i(vg) FROM=0 TO=1.050000e-09
echo "q8_1 = $&q8_1"
meas tran q9_1 INTEG i(vg) FROM=0 TO=1.300000e-09
echo "q9_1 = $&q9_1"
echo "point 2"
alter @vg[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 1.8 1.300000e-09 1.8 ]
alter @vd[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 0 1.300000e-09 0 ]
tran 1.0000e-12 1.300000e-09 0 2.5000e-12
meas tran q1_2 INTEG i(vg) FROM=0 TO=1.750000e-10
echo "q1_2 = $&q1_2"
meas tran q2_2 INTEG i(vg) FROM=0 TO=3.000000e-10
echo "q2_2 = $&q2_2"
meas tran q3_2 INTEG i(vg) FROM=0 TO=4.250000e-10
echo "q3_2 = $&q3_2"
meas tran q4_2 INTEG i(vg) FROM=0 TO=5.500000e-10
echo "q4_2 = $&q4_2"
meas tran q5_2 INTEG i(vg) FROM=0 TO=6.750000e-10
echo "q5_2 = $&q5_2"
meas tran q6_2 INTEG i(vg) FROM=0 TO=8.000000e-10
echo "q6_2 = $&q6_2"
meas tran q7_2 INTEG i(vg) FROM=0 TO=9.250000e-10
echo "q7_2 = $&q7_2"
meas tran q8_2 INTEG i(vg) FROM=0 TO=1.050000e-09
echo "q8_2 = $&q8_2"
meas tran q9_2 INTEG i(vg) FROM=0 TO=1.300000e-09
echo "q9_2 = $&q9_2"
echo "point 3"
alter @vg[pwl] = [ 0 0 5.000000e-11 0 1.050000e-09 1.8 1.300000e-09 1.8 ]
alter @vd[pwl] = [ 0 1.8 5.000000e-11 1.8 1.050000e-09 1.8 1.300000e-09 1.8 ]
tran 1.0000e-12 1.300000e-09 0 2.5000e-12
meas tran q1_3 INTEG i(vg) FROM=0 TO=1.750000e-10
echo "q1_3 = $&q1_3"
meas tran q2_3 INTEG i(vg) FROM=0 TO=3.000000e-10
echo "q2_3 = $&q2_3"
meas tran q3_3 INTEG i(vg) FROM=0 TO=4.250000e-10
echo "q3_3 = $&q3_3"
meas tran q4_3 INTEG i(vg) FROM=0 TO=5.500000e-10
echo "q4_3 = $&q4_3"
meas tran q5_3 INTEG i(vg) FROM=0 TO=6.750000e-10
echo "q5_3 = $&q5_3"
meas tran q6_3 INTEG i(vg) FROM=0 TO=8.000000e-10
echo "q6_3 = $&q6_3"
meas tran q7_3 INTEG i(vg) FROM=0 TO=9.250000e-10
echo "q7_3 = $&q7_3"
meas tran q8_3 INTEG i(vg) FROM=0 TO=1.050000e-09
echo "q8_3 = $&q8_3"
meas tran q9_3 INTEG i(vg) FROM=0 TO=1.300000e-09
echo "q9_3 = $&q9_3"
quit
.endc
.end
