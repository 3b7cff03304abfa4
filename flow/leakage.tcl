read_liberty $::env(LEAKAGE_LIBERTY)
read_db $::env(LEAKAGE_ODB)

# CELLS WITHOUT A VIEW
# Fillers and taps have no Liberty view. Any other cell missing from the
# library would drop out of the sum, so it is named here.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  if {[get_lib_cells -quiet */[$master getName]] eq ""} {
    puts "no view [$master getName]"
  }
}
puts "cells $cells"

# LEAKAGE
report_power -format json -digits 6 > $::env(LEAKAGE_JSON)
