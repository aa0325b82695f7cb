* rlg12t__dlclkp_4, written by the relatchgen CDL writer from cells.yaml
.SUBCKT rlg12t__dlclkp_4 CLK GATE GCLK VGND VNB VPB VPWR
XMNC0 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC3 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC0 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPC1 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPC2 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPC3 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNCP0 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPCP0 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNG0 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNG1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPG0 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPG1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNT0 s ckn gn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT0 s ckp gn VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNF0 m s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPF0 m s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNK1 s ckp nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNK0 nx m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPK1 s ckn px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMPK0 px m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNE0 en s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPE0 en s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNA0 nb CLK na0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB0 na0 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 nb CLK na1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 na1 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 nb CLK na2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB2 na2 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA3 nb CLK na3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB3 na3 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPA1 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPA2 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPA3 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPB0 nb en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNO0 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO1 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO2 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNO3 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO0 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO1 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO2 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO3 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO4 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO5 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO6 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMPO7 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
.ENDS rlg12t__dlclkp_4
