*------------------------------------------------------------------------------
* errhold_lat_1.cdl   Positive latch that holds the error prediction
*------------------------------------------------------------------------------

.SUBCKT errhold_lat_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* r = GATE nand s
XMN_R1  sr   GATE VGND VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMN_R2  r    s    sr   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMP_R1  r    GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_R2  r    s    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* s = GATE nand D
XMN_S1  ss   GATE VGND VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMN_S2  s    D    ss   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMP_S1  s    GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_S2  s    D    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* cross-coupled pair, hold = s nand holdb, holdb = hold nand r
XMN_Q1  sq   s    VGND VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMN_Q2  hold holdb sq   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMP_Q1  hold s    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_Q2  hold holdb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN_B1  sb   hold VGND VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMN_B2  holdb r   sb   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
XMP_B1  holdb hold VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_B2  holdb r   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* output
XMN_O   Q    holdb VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP_O   Q    holdb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
