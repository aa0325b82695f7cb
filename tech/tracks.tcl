# Routing tracks, as in sky130hd

# Put li1 on the site columns and met1 on the cell tracks
make_tracks li1 -x_offset $::template::column_offset -x_pitch $::template::site_width \
    -y_offset $::template::track_offset -y_pitch $::template::track_pitch
make_tracks met1 -x_offset $::template::track_offset -x_pitch $::template::track_pitch \
    -y_offset $::template::track_offset -y_pitch $::template::track_pitch

# Upper layers
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
