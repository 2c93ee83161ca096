preamp autozero loop gain with the sample_sub capacitors

* the bias block's current follows its corner (0.4 to 3 times typical), told apart here by the supply
.param ibias={vdd < 3.15 ? 0.4u : (vdd > 3.45 ? 3u : 1u)}

va vdda 0 {vdd}

* stands for the bias block: its 4u/4u diode at the constant-gm current, and its filter capacitor
ibias vdda vbn {ibias}
xdiode vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1
xfilter vbn 0 cap_cmim w=18u l=18u m=1

* column outputs at their reset levels, through RL at mid code
vcs cs_src 0 1.3
vcg cg_src 0 1.6
vs s_src 0 0.4
vref ref_src 0 2.4
xrcs cs_src out_cs 0 rhigh w=1u l=155u m=1 b=0
xrcg cg_src out_cg 0 rhigh w=1u l=155u m=1 b=0
xrref ref_src ref 0 rhigh w=1u l=34u m=1 b=0
rs s_src line_s 5k
ccs out_cs 0 0.8p
ccg out_cg 0 0.8p
cs line_s 0 0.8p
cref ref 0 0.2p
xsub out_cg out_cs line_s ref inp inn vdda 0 vdda 0 vdda 0 sample_sub

* first stage: its own switches sit between its gates and outputs, so they are held open and the
* loop is closed through copies of them (same sizes) from the outputs to the sampling plates
xfirst gate_p gate_n mid_p mid_n 0 vdda vbn vdda 0 preamp
xfbn_n inp vdda mid_n 0 sg13_hv_nmos w=1u l=0.45u ng=1
xfbn_p inp 0 mid_n vdda sg13_hv_pmos w=2u l=0.4u ng=1
xfbp_n inn vdda mid_p 0 sg13_hv_nmos w=1u l=0.45u ng=1
xfbp_p inn 0 mid_p vdda sg13_hv_pmos w=2u l=0.4u ng=1

* the second stage loads the first as during the autozero, its output plates held at their level
xsecond mid_p mid_n latch_p latch_n 0 vbn vdda 0 preamp_oos
xlatch latch_p latch_n 0 q qb vdda 0 latch

* a copy of the first stage keeps the gate load (Miller part included) on the sampling plates
xgate_load inp inn load_p load_n 0 vdda vbn vdda 0 preamp
xsecond_load load_p load_n load_latch_p load_latch_n 0 vbn vdda 0 preamp_oos

* break: dc through the inductors, differential ac into the gates
lbreak_p inp gate_p 1g
lbreak_n inn gate_n 1g
cinj_p gate_p inj_p 1
cinj_n gate_n inj_n 1
vinj_p inj_p 0 dc 0 ac 0.5
vinj_n inj_n 0 dc 0 ac -0.5

.control
ac dec 40 1k 1g
let loop = -(v(inp) - v(inn)) / (v(gate_p) - v(gate_n))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1
let pm_first = 180 + phase_unity
let f_unity_mhz = f_unity / 1e6
echo "pm_first = $&pm_first"
echo "f_unity_mhz = $&f_unity_mhz"

* the second stage stores its output open loop, so the first stage's loop is the only one
let pm_deg = pm_first
echo "pm_deg = $&pm_deg"
.endc
.end
