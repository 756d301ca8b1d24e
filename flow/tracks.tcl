# wakeseq: routing tracks (MAKE_TRACKS in flow/config.mk), in place of the platform's make_tracks.tcl. Tracks on
# the cells' own grid: the site is 0.48 um wide and the row 3.78 um (9 x 0.42) high, so every routing layer gets
# vertical tracks every 0.48 um and horizontal tracks every 0.42 um, where the platform's mix of 0.48, 0.42 and
# 3.48 um pitches misses the cells' grid on alternate layers (the router then took twice as long). The top metals
# carry only the power grid and keep the platform's tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
