.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
bout X VGND v = v(A, VGND)
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
bout Y VGND v = v(VPWR, VGND) - v(A, VGND)
.ends

* master follows D while the clock is low, slave follows the master while it is high
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
bmaster VGND master i = v(CLK, VGND) < v(VPWR, VGND) / 2 ? v(D, VGND) - v(master, VGND) : 0
cmaster master VGND 1p
rmaster master VGND 1g
bslave VGND slave i = v(CLK, VGND) > v(VPWR, VGND) / 2 ? v(master, VGND) - v(slave, VGND) : 0
cslave slave VGND 1p
rslave slave VGND 1g
bout Q VGND v = v(slave, VGND)
.ends

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
r1 r0 r1 {325 * l / 0.35 / mult}
.ends
