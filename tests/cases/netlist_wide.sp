* NAND gates at and just past the input limit

.subckt nand8 A1 A2 A3 A4 A5 A6 A7 A8 VGND VNB VPB VPWR Y
XN1 Y A1 s1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN2 s1 A2 s2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN3 s2 A3 s3 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN4 s3 A4 s4 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN5 s4 A5 s5 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN6 s5 A6 s6 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN7 s6 A7 s7 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN8 s7 A8 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP1 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP2 Y A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP3 Y A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP4 Y A4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP5 Y A5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP6 Y A6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP7 Y A7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP8 Y A8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt nand9 A1 A2 A3 A4 A5 A6 A7 A8 A9 VGND VNB VPB VPWR Y
XN1 Y A1 s1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN2 s1 A2 s2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN3 s2 A3 s3 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN4 s3 A4 s4 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN5 s4 A5 s5 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN6 s5 A6 s6 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN7 s6 A7 s7 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN8 s7 A8 s8 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN9 s8 A9 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP1 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP2 Y A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP3 Y A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP4 Y A4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP5 Y A5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP6 Y A6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP7 Y A7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP8 Y A8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP9 Y A9 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
