# ----------------------------------------------------------------------------
# make_tracks.tcl : routing tracks on the shade33 slice pitch
# ----------------------------------------------------------------------------

# Every pin's Via1 landing sits at x = 0.24 + k x 0.48 um inside a slice and
# rows start on a whole pitch, so the vertical routing layers share that
# offset. Horizontal layers keep the kit's 0.42 um pitch, eleven to a row.
make_tracks Metal1    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00
