read_db $env(ODB)
puts "figure antenna_nets [check_antennas]"

# logic cells only, without fill and taps
set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
puts "figure cells $cells"
puts "figure cell_area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]"
