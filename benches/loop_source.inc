* Loop bench source array with its controls and electrode

* source code and select through kit buffers and shifters to vh
Vsource_code source_code 0 {dvdd}
Vsource_cal source_cal 0 0
Xsource_path0 dvdd vh hold source_code source_en0 source_en_b0 control_path
Xsource_path1 dvdd vh hold source_code source_en1 source_en_b1 control_path
Xsource_path2 dvdd vh hold source_code source_en2 source_en_b2 control_path
Xsource_path3 dvdd vh hold source_code source_en3 source_en_b3 control_path
Xsource_path4 dvdd vh hold source_code source_en4 source_en_b4 control_path
Xsource_path5 dvdd vh hold source_code source_en5 source_en_b5 control_path
Xsource_path6 dvdd vh hold source_code source_en6 source_en_b6 control_path
Xsource_path7 dvdd vh hold source_code source_en7 source_en_b7 control_path
Xsource_path_cal dvdd vh hold source_cal source_cal_sel source_cal_sel_b control_path

* array
Xsource vh 0 vref_source nbias source_en0 source_en1 source_en2 source_en3 source_en4 source_en5 source_en6 source_en7
+ source_en_b0 source_en_b1 source_en_b2 source_en_b3 source_en_b4 source_en_b5 source_en_b6 source_en_b7
+ source_cal_sel source_cal_sel_b isrc cal source_array

* Electrode model at each output. The inductor holds Cdl at its return for the
* operating point, as at the start of a pulse, and is open at every analysed frequency.
Rsource_series isrc source_double_layer 400
Csource_double_layer source_double_layer electrode_return 1u
Rsource_charge_transfer source_double_layer electrode_return 1meg
Lsource_hold source_double_layer electrode_return 1e6
