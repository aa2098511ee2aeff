bitco input offset, held in unity feedback by the Cf reset
.include spice/bitco_amp.spice
.include spice/bitco.spice
.include benches/common.spice
.include benches/idle.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vpd pd_s 0 0

.control
set num_threads=1
op
let vos_mv = 1000 * (v(outp) - v(outn))
let vocm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.9)
print vos_mv vocm_error_mv
.endc
.end
