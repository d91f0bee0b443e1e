# ----------------------------------------------------------------------------
# tiny_latch.toml : hand results of the production test of tiny_latch
# ----------------------------------------------------------------------------
# Worked out by hand from tiny_latch.cdl before the harness ran it. The
# reasoning for each defect is the table of doc/study.rst, section 4.

cell          = "tiny_latch"
defect_count  = 26
detected      = 22
dc_pct        = 84.61538461538461

[detected_by_defect]
"open:nmos:GATE:VSS:gate_n"  = false
"open:pmos:GATE:VDD:gate_n"  = true
"open:nmos:D:VSS:d_n"        = true
"open:pmos:D:VDD:d_n"        = true
"open:nmos:GATE:d_n:store"   = false
"open:pmos:gate_n:d_n:store" = false
"open:nmos:store:VSS:Q"      = true
"open:pmos:store:VDD:Q"      = true
"bridge:d_n:gate_n"          = true
"bridge:d_n:store"           = true
"bridge:gate_n:store"        = true
"bridge:d_n:Q"               = true
"bridge:d_n:D"               = true
"bridge:d_n:GATE"            = true
"bridge:d_n:VDD"             = true
"bridge:d_n:VSS"             = true
"bridge:gate_n:Q"            = true
"bridge:gate_n:D"            = true
"bridge:gate_n:GATE"         = true
"bridge:gate_n:VDD"          = false
"bridge:gate_n:VSS"          = true
"bridge:store:Q"             = true
"bridge:store:D"             = true
"bridge:store:GATE"          = true
"bridge:store:VDD"           = true
"bridge:store:VSS"           = true
