* spiloc_vco_core -- 4 GHz PMOS-only LC oscillator core of SPILOC (SKY130, 1.8 V)
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner              VSS  ground
*   TP TN  tank nodes (inout), 0 V DC through the coil centre tap, swing about +-1 V each
*   VCTRL  tuning input (analog in), 0.4 .. 1.4 V; frequency RISES with VCTRL. It feeds the
*          varactors through two RC sections (1 kohm, 0.25 pF each; 0.86 pF in all at tt)
*   VB_VAR varactor gate bias (analog in), about 0.9 V from spiloc_bias; this cell's ladder
*          VDD -> VB_VAR pushes about 9 uA INTO it (the bias cell must sink it)
*   AMP4..AMP0  header current code (1.8 V CMOS in, MSB first), 1 = segment on
*   BAND3..BAND0 capacitor bank code (1.8 V CMOS in, MSB first), 1 = cap in = lower frequency
*   PD     power down (1.8 V CMOS in), 1 = header fully off (no current in the core)
*
* Topology: cross-coupled pfet_01v8 pair, drains on the tank, common source VS fed by a
* binary PMOS header (base segment + AMP[4:0]); nfet_01v8 varactors AC-coupled through MIM,
* gates biased through res_high_po from VB_VAR, (VDD + VB_VAR)/2 and VDD (staggered slices),
* source and drain on VCV, fed from VCTRL through two RC sections (review L2); bank of
* identical 48.6 fF unit MIM cells (1/2/4/8 a side), each
* switched by an nfet_01v8 to VSS whose drain, when off, is held at VB_VAR through res_high_po.
* No n+ diffusion on TP/TN: only pfet p+ drains (nwell at VDD) and MIM plates touch the tank.
*
* Junction areas (review L7): every device has ad/as/pd/ps from its drawn fingers. Diffusion length
* 0.29 um for an inner diffusion shared by two fingers, 0.58 um at a row's ends. A row of m unit
* fingers (m > 1: pair, header segments, varactor slices) puts its drains on the inner diffusions
* (m even: m/2 inner drain strips, source m/2 - 1 inner and 2 ends; m odd: each side (m-1)/2 inner
* and one end), given per unit; a single device of minimum length and w >= 2 um is folded into
* nf = 2 with its drain inner, and a finger wider than 6 um is split (bank switch: nf = 4 of 6 um,
* drains inner); longer devices keep their unit finger. Area = finger width x diffusion length
* summed over the strips; perimeter = the gate edges (w) plus the strips' other sides (0.58 um an
* inner strip, finger width + 1.16 um an end strip).
*
* MEASURED (schematic with junctions and the local VCTRL filter; bench osc, `signoff sim
* signoff/spiloc.toml osc --corner X`, run 2026-12-22: the one fixture of benches/spiloc_fit.py with
* real spiloc_div_cml and spiloc_outbuf on the tank, the bias's operating point held by ideal
* sources, the detector a 15 fF stand-in, the core on its own supply; AMP the trim's kept code
* (benches/spiloc_trim.py with its 2.5 % rule); f read 4..7 ns after a kick):
*                          tt            ss            ff
*   cover (GHz)            3.609..4.384  3.377..4.147  3.853..4.628  (limits <= 3.9, >= 4.1)
*   band 8, VCTRL 0.9 V    3.929 GHz     3.694 GHz     4.173 GHz
*   span band 8            99 MHz        89 MHz        108 MHz
*   KVCO band 8 at 0.9 V   112 MHz/V     104 MHz/V     121 MHz/V
*   step/span (max)        0.468         0.520         0.422     (limit 0.62)
*   overlap_frac (min)     0.55          0.49          0.59      (limit >= 0.333)
*   AMP kept               3             5             0
*   amplitude TP, band 8   0.95 V        0.80 V        1.10 V    (single-ended peak)
*   core current / power   7.15 / 12.9   6.64 / 11.4   7.78 / 14.7 mA / mW (band 8, 0.9 V)
*   d ln a / d ln I        0.72..0.80    0.71..0.93    0.69..0.81  (every code's step; at the kept
*                                                                   code 0.79, 0.86, 0.72: current-limited)
*   stress_v               2.36 V        2.15 V        2.56 V    (stretch limit 1.95: MISSED)
*   fwd_bias_v             0.06 V        0.08 V        0.04 V    (bank drains dip below VSS)
* Spare at the binding ends: 47 MHz above 4.1 GHz at ss and 47 MHz below 3.9 GHz at ff. 4.0 GHz at
*   tt lies in band 6 near VCTRL 0.73 V and in band 7 near 1.18 V: with the ss and ff ends held
*   equal it sits half a band above band 7-8 at 0.9 V (the corners move the tank -5.5 % and +6.7 %).
* tt band 8 over VCTRL (0.4-0.6-0.8-0.9-1.0-1.2-1.4 V): 3.8755 3.8946 3.9177 3.9292 3.9402 3.9594
*   3.9745 GHz.
* VCTRL input (deck benches/cells/vco_core_vctrl_ac.sp, run 2026-12-22; band 8, AMP 7, VCTRL 0.9 V,
*   tank at rest): C 0.863 pF tt (0.920 ss, 0.809 ff) at 1 kHz, 0.830 pF at 10 MHz (tt), behind
*   R_loc1 + R_loc2 (1 kohm each, res_high_po_1p41 l=3.2); Re Y = Im Y at 134 MHz tt (107 ss,
*   168 ff).
* 2f0 ripple (deck benches/cells/vco_core_vctrl_ripple.sp, run 2026-12-22; band 8, AMP 7, VCTRL held
*   through spiloc_lf; peak-to-peak 7..8 ns): at VCTRL 3.2 mV tt, 1.5 mV ss, 6.0 mV ff (limit 10);
*   at VCV 185 / 125 / 258 mV.
* Not run since the junctions were added: start-up at ss band 15 VCTRL 0.4 V, PD current, supply
*   pushing, phase noise, Monte Carlo, extraction. The 6 mW core budget is NOT met at any code.
.subckt spiloc_vco_core VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD

