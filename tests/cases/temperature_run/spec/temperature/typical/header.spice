* typical
* Hand-made test case of the header that signoff writes for a run, for
* tests/test_plots.py. Only the corner's include and vdd are read.
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.param vdd=1.8
