* Open oscillator deck for tests/test_behav.py: model/vco.va alone at a fixed VCTRL, band 8,
* AMP 7, PD released at 10 ns, 1 us. The test compiles vco.va into its folder (vco.osdi),
* sets vc and reads FB8's rising edges and FMON from behav_vco_open.txt.
.param vc = 0.9
.model vco_m spiloc_vco_va freq8=3.98e9 kvco=100e6 kvco2=-20e6
VB3 b3 0 1.8
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VA4 a4 0 0
VA3 a3 0 0
VA2 a2 0 1.8
VA1 a1 0 1.8
VA0 a0 0 1.8
VPD pd 0 PWL(0 1.8 10n 1.8 10.02n 0)
VC vc 0 {vc}
N1 vc b3 b2 b1 b0 a4 a3 a2 a1 a0 pd fb8 ampl fmon vco_m
.control
set num_threads=1
pre_osdi vco.osdi
tran 0.1n 1u
set wr_singlescale
set wr_vecnames
wrdata behav_vco_open.txt v(fb8) v(fmon) v(ampl)
.endc
.end
