* start_trim_step: the amplitude trim's first step after a START, on the drawn core: the first
* SAMPLE on the START's edge, and after spiloc_seq's wait AMP_DROP.
* Run from the project's root, after make extract (it reads the core's merged extraction):
*   python3 benches/cells/run_cell_decks.py --corner tt benches/cells/start_trim_step.sp
* Fixture: the core's merged extraction (build/layout/spiloc_vco_core_merged.spice) with its coil,
* spiloc_bias and spiloc_ampdet, joined as cells/spiloc_top.spice joins them; the first divider
* and the output buffer lumped a side as their load at the corner (benches/spiloc_fit.py's
* TAP_LOADS, from benches/cells/tap_load.sp; the corner told by coil_l: 1.0 tt, 1.03 ss, 0.97 ff);
* the other IB pins into 30 kohm; BAND 8; VCTRL = VPRE (an ideal follower of spiloc_bias's VPRE);
* DETCLK (CLK) 62.5 MHz, rising edges at 8 + 16 k ns (125 MHz REF). The core starts from its
* operating point at the trim's kept code K (bench osc on the extraction, ci-8ea3: 10 tt, 11 ss, 11 ff), its
* header settled there, the tank kicked at 10 ps. E_k is the k-th rising edge after the START's
* edge E_0 = 72 ns; spiloc_seq's timing, from AMP's change at E_0 (K -> 0):
*   SAMPLE requested at E_W, high from E_W + 8 ns to E_(W+4) + 8 ns (changed on falling edges),
*   AMP 0 -> 1 at E_(W+5), the detector's decision at E_(W+32), taken by the sequencer (RISING
*   read here) 0.5 ns before E_(W+33), the 28th edge after the step.
*   old_*  W = 0: the first SAMPLE requested on the START's edge (spiloc_seq without AMP_DROP)
*   new_*  W = AMP_DROP = 64: the first SAMPLE waits 64 cycles (spiloc_seq)
* Printed for each: peak_kept_v (tank peak a side before the START), peak_samp_v (at the end of
* SAMPLE, what the hold takes), peak_read_v (at the decision), rising (V on RISING as read: above
* VDD/2 = 1, the trim goes on; below = 0, the trim stops and keeps AMP 0), and for the new timing
* peak_200_v, peak_400_v (200 and 400 ns after the START) and tau_ns, the amplitude's settling time
* constant from the rms over 2 ns at 200 and 400 ns and at the end of SAMPLE.
* A peak is a quarter of the differential peak-to-peak over the 2 ns (8 cycles) before the time.
* Trap, 5 ps fixed step (50 a 4 GHz cycle).
* Runs of 2026-12-25 (python3 benches/cells/run_cell_decks.py --corner tt|ff, the two corners side
* by side, on the merged extraction of the core whose bank units are sized by bit, as in ci-8ea3):
*                       peak_kept  peak_200  peak_400  peak_samp  peak_read  rising  tau_ns
*   tt, K 10  old       0.823                          0.739      0.611      0
*             new       0.823      0.651     0.599     0.578      0.602      1       157
*   ff, K 11  old       1.014                          0.891      0.742      0
*             new       1.014      0.780     0.726     0.711      0.735      1       122
* (V a side.) Old: the hold takes the tank 8 to 72 ns after the fall, 28 % (tt) and 25 % (ff)
* above AMP 0's amplitude, and AMP 1's amplitude stays under it: the trim keeps AMP 0. New: the
* fall from K to AMP 0 is 30 % at both corners; the hold takes AMP 0's amplitude and AMP 1 adds
* 4.2 % (tt) and 3.4 % (ff): RISING 1, the trim goes on. (On the earlier core, commit 83d48f5's
* extraction, with K 9 at tt: the same decisions, the fall 27 % / 30 %, tau 162 / 143 ns.) Not run at ss.
.include build/layout/spiloc_vco_core_merged.spice
.include cells/spiloc_coil.spice
.include cells/spiloc_bias.spice
.include cells/spiloc_ampdet.spice
.param kept = {coil_l < 0.99 ? 11 : coil_l > 1.01 ? 11 : 10}
.param k1 = {floor(kept / 2) - 2 * floor(kept / 4)}
.param k0 = {kept - 2 * floor(kept / 2)}
.param cdiv = {coil_l < 0.99 ? 14.75e-15 : coil_l > 1.01 ? 16.65e-15 : 15.70e-15}
.param rdiv = {coil_l < 0.99 ? 27.78e3 : coil_l > 1.01 ? 27.13e3 : 27.78e3}
.param cbuf = {coil_l < 0.99 ? 8.95e-15 : coil_l > 1.01 ? 12.47e-15 : 10.61e-15}
.param rbuf = {coil_l < 0.99 ? 319.5e3 : coil_l > 1.01 ? 281.5e3 : 305.7e3}
* the first SAMPLE's wait W (cycles) and the times it sets (ns); the second run sets w = 64
.param w = 0
.param te = 72
.param tsr = {te + 16 * w + 8}
.param tsf = {te + 16 * w + 72}
.param tstep = {te + 16 * w + 80}
VDD VDD 0 {vdd}
VPD PD 0 0
xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias
RIBCP IB_CP 0 30k
RIBC1 IB_CML1 0 30k
RIBC2 IB_CML2 0 30k
RIBBF IB_BUF 0 30k
EVC VCTRL 0 VPRE 0 1
VB3 BAND3 0 {vdd}
VB2 BAND2 0 0
VB1 BAND1 0 0
VB0 BAND0 0 0
* AMP: K until the START's edge, 0, then 1 at the step (bits 4 and 2 are 0 and bit 3 is 1 in 9..11)
VA4 AMP4 0 0
VA3 AMP3 0 PWL(0 {vdd} {te * 1n} {vdd} {te * 1n + 50p} 0)
VA2 AMP2 0 0
VA1 AMP1 0 PWL(0 {k1 * vdd} {te * 1n} {k1 * vdd} {te * 1n + 50p} 0)
VA0 AMP0 0 PWL(0 {k0 * vdd} {te * 1n} {k0 * vdd} {te * 1n + 50p} 0 {tstep * 1n} 0 {tstep * 1n + 50p} {vdd})
VS SAMPLE 0 PWL(0 0 {tsr * 1n} 0 {tsr * 1n + 50p} {vdd} {tsf * 1n} {vdd} {tsf * 1n + 50p} 0)
VCLK CLK 0 PULSE(0 {vdd} 8n 50p 50p 7.95n 16n)
xvco VDD 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD spiloc_vco_core
xcoil TP TN 0 spiloc_coil
xdet VDD 0 TP TN CLK SAMPLE RISING IB_DET spiloc_ampdet
CDVP TP 0 {cdiv}
CDVN TN 0 {cdiv}
RDVP TP 0 {rdiv}
RDVN TN 0 {rdiv}
CBFP TP 0 {cbuf}
CBFN TN 0 {cbuf}
RBFP TP 0 {rbuf}
RBFN TN 0 {rbuf}
IKICK 0 TP PULSE(0 1m 10p 10p 10p 50p 1)
.options method=trap klu
.control
set num_threads=1
* ---- old timing: SAMPLE requested on the START's edge
tran 5p 600n 0 5p
let vh = v(vdd)[0] / 2
let vd = v(tp) - v(tn)
meas tran pk0 pp vd from=70n to=72n
meas tran pks pp vd from=142n to=144n
meas tran pkr pp vd from=582n to=584n
meas tran rs find v(rising) at=599.5n
let old_peak_kept_v = pk0 / 4
let old_peak_samp_v = pks / 4
let old_peak_read_v = pkr / 4
let old_rising = rs gt vh
print old_peak_kept_v old_peak_samp_v old_peak_read_v old_rising
* ---- new timing: the first SAMPLE waits 64 cycles
alterparam w = 64
reset
tran 5p 1624n 0 5p
let vh2 = v(vdd)[0] / 2
let vd2 = v(tp) - v(tn)
meas tran pk0n pp vd2 from=70n to=72n
meas tran pk2n pp vd2 from=270n to=272n
meas tran pk4n pp vd2 from=470n to=472n
meas tran pksn pp vd2 from=1166n to=1168n
meas tran pkrn pp vd2 from=1606n to=1608n
meas tran rsn find v(rising) at=1623.5n
meas tran r2n rms vd2 from=270n to=272n
meas tran r4n rms vd2 from=470n to=472n
meas tran rsfn rms vd2 from=1166n to=1168n
let new_peak_kept_v = pk0n / 4
let new_peak_200_v = pk2n / 4
let new_peak_400_v = pk4n / 4
let new_peak_samp_v = pksn / 4
let new_peak_read_v = pkrn / 4
let new_rising = rsn gt vh2
let new_tau_ns = 200 / ln((r2n - rsfn) / (r4n - rsfn))
print new_peak_kept_v new_peak_200_v new_peak_400_v new_peak_samp_v new_peak_read_v new_rising new_tau_ns
.endc
