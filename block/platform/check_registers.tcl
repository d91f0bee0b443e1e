# ----------------------------------------------------------------------------
# check_registers.tcl : stop on registers with an asynchronous set or reset
# ----------------------------------------------------------------------------

# The latch pair of cells_register.v has no set or reset pin, and the flow's
# dfflegalize would stop later on such a register with a message that names
# only a Yosys cell type. The processes are converted on a copy of the design,
# which is then dropped, so the flow goes on with the design as it was read.
design -push-copy
yosys proc
set asynchronous [tee -q -s result.string select -list \
    {t:$adff*} {t:$dffsr*} {%u} {t:$aldff*} {%u} {%co:+[Q]} {w:*} {%i}]
design -pop

if { [string trim $asynchronous] ne "" } {
  set names [join [lsort [split [string trim $asynchronous] "\n"]] ", "]
  error "shade33 platform: register $names has an asynchronous set or reset,\
which the library cannot build until it has a resettable latch; write the\
reset as a synchronous one"
}
