current_design quesar_ctrl
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -net_delay -late -data 1.0300
