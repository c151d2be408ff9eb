* Cards that the reader must refuse

.SUBCKT short_card A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS short_card

.SUBCKT bad_width A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0x l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS bad_width

.SUBCKT no_length A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS no_length

.SUBCKT half_finger A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1.5 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS half_finger

.SUBCKT resistor_card A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
rI1 Y VGND short 1.0
.ENDS resistor_card

.SUBCKT wrong_pininfo A VGND VNB VPB VPWR Y
*.PININFO A:O VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS wrong_pininfo

.SUBCKT loose_port A B VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS loose_port

.SUBCKT short_x A VGND VNB VPB VPWR Y
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS short_x

.SUBCKT subcell A VGND VNB VPB VPWR Y
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ENDS subcell

.SUBCKT no_ends A VGND VNB VPB VPWR Y
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
