* rlg12t__tap_1, written by the relatchgen CDL writer from cells.yaml
.SUBCKT rlg12t__tap_1 VGND VPWR
.ENDS rlg12t__tap_1
