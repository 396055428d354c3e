# ------------------------------------------------------------------
# cut_rows.tcl : rows cut under the lanes and their halo
# ------------------------------------------------------------------

cut_rows -halo_width_x $::env(BQ_LANE_HALO) -halo_width_y $::env(BQ_LANE_HALO)
