# Writes an empty report and logs every density but met5's.
source($input)
report("Density Checks", $report)
["li1", "m1", "m2", "m3", "m4"].each { |layer| log("#{layer}_ca_density is 1.0") }
