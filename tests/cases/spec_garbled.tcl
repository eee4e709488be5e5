# A specification file with an unclosed brace
set vocm_fraction 0.5
set roles {
    pair {device sg13_hv_pmos l {0.5 1.0} gm_id {8 12}
