* Switch-level cases

* Y floats with A=0 B=1 and fights with A=1 B=0
.subckt float_pair A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Inverter whose input is a floating internal net
.subckt float_gate A VGND VNB VPB VPWR Y Z
X0 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Two cross-coupled inverters form a loop of stages
.subckt latch_loop VGND VNB VPB VPWR Q QN
X0 Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 QN Q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 QN Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Inverter on A beside a pin B whose device is shorted to ground, so Y does not depend on B
.subckt unused_pin A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
