# Before synthesis, which would merge the gate into the logic around it
techmap -map $::env(BITCO_ROOT)/flow/clock_gate_map.v
