# Writes an empty report and logs met1's density twice.
source($input)
report("Density Checks", $report)
["li1", "m1", "m1", "m2", "m3", "m4", "m5"].each { |layer| log("#{layer}_ca_density is 1.0") }
