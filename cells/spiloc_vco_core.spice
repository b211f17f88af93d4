* spiloc_vco_core -- 4 GHz PMOS-only LC oscillator core of SPILOC (SKY130, 1.8 V)
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner              VSS  ground
*   TP TN  tank nodes (inout), 0 V DC through the coil centre tap, swing about +-1 V each
*   VCTRL  tuning input (analog in), 0.4 .. 1.4 V; frequency RISES with VCTRL
*   VB_VAR varactor gate bias (analog in), about 0.9 V from spiloc_bias; this cell's ladder
*          VDD -> VB_VAR pushes about 9 uA INTO it (the bias cell must sink it)
*   AMP4..AMP0  header current code (1.8 V CMOS in, MSB first), 1 = segment on
*   BAND3..BAND0 capacitor bank code (1.8 V CMOS in, MSB first), 1 = cap in = lower frequency
*   PD     power down (1.8 V CMOS in), 1 = header fully off (no current in the core)
*
* Topology: cross-coupled pfet_01v8 pair, drains on the tank, common source VS fed by a
* binary PMOS header (base segment + AMP[4:0]); nfet_01v8 varactors AC-coupled through MIM,
* gates biased through res_high_po from VB_VAR, (VDD + VB_VAR)/2 and VDD (staggered slices),
* VCTRL on source and drain; bank of identical 48.6 fF unit MIM cells (1/2/4/8 a side), each
* switched by an nfet_01v8 to VSS whose drain, when off, is held at VB_VAR through res_high_po.
* No n+ diffusion on TP/TN: only pfet p+ drains (nwell at VDD) and MIM plates touch the tank.
*
* MEASURED (ngspice-45, /tmp/hdr headers; benches/osc.py run by hand with SIGNOFF_* set, decks and
* logs in /tmp/h_vco/bench_<corner>/, outputs /tmp/h_vco/bench_<corner>.out; real spiloc_div_cml
* and spiloc_outbuf on the tank, VB_VAR and IB from a spiloc_bias .op, ampdet a 15 fF stand-in;
* AMP 8; f from 4..7 ns after a kick; measured BEFORE the PD ladder switch XMLS was added):
*                          tt            ss            ff
*   cover (GHz)            3.598..4.428  3.371..4.199  3.836..4.663
*   band 8, VCTRL 0.9 V    3.934 GHz     3.705 GHz     4.172 GHz
*   band 0 / 15 (0.4..1.4) 4.308..4.428 / 3.598..3.677 GHz at tt
*   span band 8            94 MHz        88 MHz        99 MHz
*   KVCO band 8 at 0.9 V   107 MHz/V     102 MHz/V     108 MHz/V
*   step/span (max)        0.537         0.581         0.504     (limit 0.62)
*   overlap_frac (min)     0.48          0.44          0.51      (limit >= 0.333)
*   amplitude TP, band 8   1.06 V        0.86 V        1.30 V    (single-ended peak)
*   core power, band 8     14.8 mW       12.3 mW       18.1 mW
*   stress_v               2.58 V        2.29 V        2.94 V    (stretch limit 1.95: MISSED)
*   fwd_bias_v             0.15 V        0.09 V        0.25 V    (bank drains dip below VSS)
* tt band 8 KVCO over VCTRL (0.4-0.6-0.8-0.9-1.0-1.2-1.4 V: 3.8829 3.9013 3.9228 3.9337 3.9441
*   3.9624 3.9772 GHz): 92, 108, 109, 104, 92, 74 MHz/V between the points.
* AMP sweep, tt band 8, 0.9 V (/tmp/h_vco/amp_tt_final.txt, 10 ns runs): AMP 0: 0.88 V, 6.5 mA,
*   11.6 mW, 3.965 GHz; 4: 0.98 V; 8: 1.06 V, 8.2 mA; 12: 1.13 V; 16: 1.19 V, 9.5 mA, 17.1 mW;
*   24: 1.27 V; 31: 1.32 V, 11.4 mA, 20.6 mW, 3.908 GHz. Still rising at 31 (no sharp knee).
* Start-up, ss 125 C, band 15, VCTRL 0.4 V, 15 ns (/tmp/h_vco/amp_ss_final.txt): AMP 0 0.57 V,
*   AMP 8 0.72 V, sustained. PD = 1: 2 nA from VDD (/tmp/h_vco/t_pd.sp, tt .op).
* Not run: ff/ss AMP sweeps beyond the points above, supply pushing, phase noise, Monte Carlo,
*   extraction. The 6 mW core budget is NOT met at any code (AMP 0 is 11.6 mW at tt).
.subckt spiloc_vco_core VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD

