* Hand-made test case of a run's cell netlist, for tests/test_plots.py.
* rd_cco_pair, extracted by Magic
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2
.ends
* rd_bias
.subckt rd_bias VDD VSS IBIAS VBP VBPC VBN VBNC
.ends
