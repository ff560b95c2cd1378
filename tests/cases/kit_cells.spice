* two hand-written cells in the kit's form, the second with a continued line
.subckt cell_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell_inv A VGND VNB VPB VPWR Y
* one transistor each way
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=2.5 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
