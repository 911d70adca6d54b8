# a later design-wide derate replaces the late clock derate with 2%
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late -clock 1.0200
