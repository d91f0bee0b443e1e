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

# ---------------------------------------------------------------- strikes
# Worked out by hand before the harness struck the tiny latch. The strike charge is
# twice the larger critical charge of the store, found by the harness; by
# hand that is about 2 x 6 fF x 1.6 V, near 20 fC. Reasoning in doc/study.rst,
# section 9.

[strike]
struck_nets            = ["d_n", "gate_n", "store"]
fault_count            = 6
defect_free_sev_pct    = 33.333333333333336
lost_unstruck          = 0
escape_count           = 4
ptvf_pct               = 33.333333333333336
area_um2               = 31.0464
defect_density_per_cm2 = 1.0
sev_eff_pct            = 33.333333333333336
differing_at_2ns       = 0

[strike.upsetting_faults]
"none"                       = ["store:positive", "store:negative"]
"open:nmos:GATE:VSS:gate_n"  = ["store:positive", "store:negative"]
"open:nmos:GATE:d_n:store"   = ["store:positive", "store:negative"]
"open:pmos:gate_n:d_n:store" = ["store:positive", "store:negative"]
"bridge:gate_n:VDD"          = ["store:positive", "store:negative"]
