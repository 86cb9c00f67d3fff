current_design quesar_ctrl
set_timing_derate -early 0.9500
