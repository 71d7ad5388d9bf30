*------------------------------------------------------------------------------
* canary_dff_1.cdl   Conventional canary flip-flop
*------------------------------------------------------------------------------

.SUBCKT canary_dff_1 CLK D VGND VNB VPB VPWR ERR_PRE Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I ERR_PRE:O Q:O

* clock buffer, clkb = !CLK, clkbb = CLK
* Two fingers in each stage, because the phases drive six latch gates
* each and about 16 um of met1 across the cell.
XMN_CK1  clkb  CLK   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_CK1B clkb  CLK   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_CK1  clkb  CLK   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_CK1B clkb  CLK   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_CK2  clkbb clkb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_CK2B clkbb clkb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_CK2  clkbb clkb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_CK2B clkbb clkb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* data input, db = !D
* Two fingers, because db crosses the shadow and the comparator on met1
* to the master.
XMN_DI  db    D     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_DIB db    D     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_DI  db    D     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_DIB db    D     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* master latch, open while CLK is low, mn = !D
XMN_MT  mn    clkb  db   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MT  mn    clkbb db   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* The master inverter has two fingers, because at the clock edge mq drives
* 6 um of met1 and the slave pass gate against the slave's feedback.
XMN_MI  mq    mn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_MIB mq    mn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MI  mq    mn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_MIB mq    mn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_MF1 mfn   mq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_MF2 mn    clkbb mfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MF1 mfp   mq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_MF2 mn    clkb  mfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* slave latch, open while CLK is high, sn = D
XMN_ST  sn    clkbb mq   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_ST  sn    clkb  mq   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* The slave inverter has two fingers, because sq drives the 0.52/0.84 um
* output inverter and the slave feedback.
XMN_SI  sq    sn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_SIB sq    sn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_SI  sq    sn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_SIB sq    sn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_SF1 sfn   sq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_SF2 sn    clkb  sfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_SF1 sfp   sq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_SF2 sn    clkbb sfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* output
XMN_Q   Q     sq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP_Q   Q     sq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* delay element, two stacked inverters and a plain one, dd = !D
* Minimum devices at the logic channel length, stacked in the first two
* stages, so that the delay slows with the carry logic it guards over
* process, supply and temperature.
* The last stage is a plain inverter, because with two stacked PMOS there
* the delay of a falling D after extraction was far above about 250 ps.
* The PMOS of stages two and three are 0.52 um, so that a rising D is
* delayed nearly as long as a falling one.
XMN_E1A e1n   D     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_E1B d1    D     e1n  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E1A e1p   D     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_E1B d1    D     e1p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_E2A e2n   d1    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_E2B d2    d1    e2n  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E2A e2p   d1    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XMP_E2B d2    d1    e2p  VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XMN_E3  dd    d2    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E3  dd    d2    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15

* shadow latch, open while CLK is low, hn = !D delayed
XMN_HT  hn    clkb  dd   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HT  hn    clkbb dd   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_HI  hq    hn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HI  hq    hn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_HF1 hfn   hq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_HF2 hn    clkbb hfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HF1 hfp   hq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_HF2 hn    clkb  hfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* comparator, xn = !(mq & hn | mn & hq) is high while the latches agree
XMN_X1  xa    mq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X2  xn    hn    xa   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X3  xb    mn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X4  xn    hq    xb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_X1  xp    mq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X2  xp    hn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X3  xn    mn    xp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X4  xn    hq    xp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_E   ERR_PRE xn  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E   ERR_PRE xn  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
