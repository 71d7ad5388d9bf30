*------------------------------------------------------------------------------
* errcol4_1.cdl   Four-input OR of error predictions
*------------------------------------------------------------------------------

.SUBCKT errcol4_1 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O

* n1 = A nor B
XMN_A  n1  A  VGND VNB sky130_fd_pr__nfet_01v8    w=0.52 l=0.15
XMN_B  n1  B  VGND VNB sky130_fd_pr__nfet_01v8    w=0.52 l=0.15
XMP_A  n1  A  sa   VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_B  sa  B  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* n2 = C nor D
XMN_C  n2  C  VGND VNB sky130_fd_pr__nfet_01v8    w=0.52 l=0.15
XMN_D  n2  D  VGND VNB sky130_fd_pr__nfet_01v8    w=0.52 l=0.15
XMP_C  sc  C  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_D  n2  D  sc   VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* X = n1 nand n2
XMN_1  VGND n1 sx  VNB sky130_fd_pr__nfet_01v8    w=0.50 l=0.15
XMN_2  sx   n2 X   VNB sky130_fd_pr__nfet_01v8    w=0.50 l=0.15
XMP_1  X    n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_2  X    n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
