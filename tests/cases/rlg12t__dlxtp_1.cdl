* rlg12t__dlxtp_1, written by the relatchgen CDL writer from cells.yaml
.SUBCKT rlg12t__dlxtp_1 D GATE Q VGND VNB VPB VPWR
XMNC0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNC1 GP GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC1 GP GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNT s GP db VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT s GN db VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNF m s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPF m s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
XMNK1 s GN nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMNK0 nx m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPK1 s GP px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMPK0 px m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNQ0 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQ0 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.30 l=0.15
.ENDS rlg12t__dlxtp_1
