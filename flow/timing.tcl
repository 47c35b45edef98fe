# Worst setup and hold slack of the routed sequencer at one corner, with its extracted
# parasitics. We load one corner a session, because with both loaded the gated clock's
# latency mixes the two corners.
foreach name {TERDA_RESULTS TERDA_CORNER TERDA_LIBERTY TERDA_SDC} {
  if { ![info exists ::env($name)] } {
    puts "timing: $name is not set"
    exit 1
  }
}

read_db $::env(TERDA_RESULTS)/6_final.odb
read_liberty $::env(TERDA_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TERDA_SDC)
read_spef $::env(TERDA_RESULTS)/6_final.spef

puts "corner $::env(TERDA_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
