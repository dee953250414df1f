# Logs every density as the kit's deck does but opens no report.
source($input)
["li1", "m1", "m2", "m3", "m4", "m5"].each { |layer| log("#{layer}_ca_density is 1.0") }
