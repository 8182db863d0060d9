# OpenSTA leakage of one-instance designs, one report_power a set of static input levels
#   LIBERTY=build/lib/tt_025C_1v80.lib PLAN=plan.txt sta -no_init -no_splash -exit sta/power.tcl
# Each plan line is either "design FILE MODULE CLOCK" or "levels KEY PIN DUTY ...".

if {[catch {read_liberty $::env(LIBERTY)} message]} {
  puts "Error: $message"
  exit 1
}
set plan [open $::env(PLAN)]
set lines [split [read $plan] "\n"]
close $plan

# the debug print gives the duty that OpenSTA puts on each when, IQ included
sta::set_debug power 2
foreach line $lines {
  if {[string trim $line] eq ""} {
    continue
  }
  set words [split [string trim $line]]
  switch -- [lindex $words 0] {
    design {
      lassign $words kind file module clock
      read_verilog $file
      link_design $module
      create_clock -name clock -period 10 [get_ports $clock]
      puts "gileak design $module"
    }
    levels {
      puts "gileak levels [lindex $words 1]"
      foreach {pin duty} [lrange $words 2 end] {
        set_power_activity -input_ports [get_ports $pin] -activity 0 -duty $duty
      }
      report_power -digits 8
    }
    default {
      puts "Error: plan line '$line' cannot be read"
      exit 1
    }
  }
}
exit 0