*** cross-coupled pair
XMP1 TP TN VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 $ 128 um: gm/Id near 13 so code 0 starts at ss 125 C, band 15 (Rp_eff about 300 ohm); nwell at VDD so no p+ drain forward-biases
XMP2 TN TP VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=32 $ mirror of XMP1

*** fixed tank capacitance: sets band 8 at 4.0 GHz (top plate on the tank, bottom plate on VSS)
XCFP TP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 $ 764 fF: puts band 8 at 0.9 V near 3.96 GHz at tt, so the 16 bands hold 3.9..4.1 GHz at ss and ff
XCFN TN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 $ mirror of XCFP

*** header DAC (gates low = segment on); L 0.3 for lower flicker than minimum length
XMHB VS HGB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=24 $ base segment, 96 um: AMP 0 alone starts and holds 0.55 V a side at ss 125 C band 15
XMH0 VS HG0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=1 $ AMP0 LSB unit
XMH1 VS HG1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=2 $ AMP1 2 units
XMH2 VS HG2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 $ AMP2 4 units
XMH3 VS HG3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=8 $ AMP3 8 units
XMH4 VS HG4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=16 $ AMP4 16 units

*** header gate logic: HGk = NAND(AMPk, PDB); HGB = PD buffered
XMPD1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum inverter PD -> PDB, drives five NAND inputs
XMPD2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x nfet width for equal edges
XMBN HGB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ drives base header gate, about 20 fF
XMBP HGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pulls the base gate to VDD in power-down
XMN0A HG0 AMP0 X0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair, 1 um: header gate is at most 16 units (about 60 fF)
XMN0B X0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMP0A HG0 AMP0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMP0B HG0 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up: PD=1 forces segment off
XMN1A HG1 AMP1 X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMN1B X1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMP1A HG1 AMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMP1B HG1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMN2A HG2 AMP2 X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMN2B X2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMP2A HG2 AMP2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMP2B HG2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMN3A HG3 AMP3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMN3B X3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMP3A HG3 AMP3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMP3B HG3 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMN4A HG4 AMP4 X4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMN4B X4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND2 series pair
XMP4A HG4 AMP4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up
XMP4B HG4 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND2 pull-up

*** varactor gate bias: slice 1 at VB_VAR, slice 2 at (VDD + VB_VAR)/2 from a two-resistor ladder,
*** slice 3 at VDD. Staggered so that the three C-V steps, smeared by the tank swing on the gates,
*** overlap across VCTRL 0.4 .. 1.4 V; slice 3 is the largest because the body effect at high
*** VCTRL pushes its step up. Ladder current (VDD - VB_VAR)/100 kohm = 9 uA into VB_VAR; off in PD.
XMLS VLT HGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ ladder switch, off in power-down; Ron about 1.5 kohm against 100 kohm (VBV2 13 mV low)
XRL2 VLT VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half: 9 uA into VB_VAR at tt
XRL1 VBV2 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half

