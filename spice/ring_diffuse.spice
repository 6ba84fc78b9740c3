*------------------------------------------------------------------------------
* ring_diffuse.spice : top level of the ETF phase readout
*------------------------------------------------------------------------------
.subckt ring_diffuse VDD VDDH VSS IBIAS INP INN CLK_HEAT HEAT REF0 REF45 RST_N HOLD
+ BIT SWAP STROBE WORD0 WORD1 WORD2 WORD3 WORD4 WORD5

* bias and transconductor
XBIAS   VDD VSS IBIAS VBP VBPC VBN VBNC                  rd_bias
XGM     VDD VSS INP INN VBP VBPC VBN VBNC VCTL OUTP OUTN  rd_gm

* demodulator and oscillators
XDEMOD  VDD VSS REF0 REF45 SEL SWAP OUTP OUTN IA IB      rd_demod
XCCO    VDD VSS IA IB OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2  rd_cco_pair

* centre-current loop
XCMFB   VDD VSS IA IB VBP VBPC VBN VCTL                  rd_cmfb

* heater driver
XHEAT   VDDH VSS CLK_HEAT HEAT                           rd_heater

* conversion control
XCTL    VDD VSS CLK_HEAT REF45 OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2 RST_N HOLD
+       SEL SWAP BIT WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 STROBE  rd_control_io
.ends
