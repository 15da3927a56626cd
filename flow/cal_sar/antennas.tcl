read_db $::env(RESULTS_DIR)/6_final.odb
puts "result antenna_nets [check_antennas -verbose]"
