* Loop bench supplies and reference

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vhold hold 0 0

* reference current with 100 MOhm source impedance
Iref 0 iref dc 10u
Rref_source iref 0 100meg

* controls through kit buffers and shifters; trim at 32
.include control_path.inc
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {dvdd}
Xtrim0 dvdd vh hold trim_low t0 tb0 control_path
Xtrim1 dvdd vh hold trim_low t1 tb1 control_path
Xtrim2 dvdd vh hold trim_low t2 tb2 control_path
Xtrim3 dvdd vh hold trim_low t3 tb3 control_path
Xtrim4 dvdd vh hold trim_low t4 tb4 control_path
Xtrim5 dvdd vh hold trim_high t5 tb5 control_path

* reference at trim 32
Xreference avdd vh 0 vss_sense iref t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vref_sink vref_source pbias nbias ihalf reference

* electrode return
Vreturn electrode_return 0 2.25
