# an output equal to another (i_d0 and cq0, q_d0 and ci0) is driven through a
# buffer from its twin's net; removing it would put two ports on one net
foreach inst [[ord::get_db_block] getInsts] {
  if {![string match *buf* [[$inst getMaster] getName]]} {
    continue
  }
  set ports 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] eq "SIGNAL" && [llength [$net getBTerms]] > 0} {
      incr ports
    }
  }
  if {$ports == 2} {
    set_dont_touch [$inst getName]
  }
}
