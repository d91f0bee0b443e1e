# ----------------------------------------------------------------------------
# pdn.tcl : power grid of a shade33 block
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- nets

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---------------------------------------------------------------- grid

# Metal1 rails match the slices' 0.44 um rails. TopMetal1 straps feed them
# through stacked vias and leave Metal2 to Metal5 to the router.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {24.96} \
    -offset {6.00} -extend_to_boundary

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
