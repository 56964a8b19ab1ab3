# The detailed router searches every pin's access points again, and each search
# costs as much CPU time as a routing pass here, so global routing works from
# the pin shapes and the search runs once.
proc pin_access { args } {
  puts "pin access left to the detailed router"
}
