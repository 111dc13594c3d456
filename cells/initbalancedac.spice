* InitBalanceDAC top

.subckt initbalancedac avdd dvdd vh vss iref vcal isink isrc
+ sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ src_en0 src_en1 src_en2 src_en3 src_en4 src_en5 src_en6 src_en7
+ cal_sel half_step trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp supply_ok

* control buffers on dvdd
Xbuf_sink_en0 sink_en0 vss vss dvdd dvdd sink_en0_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en1 sink_en1 vss vss dvdd dvdd sink_en1_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en2 sink_en2 vss vss dvdd dvdd sink_en2_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en3 sink_en3 vss vss dvdd dvdd sink_en3_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en4 sink_en4 vss vss dvdd dvdd sink_en4_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en5 sink_en5 vss vss dvdd dvdd sink_en5_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en6 sink_en6 vss vss dvdd dvdd sink_en6_d sky130_fd_sc_hd__buf_2
Xbuf_sink_en7 sink_en7 vss vss dvdd dvdd sink_en7_d sky130_fd_sc_hd__buf_2
Xbuf_src_en0 src_en0 vss vss dvdd dvdd src_en0_d sky130_fd_sc_hd__buf_2
Xbuf_src_en1 src_en1 vss vss dvdd dvdd src_en1_d sky130_fd_sc_hd__buf_2
Xbuf_src_en2 src_en2 vss vss dvdd dvdd src_en2_d sky130_fd_sc_hd__buf_2
Xbuf_src_en3 src_en3 vss vss dvdd dvdd src_en3_d sky130_fd_sc_hd__buf_2
Xbuf_src_en4 src_en4 vss vss dvdd dvdd src_en4_d sky130_fd_sc_hd__buf_2
Xbuf_src_en5 src_en5 vss vss dvdd dvdd src_en5_d sky130_fd_sc_hd__buf_2
Xbuf_src_en6 src_en6 vss vss dvdd dvdd src_en6_d sky130_fd_sc_hd__buf_2
Xbuf_src_en7 src_en7 vss vss dvdd dvdd src_en7_d sky130_fd_sc_hd__buf_2
Xbuf_cal_sel cal_sel vss vss dvdd dvdd cal_sel_d sky130_fd_sc_hd__buf_2
Xbuf_half_step half_step vss vss dvdd dvdd half_step_d sky130_fd_sc_hd__buf_2
Xbuf_trim0 trim0 vss vss dvdd dvdd trim0_d sky130_fd_sc_hd__buf_2
Xbuf_trim1 trim1 vss vss dvdd dvdd trim1_d sky130_fd_sc_hd__buf_2
Xbuf_trim2 trim2 vss vss dvdd dvdd trim2_d sky130_fd_sc_hd__buf_2
Xbuf_trim3 trim3 vss vss dvdd dvdd trim3_d sky130_fd_sc_hd__buf_2
Xbuf_trim4 trim4 vss vss dvdd dvdd trim4_d sky130_fd_sc_hd__buf_2
Xbuf_trim5 trim5 vss vss dvdd dvdd trim5_d sky130_fd_sc_hd__buf_2
Xbuf_cmp_clk cmp_clk vss vss dvdd dvdd cmp_clk_d sky130_fd_sc_hd__buf_2

* shifters to avdd
Xshift_sink0 dvdd avdd vss hold_avdd sink_en0_d sink_on0 sink_off0 level_shifter
Xshift_sink1 dvdd avdd vss hold_avdd sink_en1_d sink_on1 sink_off1 level_shifter
Xshift_sink2 dvdd avdd vss hold_avdd sink_en2_d sink_on2 sink_off2 level_shifter
Xshift_sink3 dvdd avdd vss hold_avdd sink_en3_d sink_on3 sink_off3 level_shifter
Xshift_sink4 dvdd avdd vss hold_avdd sink_en4_d sink_on4 sink_off4 level_shifter
Xshift_sink5 dvdd avdd vss hold_avdd sink_en5_d sink_on5 sink_off5 level_shifter
Xshift_sink6 dvdd avdd vss hold_avdd sink_en6_d sink_on6 sink_off6 level_shifter
Xshift_sink7 dvdd avdd vss hold_avdd sink_en7_d sink_on7 sink_off7 level_shifter
Xshift_sink_cal dvdd avdd vss hold_avdd cal_sel_d sink_cal sink_cal_b level_shifter
Xshift_half dvdd avdd vss hold_avdd half_step_d half_on half_off level_shifter

* shifters to vh
Xshift_src0 dvdd vh vss hold_vh src_en0_d src_on0 src_off0 level_shifter
Xshift_src1 dvdd vh vss hold_vh src_en1_d src_on1 src_off1 level_shifter
Xshift_src2 dvdd vh vss hold_vh src_en2_d src_on2 src_off2 level_shifter
Xshift_src3 dvdd vh vss hold_vh src_en3_d src_on3 src_off3 level_shifter
Xshift_src4 dvdd vh vss hold_vh src_en4_d src_on4 src_off4 level_shifter
Xshift_src5 dvdd vh vss hold_vh src_en5_d src_on5 src_off5 level_shifter
Xshift_src6 dvdd vh vss hold_vh src_en6_d src_on6 src_off6 level_shifter
Xshift_src7 dvdd vh vss hold_vh src_en7_d src_on7 src_off7 level_shifter
Xshift_src_cal dvdd vh vss hold_vh cal_sel_d src_cal src_cal_b level_shifter
Xshift_trim0 dvdd vh vss hold_vh trim0_d trim_hi0 trim_lo0 level_shifter
Xshift_trim1 dvdd vh vss hold_vh trim1_d trim_hi1 trim_lo1 level_shifter
Xshift_trim2 dvdd vh vss hold_vh trim2_d trim_hi2 trim_lo2 level_shifter
Xshift_trim3 dvdd vh vss hold_vh trim3_d trim_hi3 trim_lo3 level_shifter
Xshift_trim4 dvdd vh vss hold_vh trim4_d trim_hi4 trim_lo4 level_shifter
Xshift_trim5 dvdd vh vss hold_vh trim5_d trim_hi5 trim_lo5 level_shifter

* supplies, reference and sensor
Xmonitor avdd vh dvdd vss hold_avdd hold_vh supply_ok supply_monitor
Xreference avdd vh vss vss_sense iref trim_hi0 trim_hi1 trim_hi2 trim_hi3 trim_hi4 trim_hi5 trim_lo0 trim_lo1 trim_lo2 trim_lo3 trim_lo4 trim_lo5 vref_sink vref_source pbias nbias ihalf reference
Xsensor avdd dvdd vss cal vcal cmp_clk_d half_on ihalf cmp pbias cal_sensor

* arrays
Xsink avdd vss vss_sense vref_sink pbias sink_on0 sink_on1 sink_on2 sink_on3 sink_on4 sink_on5 sink_on6 sink_on7 sink_off0 sink_off1 sink_off2 sink_off3 sink_off4 sink_off5 sink_off6 sink_off7 sink_cal sink_cal_b isink cal hold_vh sink_array
Xsource vh vss vref_source nbias src_on0 src_on1 src_on2 src_on3 src_on4 src_on5 src_on6 src_on7 src_off0 src_off1 src_off2 src_off3 src_off4 src_off5 src_off6 src_off7 src_cal src_cal_b isrc cal source_array

.ends initbalancedac
