# ==============================================================================================
# probe_short.tcl                              Routed probe with two buffers drawn on one site
# ==============================================================================================

read_db $::env(PROBE_ODB)

# out_r moved onto out_q after routing, so that their pins and wires short
set keep  [[ord::get_db_block] findInst out_q]
set moved [[ord::get_db_block] findInst out_r]
$moved setLocation {*}[$keep getLocation]

write_db $::env(PROBE_SHORT_ODB)
