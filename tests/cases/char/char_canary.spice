* char_canary, written for the characteriser tests
*------------------------------------------------------------------------------
* char_canary.spice   Canary flip-flop with a short delay element
*------------------------------------------------------------------------------

.subckt char_canary CLK D VGND VNB VPB VPWR ERR_PRE Q

* clock buffer, clkb = !CLK, clkbb = CLK
XMN_CK1 clkb  CLK   VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_CK1 clkb  CLK   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_CK2 clkbb clkb  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_CK2 clkbb clkb  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* data input, db = !D
XMN_DI  db    D     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_DI  db    D     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master latch, open while CLK is low, mn = !D
XMN_MT  mn    clkb  db   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MT  mn    clkbb db   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_MI  mq    mn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MI  mq    mn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_MF1 mfn   mq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_MF2 mn    clkbb mfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_MF1 mfp   mq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_MF2 mn    clkb  mfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave latch, open while CLK is high, sn = D
XMN_ST  sn    clkbb mq   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_ST  sn    clkb  mq   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_SI  sq    sn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_SI  sq    sn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_SF1 sfn   sq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_SF2 sn    clkb  sfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_SF1 sfp   sq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_SF2 sn    clkbb sfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* output
XMN_Q   Q     sq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.52 l=0.15
XMP_Q   Q     sq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15

* delay element, four minimum inverters, dd = D
XMN_E1  d1    D     VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E1  d1    D     VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_E2  d2    d1    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E2  d2    d1    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_E3  d3    d2    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E3  d3    d2    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_E4  dd    d3    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E4  dd    d3    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* shadow latch, open while CLK is low, hn = D delayed
XMN_HT  hn    clkb  dd   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HT  hn    clkbb dd   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_HI  hq    hn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HI  hq    hn    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_HF1 hfn   hq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_HF2 hn    clkbb hfn  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_HF1 hfp   hq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_HF2 hn    clkb  hfp  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* comparator, xn = !(mq & hq | mn & hn) is high while the latches agree
XMN_X1  xa    mq    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X2  xn    hq    xa   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X3  xb    mn    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMN_X4  xn    hn    xb   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_X1  xp    mq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X2  xp    hq    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X3  xn    mn    xp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP_X4  xn    hn    xp   VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN_E   ERR_PRE xn  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
XMP_E   ERR_PRE xn  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends char_canary
