# Before synthesis, which would turn the gate into a plain latch and an AND
techmap -map $::env(BITCO_ROOT)/flow/clock_gate_map.v
