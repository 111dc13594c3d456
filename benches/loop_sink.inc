* Loop bench sink array with its controls and electrode

* sink code and select through kit buffers and shifters to avdd
Vsink_code sink_code 0 {dvdd}
Vsink_cal sink_cal 0 0
Xsink_path0 dvdd avdd hold sink_code sink_en0 sink_en_b0 control_path
Xsink_path1 dvdd avdd hold sink_code sink_en1 sink_en_b1 control_path
Xsink_path2 dvdd avdd hold sink_code sink_en2 sink_en_b2 control_path
Xsink_path3 dvdd avdd hold sink_code sink_en3 sink_en_b3 control_path
Xsink_path4 dvdd avdd hold sink_code sink_en4 sink_en_b4 control_path
Xsink_path5 dvdd avdd hold sink_code sink_en5 sink_en_b5 control_path
Xsink_path6 dvdd avdd hold sink_code sink_en6 sink_en_b6 control_path
Xsink_path7 dvdd avdd hold sink_code sink_en7 sink_en_b7 control_path
Xsink_path_cal dvdd avdd hold sink_cal sink_cal_sel sink_cal_sel_b control_path

* array
Xsink avdd 0 vss_sense vref_sink pbias sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ sink_en_b0 sink_en_b1 sink_en_b2 sink_en_b3 sink_en_b4 sink_en_b5 sink_en_b6 sink_en_b7
+ sink_cal_sel sink_cal_sel_b isink cal hold sink_array

* Electrode model at each output. The inductor holds Cdl at its return for the
* operating point, as at the start of a pulse, and is open at every analysed frequency.
Rsink_series isink sink_double_layer 400
Csink_double_layer sink_double_layer electrode_return 1u
Rsink_charge_transfer sink_double_layer electrode_return 1meg
Lsink_hold sink_double_layer electrode_return 1e6