*** varactor slices, side P (gates GP1..3) and side N (GN1..3); MIM bottom plate on the tank
XCVP1 GP1 TP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF coupling, 4x slice 1's inverted gate cap
XCVP2 GP2 TP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF coupling, 8x slice 2's gate cap
XCVP3 GP3 TP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 812 fF coupling, 6x slice 3's gate cap: full swing on its gate widens its step
XCVN1 GN1 TN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ mirror of XCVP1
XCVN2 GN2 TN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ mirror of XCVP2
XCVN3 GN3 TN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ mirror of XCVP3
XMVP1 VCTRL GP1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4 $ slice 1 (gate VB_VAR), 6.4 um2: tunes the low end of VCTRL; L 0.5 for channel Q above 30 at 4 GHz
XMVP2 VCTRL GP2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=2 $ slice 2 (gate 1.35 V), 3.2 um2: fills the middle
XMVP3 VCTRL GP3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=10 $ slice 3 (gate VDD), 16 um2: tunes the high end; sized with 1, 2 for KVCO 85..115 MHz/V
XMVN1 VCTRL GN1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4 $ mirror of XMVP1
XMVN2 VCTRL GN2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=2 $ mirror of XMVP2
XMVN3 VCTRL GN3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=10 $ mirror of XMVP3
XRVP1 GP1 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm: loads the tank by under 1 %, settles in 20 ns
XRVP2 GP2 VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVP3 GP3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN1 GN1 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN2 GN2 VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1
XRVN3 GN3 VDD VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRVP1

*** band bank: unit = 48.6 fF MIM (4.93 x 4.93 um incl. edge) + nfet switch 24 um (Ron 31 ohm, Q 20 at 4 GHz);
*** unit sized for step/span 0.55 at tt, 0.61 at ss (MIM +11.5 % there), limit 0.62
XCBP0 DP0 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=1 $ BAND0: 1 unit
XCBP1 DP1 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=2 $ BAND1: 2 units
XCBP2 DP2 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=4 $ BAND2: 4 units
XCBP3 DP3 TP sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=8 $ BAND3: 8 units
XCBN0 DN0 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=1 $ mirror
XCBN1 DN1 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=2 $ mirror
XCBN2 DN2 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=4 $ mirror
XCBN3 DN3 TN sky130_fd_pr__cap_mim_m3_1 w=4.78 l=4.78 m=8 $ mirror
XMSP0 DP0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 $ unit switch 24 um: Ron 31 ohm (Q 20 with 48.6 fF), off drain 9 fF (step about 41 fF a unit)
XMSP1 DP1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=2 $ 2 units
XMSP2 DP2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=4 $ 4 units
XMSP3 DP3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=8 $ 8 units
XMSN0 DN0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 $ mirror
XMSN1 DN1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=2 $ mirror
XMSN2 DN2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=4 $ mirror
XMSN3 DN3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=8 $ mirror
XRBP0 DP0 BL0 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm drain bias: off drain sits at VB_VAR and swings about +-0.85 A, so it stays near or above 0 V
XRBP1 DP1 BL1 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBP2 DP2 BL2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBP3 DP3 BL3 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN0 DN0 BL0 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN1 DN1 BL1 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN2 DN2 BL2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0
XRBN3 DN3 BL3 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ as XRBP0

*** band drivers: BANDk -> BBk (inverted) -> BDk (switch gates); bias line BLk = VB_VAR when off, 0 when on
XMB0N BB0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum input inverter
XMB0P BB0 BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum input inverter
XMD0N BD0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ drives 2 x 24 um of switch gate
XMD0P BD0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ drives 2 x 24 um of switch gate
XMU0 VB_VAR BB0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ passes VB_VAR onto the bias line when off; carries leakage only
XML0 BL0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ grounds the bias line when on, so no current through the drain resistors
XMB1N BB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum input inverter
XMB1P BB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum input inverter
XMD1N BD1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ drives 4 x 24 um of switch gate
XMD1P BD1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ drives 4 x 24 um of switch gate
XMU1 VB_VAR BB1 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XMU0
XML1 BL1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XML0
XMB2N BB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum input inverter
XMB2P BB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum input inverter
XMD2N BD2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ drives 8 x 24 um of switch gate
XMD2P BD2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ drives 8 x 24 um of switch gate
XMU2 VB_VAR BB2 BL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XMU0
XML2 BL2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XML0
XMB3N BB3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum input inverter
XMB3P BB3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ minimum input inverter
XMD3N BD3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ drives 16 x 24 um of switch gate (slower edge is harmless)
XMD3P BD3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ drives 16 x 24 um of switch gate
XMU3 VB_VAR BB3 BL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XMU0
XML3 BL3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as XML0

.ends spiloc_vco_core
