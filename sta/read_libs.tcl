# OpenSTA read of one Liberty file, from the Tcl variable liberty or from LIBERTY
#   LIBERTY=build/lib/tt_025C_1v80.lib sta -no_init -no_splash -exit sta/read_libs.tcl

if {![info exists liberty]} {
  if {![info exists ::env(LIBERTY)]} {
    puts "Error: no Liberty file given; set liberty or LIBERTY"
    exit 1
  }
  set liberty $::env(LIBERTY)
}

if {[catch {read_liberty $liberty} message]} {
  puts $message
  exit 1
}

# library and cells read
foreach library [get_libs *] {
  set name [get_name $library]
  set cells [lmap cell [get_lib_cells -quiet $name/*] {get_name $cell}]
  puts "library $name cells [llength $cells]: [join $cells { }]"
}
exit 0
