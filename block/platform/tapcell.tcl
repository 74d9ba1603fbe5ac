# kw_tap_iso closes every run: at both row ends and wherever a macro cuts a row. The template's tap
# policy is "ends", so no tap is placed inside a run (every row cell ties its own wells).
cut_rows -endcap_master kw_tap_iso -halo_width_x 2 -halo_width_y 2
place_endcaps -left_edge kw_tap_iso -right_edge kw_tap_iso -prefix TAP_
