# ----------------------------------------------------------------------------
# check_registers.tcl : stop on registers that a latch pair cannot build
# ----------------------------------------------------------------------------

# The latch pair of cells_register.v has no set or reset pin and no initial
# value, and the flow's dfflegalize would stop later on such a register with
# a message that names only a Yosys cell type. The processes are converted on
# a copy of the design, which is then dropped, so the flow goes on with the
# design as it was read.
design -push-copy
yosys proc
set asynchronous [tee -q -s result.string select -list \
    {t:$adff*} {t:$dffsr*} {%u} {t:$aldff*} {%u} {%co:+[Q]} {w:*} {%i}]
set initialised [tee -q -s result.string select -list {a:init} {w:*} {%i}]
design -pop

proc registers { selected } {
  return [join [lsort [split [string trim $selected] "\n"]] ", "]
}

if { [string trim $asynchronous] ne "" } {
  error "shade33 platform: register [registers $asynchronous] has an asynchronous set\
or reset, which the library cannot build until it has a resettable latch; write the\
reset as a synchronous one"
}
if { [string trim $initialised] ne "" } {
  error "shade33 platform: register [registers $initialised] has an initial value,\
which a latch pair does not take at power-up; set it with a synchronous reset"
}
