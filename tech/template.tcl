# relatchgen 12-track template

namespace eval ::template {
    variable name          rlg12t
    variable prefix        rlg12t__
    variable technology    sky130A

    # cell frame
    variable site_name     unit12t
    variable site_width    0.46
    variable track_pitch   0.34
    variable track_count   12
    variable cell_height   4.08

    # pin grid: site columns and track crossings
    variable column_offset 0.23
    variable track_offset  0.17

    # Make every signal pin reach past the li1 of a via on a track crossing
    # by this much in both row orientations, so that the router's contact
    # never lands flush with the pin edge
    variable pin_spare     0.04
    variable pin_width     0.26

    # met1 rails, centred on the bottom (VGND) and top (VPWR) cell edges
    variable rail_width    0.48

    # n-well and implant boundary, full cell width
    variable well_boundary 2.04

    # Carry the n-well past both side edges and the top edge, as the kit
    # does, so that a cell at a row end or beside an empty site still
    # encloses its p-diffusion by 0.18 um (diff/tap.8)
    variable nwell_overhang 0.19

    # devices
    variable nmos_model    sky130_fd_pr__nfet_01v8
    variable pmos_model    sky130_fd_pr__pfet_01v8_hvt
    variable nmos_type     scnmos
    variable pmos_type     scpmoshvt

    # Keep every device at 0.42 um or wider. Magic extracts a narrower
    # scnmos as sky130_fd_pr__special_nfet_01v8, which has no model at
    # L = 0.50 um and is another device class in LVS.
    variable min_width     0.42

    # Channel lengths: switching devices, and every keeper or feedback device.
    # The feedback length study gave the narrowest setup and hold window with
    # three sigma of mismatch at ss for 0.18 um (166 ps, against 196 ps at
    # 0.50 um), because the spread barely shrinks with a longer feedback device
    # while the latch regenerates more slowly.
    variable length        0.15
    variable keeper_length 0.18

    # unit finger of drive X: the kit inv_1 NMOS width, PMOS at 2:1
    variable unit_nmos     0.65
    variable unit_pmos     1.30

    # tap cell width, in sites
    variable tap_sites     1
}
