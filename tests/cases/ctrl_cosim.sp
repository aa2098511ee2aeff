Bitco controller in d_cosim: one self-test frame

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vvddd vddd 0 1.8
vvss vss 0 0

* STIMULUS
vclk clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
vrst_n rst_n 0 pwl(0 0 22n 0 22.1n 1.8)
vpgood pgood 0 1.8
vpd_req pd_req 0 1.8
vrst_req rst_req 0 0
vsel_req1 sel_req1 0 0
vsel_req0 sel_req0 0 0
vst_start st_start 0 pwl(0 0 57n 0 57.1n 1.8 82n 1.8 82.1n 0)

* st_start opens the stopped clock at 57.1 ns, in clk's high phase, and the test is accepted at the
* third gated edge (75 ns). Stands in for the latch: it goes high on the decision after cmp_en
* rises (455 ns) and low on the decision at the third edge after the step (505 ns), as a crossing
* 25 ns after the step edge would give, so the expected frame is count 3 and pass 1.
vcmp cmp 0 pwl(0 0 455.5n 0 455.6n 1.8 505.5n 1.8 505.6n 0)

* CONTROLLER
aadc [clk rst_n pgood pd_req rst_req sel_req1 sel_req0 st_start cmp]
+ [clk_d rst_n_d pgood_d pd_req_d rst_req_d sel_req1_d sel_req0_d st_start_d cmp_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* ngspice lowercases this path and does not expand environment variables in it, so the deck
* runs from the project root after build/ctrl.vvp is compiled. A missing file is only a warning.
actrl [clk_d rst_n_d pgood_d pd_req_d rst_req_d sel_req1_d sel_req0_d st_start_d cmp_d]
+ [pd_d rst_cf_d sel1_d sel0_d cmp_en_d st_sdo_d st_frame_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/ctrl.vvp"] delay=10p

adac [pd_d rst_cf_d sel1_d sel0_d cmp_en_d st_sdo_d st_frame_d]
+ [pd_a rst_cf_a sel1_a sel0_a cmp_en_a st_sdo_a st_frame_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbpd pd_a vss vss vddd vddd pd sky130_fd_sc_hd__buf_2
xbrst_cf rst_cf_a vss vss vddd vddd rst_cf sky130_fd_sc_hd__buf_2
xbsel1 sel1_a vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbsel0 sel0_a vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
xbcmp_en cmp_en_a vss vss vddd vddd cmp_en sky130_fd_sc_hd__buf_2
xbst_sdo st_sdo_a vss vss vddd vddd st_sdo sky130_fd_sc_hd__buf_2
xbst_frame st_frame_a vss vss vddd vddd st_frame sky130_fd_sc_hd__buf_2

cpd pd 0 5f
crst_cf rst_cf 0 5f
csel1 sel1 0 5f
csel0 sel0 0 5f
ccmp_en cmp_en 0 5f
cst_sdo st_sdo 0 5f
cst_frame st_frame 0 5f

.control
set num_threads=1
save clk pd rst_cf sel1 sel0 cmp_en st_sdo st_frame
tran 20p 1000n

* RESET VALUES
* A controller that failed to load leaves every output low, and this catches it.
let reset_mismatches = 0
foreach node pd rst_cf sel0
  let level = -1
  meas tran level find v($node) at=2n
  if level lt 1.5
    let reset_mismatches = reset_mismatches + 1
  end
end
foreach node sel1 cmp_en st_sdo st_frame
  let level = -1
  meas tran level find v($node) at=2n
  if level gt 0.3 | level lt -0.1
    let reset_mismatches = reset_mismatches + 1
  end
end

* STEP EDGE AND FRAME
let preset_edge = -1
let step_edge = -1
let frame_rise = -1
let frame_fall = -1
meas tran preset_edge when v(sel1)=0.9 rise=1
meas tran step_edge when v(sel0)=0.9 rise=1 td=$&preset_edge
meas tran frame_rise when v(st_frame)=0.9 rise=1
meas tran frame_fall when v(st_frame)=0.9 fall=1

if preset_edge lt 0 | step_edge lt 0 | frame_rise lt 0 | frame_fall lt 0
  echo "no frame"
  let word = -2
else
  let word = 0
  let bit_index = 0
  while bit_index lt 9
    let bit_time = frame_rise + 5n + bit_index * 10n
    let bit_level = -1
    meas tran bit_level find v(st_sdo) at=$&bit_time
    let word = 2 * word + (bit_level gt 0.9)
    let bit_index = bit_index + 1
  end
end

let frame_count = floor(word / 2)
let frame_pass = word - 2 * frame_count
let frame_clocks = (frame_fall - frame_rise) / 10n
let frame_start = (frame_rise - step_edge) / 10n
let preset_clocks = (step_edge - preset_edge) / 10n
echo "reset_mismatches = $&reset_mismatches"
echo "preset_clocks = $&preset_clocks"
echo "frame_start_clock = $&frame_start"
echo "frame_clocks = $&frame_clocks"
echo "frame_count = $&frame_count"
echo "frame_pass = $&frame_pass"
.endc

.end
