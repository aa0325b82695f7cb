# Solved spreads of rlg12t__dlxtp_1, written by the relatchgen build; make views copies it to magic/records
order {}
spreads {0 0 0 0 0 0 0}
rows {N {{diff GN} {gate MN0 GATE 0.65 0.15} {diff VGND} {gate MN1 GN 0.65 0.15} {diff GP} {diff db} {gate MN2 GP 0.65 0.15} {diff s} {gate MN3 GN 0.42 0.18} {diff nx open} {gate MN4 m 0.42 0.18} {diff VGND} {gate MN5 D 0.65 0.15} {diff db} {diff m} {gate MN6 s 0.65 0.15} {diff VGND} {gate MNQ0 s 0.65 0.15} {diff Q}} P {{diff GN} {gate MP0 GATE 1.30 0.15} {diff VPWR} {gate MP1 GN 1.30 0.15} {diff GP} {diff px} {gate MP2 GP 0.42 0.18} {diff s} {gate MP3 GN 1.30 0.15} {diff db} {diff px} {gate MP4 m 0.42 0.18} {diff VPWR} {gate MP5 D 1.30 0.15} {diff db} {diff m} {gate MP6 s 1.30 0.15} {diff VPWR} {gate MPQ0 s 1.30 0.15} {diff Q}}}