*** cross-coupled pair
XMP1 TP TN VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 ad=0.58 as=0.6887 pd=4.29 ps=4.5944 $ 128 um: gm/Id near 13 so code 0 starts at ss 125 C, band 15 (Rp_eff about 300 ohm); nwell at VDD so no p+ drain forward-biases
XMP2 TN TP VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 ad=0.58 as=0.6887 pd=4.29 ps=4.5944 $ mirror of XMP1

*** fixed tank capacitance: centres the bands between the ss and ff ends (top plate on the tank, bottom plate on VSS)
XCFP TP VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35 $ 760 fF: with every junction (L7) in, leaves equal spare above 4.1 GHz at ss and below 3.9 GHz at ff (osc bench)
XCFN TN VSS sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35 $ mirror of XCFP

*** header DAC (gates low = segment on); L 0.3 for lower flicker than minimum length
XMHB VS HGB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=24 ad=0.58 as=0.725 pd=4.29 ps=4.6958 $ base segment, 96 um: AMP 0 alone holds about 0.69 V a side at ss, band 8 (osc bench trim)
XMH0 VS HG0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=1 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ AMP0 LSB unit
XMH1 VS HG1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=2 ad=0.58 as=2.32 pd=4.29 ps=9.16 $ AMP1 2 units
XMH2 VS HG2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 ad=0.58 as=1.45 pd=4.29 ps=6.725 $ AMP2 4 units
XMH3 VS HG3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 ad=0.58 as=1.015 pd=4.29 ps=5.5075 $ AMP3 8 units
XMH4 VS HG4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=16 ad=0.58 as=0.7975 pd=4.29 ps=4.8987 $ AMP4 16 units

*** header gate logic: HGk = NAND(AMPk, PDB); HGB = PD buffered
XMPD1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum inverter PD -> PDB, drives five NAND inputs
XMPD2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ 2x nfet width for equal edges
XMBN HGB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drives base header gate, about 20 fF
XMBP HGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ pulls the base gate to VDD in power-down
XMN0A HG0 AMP0 X0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair, 1 um: header gate is at most 16 units (about 60 fF)
XMN0B X0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMP0A HG0 AMP0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMP0B HG0 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up: PD=1 forces segment off
XMN1A HG1 AMP1 X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMN1B X1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMP1A HG1 AMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMP1B HG1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMN2A HG2 AMP2 X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMN2B X2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMP2A HG2 AMP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMP2B HG2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMN3A HG3 AMP3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMN3B X3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMP3A HG3 AMP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMP3B HG3 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMN4A HG4 AMP4 X4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMN4B X4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 series pair
XMP4A HG4 AMP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up
XMP4B HG4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND2 pull-up

*** varactor gate bias: slice 1 at VB_VAR, slice 2 at (VDD + VB_VAR)/2 from a two-resistor ladder,
*** slice 3 at VDD. Staggered so that the three C-V steps, smeared by the tank swing on the gates,
*** overlap across VCTRL 0.4 .. 1.4 V; slice 3 is the largest because the body effect at high
*** VCTRL pushes its step up. Ladder current (VDD - VB_VAR)/100 kohm = 9 uA into VB_VAR; off in PD.
XMLS VLT HGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ ladder switch, off in power-down; Ron about 1.5 kohm against 100 kohm (VBV2 13 mV low)
XRL2 VLT VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half: 9 uA into VB_VAR at tt
XRL1 VBV2 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half

