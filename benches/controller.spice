* CONTROLLER IN CO-SIMULATION
* Requests, the IP's pgood and cmp enter through adc_bridge; the outputs leave through dac_bridge with
* real edges and reach the analog through kit buffers on vddd. Bridge and co-simulation delays default
* to 1 ns, so set.
aadc [clk rst_n pgood pd_req rst_req sel_req1 sel_req0 st_start cmp]
+ [clk_d rst_n_d pgood_d pd_req_d rst_req_d sel_req1_d sel_req0_d st_start_d cmp_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
actrl [clk_d rst_n_d pgood_d pd_req_d rst_req_d sel_req1_d sel_req0_d st_start_d cmp_d]
+ [pd_d rst_cf_d sel1_d sel0_d cmp_en_d st_sdo_d st_frame_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=10p
adac [pd_d rst_cf_d sel1_d sel0_d cmp_en_d st_sdo_d st_frame_d]
+ [pd_a rst_cf_a sel1_a sel0_a cmp_en_a st_sdo_a st_frame_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p
xbpd pd_a 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst rst_cf_a 0 0 vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 sel1_a 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 sel0_a 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xben cmp_en_a 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2
xbsdo st_sdo_a 0 0 vddd vddd st_sdo sky130_fd_sc_hd__buf_2
xbframe st_frame_a 0 0 vddd vddd st_frame sky130_fd_sc_hd__buf_2

* DEVICE
xdut vdda vddd 0 iref vcm vinp vinn vrefp vrefn outp outn pd rst_cf sel1 sel0 clk cmp_en cmp pgood bitco
cloadp outp 0 2p
cloadn outn 0 2p
