* hd inv_8 driving hd nand3_1 A, B and C high, a second inv_8 on the same net, 5 fF at the output
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12
.temp 25

* supply and input: 100 ps from 20 to 80 % is a 166.67 ps full swing after a 20 ps lead
vpwr vpwr 0 1.8
vin n_a 0 pwl(0 0 20p 0 186.6667p 1.8 5.866667n 1.8)

* the path, ports in the order A VGND VNB VPB VPWR Y and A B C VGND VNB VPB VPWR Y
xu1 n_a 0 0 vpwr vpwr n_n1 sky130_fd_sc_hd__inv_8
xu2 n_n1 vpwr vpwr 0 0 vpwr vpwr n_y sky130_fd_sc_hd__nand3_1

* the other fanout pin of n1 and the output load
xfu3_a n_n1 0 0 vpwr vpwr nc_fu3_a_y sky130_fd_sc_hd__inv_8
cload_n_y n_y 0 5f

.control
echo "point 0"
tran 0.29333p 586.6667p 0 1.46667p
meas tran s0_0 TRIG v(n_a) VAL=0.9 RISE=1 TARG v(n_n1) VAL=0.9 FALL=1
echo "s0_0 = $&s0_0"
meas tran s1_0 TRIG v(n_n1) VAL=0.9 FALL=1 TARG v(n_y) VAL=0.9 RISE=1
echo "s1_0 = $&s1_0"
meas tran d_0 TRIG v(n_a) VAL=0.9 RISE=1 TARG v(n_y) VAL=0.9 RISE=1
echo "d_0 = $&d_0"
quit
.endc
.end
