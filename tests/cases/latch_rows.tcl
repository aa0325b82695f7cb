# Rows of a D latch of the dlxtp_1 form for the router

# GATE inverter pair, D inverter into the transmission gate, forward and
# output inverters on the storage node s, and the clocked feedback of
# keeper devices back onto s
set unit_n {0.65 0.15}
set unit_p {1.30 0.15}
set keeper {0.42 0.18}
set latch_rows [list \
    N [list {diff GN} [list gate MN0 GATE {*}$unit_n] {diff VGND} [list gate MN1 GN {*}$unit_n] {diff GP} \
        {diff VGND} [list gate MN2 D {*}$unit_n] {diff db} [list gate MN3 GP {*}$unit_n cut] {diff s} \
        {diff Q} [list gate MN4 s {*}$unit_n] {diff VGND} [list gate MN5 s {*}$unit_n] {diff m} \
        {diff VGND} [list gate MN6 m {*}$keeper] {diff nx open} [list gate MN7 GN {*}$keeper cut] {diff s}] \
    P [list {diff GN} [list gate MP0 GATE {*}$unit_p] {diff VPWR} [list gate MP1 GN {*}$unit_p] {diff GP} \
        {diff VPWR} [list gate MP2 D {*}$unit_p] {diff db} [list gate MP3 GN {*}$unit_p cut] {diff s} \
        {diff Q} [list gate MP4 s {*}$unit_p] {diff VPWR} [list gate MP5 s {*}$unit_p] {diff m} \
        {diff VPWR} [list gate MP6 m {*}$keeper] {diff px open} [list gate MP7 GP {*}$keeper cut] {diff s}]]
set latch_ports {{D input} {GATE input} {Q output}}
