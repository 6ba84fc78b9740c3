*------------------------------------------------------------------------------
* etf.spice : bench model of the electrothermal filter
*------------------------------------------------------------------------------
* The thermal path is one RC whose time constant gives the fundamental a lag
* of lag (deg). The thermopile gain is set so that the typical heater power
* gives 2 mV of fundamental at every phase; other corners scale with power.
* The typical heater power (3.034 mW with the switch on) is from an operating
* point of rd_heater with this heater at the typical corner.
.subckt etf_bench VDDH HEAT INP INN noisy=1
+ lag=40 heat_power_typ=3.034e-3

.param thermal_r = 1e3
.param half_turn = 3.141592654
.param thermal_tau = {tan(lag*half_turn/180)/(2*half_turn*80e3)}
.param emf_gain = {2e-3/((2/half_turn)*heat_power_typ*thermal_r*cos(lag*half_turn/180))}

* heater
VHS   VDDH  HTOP  0
XRH   HTOP  HEAT  sky130_fd_pr__res_generic_po  w=2  l=41.5          $ 1 kohm at 48.2 ohm/sq

* thermal RC driven by heater power
BPWR  0     TEMP  I = {v(htop,heat)*i(vhs)}
RTH   TEMP  0     {thermal_r}
CTH   TEMP  0     {thermal_tau/thermal_r}

* thermopile, 2 x 10 kohm at 0.3 V common mode
VCM   CM    0     0.3
EP    EMFP  CM    TEMP  0  {0.5*emf_gain}
EN    EMFN  CM    TEMP  0  {-0.5*emf_gain}
RSP   EMFP  INP   10k  noisy={noisy}
RSN   EMFN  INN   10k  noisy={noisy}
.ends