*** varactor slices, side P (gates GP1..3) and side N (GN1..3); MIM bottom plate on the tank
XCVP1 GP1 TP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF coupling, 4x slice 1's inverted gate cap
XCVP2 GP2 TP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF coupling, 8x slice 2's gate cap
XCVP3 GP3 TP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 812 fF coupling, 6x slice 3's gate cap: full swing on its gate widens its step
XCVN1 GN1 TN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ mirror of XCVP1
XCVN2 GN2 TN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ mirror of XCVP2
XCVN3 GN3 TN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ mirror of XCVP3
XMVP1 VCV GP1 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4 ad=0.464 as=1.16 pd=3.49 ps=5.525 $ slice 1 (gate VB_VAR), 6.4 um2: tunes the low end of VCTRL; L 0.5 for channel Q above 30 at 4 GHz
XMVP2 VCV GP2 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=2 ad=0.464 as=1.856 pd=3.49 ps=7.56 $ slice 2 (gate 1.35 V), 3.2 um2: fills the middle
XMVP3 VCV GP3 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=10 ad=0.464 as=0.7424 pd=3.49 ps=4.304 $ slice 3 (gate VDD), 16 um2: tunes the high end; sized with 1, 2 for KVCO 85..115 MHz/V
XMVN1 VCV GN1 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4 ad=0.464 as=1.16 pd=3.49 ps=5.525 $ mirror of XMVP1
XMVN2 VCV GN2 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=2 ad=0.464 as=1.856 pd=3.49 ps=7.56 $ mirror of XMVP2
XMVN3 VCV GN3 VCV VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=10 ad=0.464 as=0.7424 pd=3.49 ps=4.304 $ mirror of XMVP3
*** local VCTRL filter (review L2): the varactor channels' charge is even in the gate swing, so the two
*** sides add a 2f0 (8 GHz) current at their shared source/drain VCV; two RC sections keep it off VCTRL
XRLOC1 VCTRL VCF VSS sky130_fd_pr__res_high_po_1p41 l=3.2 $ R_loc1 1 kohm: first of two RC sections, which cost the loop less phase than one 2 kohm section and filter 8 GHz 5x more
XCLOC1 VCF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ C_loc1 0.25 pF: 80 ohm at 8 GHz against R_loc1; C_loc1 + C_loc2 keep the core's load on VCTRL at the one-section 0.86 pF
XRLOC2 VCF VCV VSS sky130_fd_pr__res_high_po_1p41 l=3.2 $ R_loc2 1 kohm: second section, into the varactors' node; no DC current flows in either
XCLOC2 VCV VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ C_loc2 0.25 pF: with the varactors' 0.37 pF takes the 2f0 current at VCV
XRVP1 GP1 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm: loads the tank by under 1 %, settles in 20 ns
XRVP2 GP2 VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVP3 GP3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN1 GN1 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN2 GN2 VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN3 GN3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1

*** band bank: unit = 48.6 fF MIM (4.93 x 4.93 um incl. edge) + nfet switch 24 um (Ron 31 ohm, Q 20 at 4 GHz);
*** unit sized for step/span under 0.62 at every corner (osc bench: 0.47 tt, 0.52 ss with MIM +11.5 %)
XCBP0 DP0 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=1 $ BAND0: 1 unit
XCBP1 DP1 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=2 $ BAND1: 2 units
XCBP2 DP2 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=4 $ BAND2: 4 units
XCBP3 DP3 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=8 $ BAND3: 8 units
XCBN0 DN0 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=1 $ mirror
XCBN1 DN1 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=2 $ mirror
XCBN2 DN2 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=4 $ mirror
XCBN3 DN3 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=8 $ mirror
XMSP0 DP0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ unit switch 24 um as 4 fingers, drains inner: Ron 31 ohm (Q 20 with 48.6 fF); its off drain junction lowers the step
XMSP1 DP1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=2 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ 2 units
XMSP2 DP2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=4 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ 4 units
XMSP3 DP3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=8 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ 8 units
XMSN0 DN0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ mirror
XMSN1 DN1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=2 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ mirror
XMSN2 DN2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=4 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ mirror
XMSN3 DN3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=8 nf=4 ad=3.48 as=8.7 pd=25.16 ps=38.9 $ mirror
XRBP0 DP0 BL0 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm drain bias: off drain sits at VB_VAR and swings about +-0.85 A, so it stays near or above 0 V
XRBP1 DP1 BL1 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBP2 DP2 BL2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBP3 DP3 BL3 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN0 DN0 BL0 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN1 DN1 BL1 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN2 DN2 BL2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN3 DN3 BL3 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0

*** band drivers: BANDk -> BBk (inverted) -> BDk (switch gates); bias line BLk = VB_VAR when off, 0 when on
XMB0N BB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB0P BB0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD0N BD0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drives 2 x 24 um of switch gate
XMD0P BD0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 2 x 24 um of switch gate
XMU0 VB_VAR BB0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ passes VB_VAR onto the bias line when off; carries leakage only
XML0 BL0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ grounds the bias line when on, so no current through the drain resistors
XMB1N BB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB1P BB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD1N BD1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 4 x 24 um of switch gate
XMD1P BD1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 4 x 24 um of switch gate
XMU1 VB_VAR BB1 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML1 BL1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0
XMB2N BB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB2P BB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD2N BD2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 8 x 24 um of switch gate
XMD2P BD2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 8 x 24 um of switch gate
XMU2 VB_VAR BB2 BL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML2 BL2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0
XMB3N BB3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB3P BB3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD3N BD3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 16 x 24 um of switch gate (slower edge is harmless)
XMD3P BD3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 16 x 24 um of switch gate
XMU3 VB_VAR BB3 BL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML3 BL3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0

.ends spiloc_vco_core
