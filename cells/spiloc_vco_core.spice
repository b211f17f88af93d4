* spiloc_vco_core -- 4 GHz PMOS-only LC oscillator core of SPILOC (SKY130, 1.8 V)
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner              VSS  ground
*   TP TN  tank nodes (inout), 0 V DC through the coil centre tap, swing about +-1 V each
*   VCTRL  tuning input (analog in), 0.4 .. 1.4 V; frequency RISES with VCTRL. It feeds the
*          varactors through two RC sections (1 kohm, 0.25 pF each; about 0.64 pF in all at tt, bench pump's load_c_ff)
*   VB_VAR varactor gate bias (analog in), about 0.9 V from spiloc_bias; this cell's ladder
*          VDD -> VB_VAR pushes about 9 uA INTO it (the bias cell must sink it)
*   AMP4..AMP0  header current code (1.8 V CMOS in, MSB first), 1 = segment on
*   BAND3..BAND0 capacitor bank code (1.8 V CMOS in, MSB first), 1 = cap in = lower frequency
*   PD     power down (1.8 V CMOS in), 1 = header fully off (no current in the core)
*
* Topology: cross-coupled pfet_01v8 pair, drains on the tank, common source VS fed by a PMOS header
* in saturation whose gate GH comes, through an RC noise filter, from a geometric DAC (five cascaded
* switched mirror stages on a local reference of about 36 uA at tt); nfet_01v8 varactors
* AC-coupled through MIM, gates biased through res_high_po from VB_VAR, (VDD + VB_VAR)/2 and VDD
* (staggered slices), source and drain on VCV, fed from VCTRL through two RC sections (review L2);
* bank of unit MIM cells (1/2/4/8 a side, one MIM size a bit), each switched by an nfet_01v8 to VSS whose
* drain, when off, is held at VB_VAR through res_high_po.
* No n+ diffusion on TP/TN: only pfet p+ drains (nwell at VDD) and MIM plates touch the tank.
*
* Choices and what they traded (bench osc, `signoff sim signoff/spiloc.toml osc -j 3`, on the
* drawn core's extraction and with --schematic, 2026-12-23, commit 8a5a215's sizes; development decks
* of that day for the sweeps of header size and of the DAC's noise):
* - Coil 5 nH differential (spiloc_coil, Q 10) in place of 2 nH: the tank's parallel resistance
*   rises from about 420 to 740 ohm, so the same swing costs about half the current; the tank's
*   capacitance falls to about 0.6 pF a side, so the bank, varactors and pair take a larger share
*   and the layout's parasitics move the frequency more (about -9 %, below).
* - The pair 80 um a side (was 128 um): less capacitance; it still starts at AMP 0 at every corner.
* - The header in saturation with a geometric DAC on its gate (review L6). The knee: with the tank at
*   0 V DC the peak rides just under VS, which the current itself pushes up, so the swing follows
*   the current (d ln a / d ln I 0.6 to 0.85) until the header runs out of gate drive; its size
*   (224 um by 1 um) puts that near 0.85 V a side at tt, 3 mA. Beyond it each code adds under 2 %
*   of current and 1 % of swing. A larger header moves the knee up toward VDD (1.7 V a side,
*   about 15 mW and 3.4 V across the thin-oxide pair, in an ideal-current sweep); that was not taken.
* - The header's gate behind an RC filter (XRF, XCF: 160 ns) and the DAC's units at L 2 (nfet) and
*   4/1 (pfet): at the kept code the DAC's last stage sits in triode and its noise reached the tank
*   through AM-to-PM (rj_ps 3.15 ps at ss with L 0.5 units and no filter; 1.09 ps now, bench model
*   at ss, 125 MHz, on the schematic). The price: the sequencer gives a code 512 ns (was 128 ns).
* - The bank's units (3.01 to 3.09 um, one size a bit) and the fixed MIM XCFP/XCFN (7.26 um) set
*   the extraction's bands between the ends of the supply and temperature crossings: the supply
*   pushing is negative (review V1), so the low end binds at ff, 1.71 V, -40 C and the high end at
*   ss, 1.89 V, 125 C (rows range_low_pvt, range_high_pvt, band_overlap_pvt; bench osc,
*   2026-12-25, figures below).
*
* MEASURED, extraction (parasitics "c") [schematic]; the oscillator fixture of benches/spiloc_fit.py
* with real spiloc_div_cml and spiloc_outbuf, the detector's stand-in, the bias's operating point
* held by ideal sources, the core on its own supply; AMP the trim's kept code; each corner at its
* own supply and temperature (bench osc: `signoff sim signoff/spiloc.toml osc -j 5` on the
* extraction, and --schematic at each corner with --at, 2026-12-25):
*                          tt              ss              ff
*   cover (GHz)            3.604..4.377    3.398..4.213    3.774..4.482   (limits <= 3.9, >= 4.1)
*                          [3.906..4.978]  [3.671..4.790]  [4.104..5.094, above 4.0]
*   band 8, VCTRL 0.9 V    3.921 [4.337]   3.731 [4.117]   4.068 [4.507] GHz
*   span band 8            93 [131]        87 [122]        94 [132] MHz
*   KVCO band 8 at 0.9 V   111 [155]       106 [148]       110 [153] MHz/V
*   step/span (max)        0.485 [0.484]   0.551 [0.541]   0.436 [0.453]
*   overlap_frac (min)     0.53 [0.54]     0.46 [0.48]     0.58 [0.57]    (limit >= 0.333)
*   AMP kept               10 [10]         11 [10]         11 [11]
*   amplitude TP, band 8   0.83 [0.88]     0.69 [0.70]     1.03 [1.15] V  (single-ended peak)
*   core current / power   3.03 / 5.46     2.60 / 4.45     3.97 / 7.50    mA / mW (band 8, 0.9 V)
*   d ln a / d ln I kept   0.62 [0.65]     0.67 [0.70]     0.60 [0.64]    (the step into the kept code)
*   stress_v               2.16 [2.25]     2.00 [2.05]     2.37 [2.49] V  (stretch limit 1.95: MISSED)
*   fwd_bias_v             0.06            0.09            0.05 V
* The same run over the crossings of 1.71 and 1.89 V with -40 and 125 C (12 runs on the extraction):
* the cover's low end at most 3.868 GHz (ff, 1.71 V, -40 C; AMP 6 there), the high end at least
* 4.131 GHz (ss, 1.89 V, 125 C; AMP 13), overlap_frac at least 0.412 and step/span at most 0.606
* (ss, 1.89 V, 125 C), stress_v at most 2.39 V (ss, 1.89 V, -40 C).
* The trim's kept code sits on a knife's edge at tt and ss: the step into it raises the amplitude
* 2.500 % and 2.519 % against the rule's 2.5 %. range_margin_mhz on the extraction: 274 / 111 / 127
* (tt / ss / ff; bench core in ci-8ea3). The shift by band and corner: docs/extraction_shift.md. The drawn cell:
* layout/spiloc_vco_core.tcl.
* Not run since this sizing: start-up at ss band 15 VCTRL 0.4 V, PD current, supply pushing,
* Monte Carlo of the DAC's steps.
.subckt spiloc_vco_core VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD

*** cross-coupled pair
XMP1 TP TN VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=20 ad=0.58 as=0.754 pd=4.29 ps=4.777 $ 80 um: starts at AMP 0 at every corner (bench osc's trim, code 0 swings 0.44 V at ss); nwell at VDD so no p+ drain forward-biases
XMP2 TN TP VS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=20 ad=0.58 as=0.754 pd=4.29 ps=4.777 $ mirror of XMP1

*** fixed tank capacitance: centres the bands between the ss and ff ends (top plate on the tank, bottom plate on VSS)
XCFP TP VSS sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26 $ 111 fF: centres the extracted cell's bands between the ss end at 1.89 V, 125 C and the ff end at 1.71 V, -40 C (bench osc, rows range_low_pvt, range_high_pvt); the knob that absorbs the layout's parasitics
XCFN TN VSS sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26 $ mirror of XCFP

*** header: a geometric DAC (review L6). The header MH, in saturation below the knee, carries
*** K x I_REF x r^AMP (r = 1.065 by design, about 1.05 measured: the stages' outputs lose some
*** current to their drain voltage): five cascaded mirror stages on a local reference, stage k
*** passing its input current x1 or x r^(2^k) as AMPk is 0 or 1, so each code multiplies the
*** current by the same r. Each stage's switched segment is switched in its drain (a drop there
*** moves only a saturated device's Vds; a drop in its source would cut its current), by an nfet
*** with AMPk on its gate: every stage output sits near 0.7 V or below (the pfet diodes' Vsg is
*** about 1.05 V).
XMRS RT PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ reference switch: off in power-down, so no current anywhere in the DAC
XRR NA0 RT VSS sky130_fd_pr__res_high_po_0p35 l=30 $ 30 kohm: I_REF = (VDD - VGS) / R, about 36 uA at tt; the header's code 0 about 1.9 mA
XMPDA NA0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ holds the stage-0 gate at VSS in power-down
* stage 0 (AMP0, x1.067): unit nfet 1/2 um; 15 units diode, 15 fixed, 1 switched
XMA0 NA0 NA0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input diode, about 2.5 uA a unit: L 2 (not 0.5) so each unit's thermal and flicker noise is a smaller share of its current (bench model's jitter budget at ss)
XMA0F NB1 NA0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed output, 1:1 with the diode
XMA0S DA0 NA0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switched output 1/15
XMA0W NB1 AMP0 DA0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drain switch, on at AMP0 = 1
* stage 1 (AMP1, x1.133): unit pfet 4/1 um; 15 diode, 15 fixed, 2 switched
XMB1 NB1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode
XMB1F NA2 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed output
XMB1S DB1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switched output 2/15
XMB1W DB1 AMP1 NA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drain switch, on at AMP1 = 1
* stage 2 (AMP2, x1.286): unit nfet; 14 diode, 14 fixed, 4 switched
XMA2 NA2 NA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input diode
XMA2F NB3 NA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed output
XMA2S DA2 NA2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switched output 4/14
XMA2W NB3 AMP2 DA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drain switch, on at AMP2 = 1
* stage 3 (AMP3, x1.650): unit pfet; 20 diode, 20 fixed, 13 switched
XMB3 NB3 NB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input diode
XMB3F NA4 NB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed output
XMB3S DB3 NB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switched output 13/20
XMB3W DB3 AMP3 NA4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ drain switch, on at AMP3 = 1
* stage 4 (AMP4, x2.727): unit nfet; 11 diode, 11 fixed, 19 switched
XMA4 NA4 NA4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input diode
XMA4F VBH NA4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed output
XMA4S DA4 NA4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=38 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switched output 19/11
XMA4W VBH AMP4 DA4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ drain switch, on at AMP4 = 1
* header mirror: diode MHD and the header array MH, K = 56; MH's gate GH behind the RC filter XRF, XCF
XMHD VBH VBH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ header diode: one finger of the header's own
XMH VS GH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=56 ad=0.58 as=0.6283 pd=4.29 ps=4.4433 $ header, 224 um by 1 um: its drop at full gate drive sets the knee near 0.85 V a side at tt (about 3 mA, bench osc on the extraction); L 1 for flicker and for a current that follows the DAC while saturated
XMPDH GH PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ pulls GH to VDD in power-down: the header is fully off at once
XRF VBH GH VSS sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm: with XCF and MH's own gate (about 4 pF in all) a 160 ns pole that filters the DAC's noise above 1 MHz, where the loop no longer suppresses the oscillator's (rj_osc 3.1 -> 0.9 ps at ss); settles a code to 5 % in the sequencer's 448 ns
XCF VDD GH VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 225 um2 pfet gate capacitor, about 2 pF while GH is below 0.5 V (the trim's codes); source, drain and well at VDD

*** logic: PDB = not PD
XMPD1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum inverter PD -> PDB
XMPD2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ 2x nfet width for equal edges

*** varactor gate bias: slice 1 at VB_VAR, slice 2 at (VDD + VB_VAR)/2 from a two-resistor ladder,
*** slice 3 at VDD. Staggered so that the three C-V steps, smeared by the tank swing on the gates,
*** overlap across VCTRL 0.4 .. 1.4 V; slice 3 is the largest because the body effect at high
*** VCTRL pushes its step up. Ladder current (VDD - VB_VAR)/100 kohm = 9 uA into VB_VAR; off in PD.
XMLS VLT PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ ladder switch, off in power-down; Ron about 1.5 kohm against 100 kohm (VBV2 13 mV low)
XRL2 VLT VBV2 VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half: 9 uA into VB_VAR at tt
XRL1 VBV2 VB_VAR VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm ladder half

*** varactor slices, side P (gates GP1..3) and side N (GN1..3); MIM bottom plate on the tank
XCVP1 GP1 TP sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 $ about 120 fF coupling, 4x slice 1's inverted gate cap
XCVP2 GP2 TP sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 $ about 120 fF coupling, 8x slice 2's gate cap
XCVP3 GP3 TP sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44 $ about 330 fF coupling, 6x slice 3's gate cap: full swing on its gate widens its step
XCVN1 GN1 TN sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 $ mirror of XCVP1
XCVN2 GN2 TN sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 $ mirror of XCVP2
XCVN3 GN3 TN sky130_fd_pr__cap_mim_m3_1 w=12.44 l=12.44 $ mirror of XCVP3
XMVP1 VCV GP1 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=2 ad=0.3567 as=1.4268 pd=2.75 ps=6.08 $ slice 1 (gate VB_VAR), 2.5 um2: tunes the low end of VCTRL; L 0.5 for channel Q above 30 at 4 GHz
XMVP2 VCV GP2 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=1 ad=1.4268 as=1.4268 pd=6.08 ps=6.08 $ slice 2 (gate 1.35 V), 1.2 um2: fills the middle
XMVP3 VCV GP3 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=5 ad=0.5707 as=0.5707 pd=2.924 ps=3.564 $ slice 3 (gate VDD), 6.2 um2: tunes the high end; the three sized for KVCO 105..115 MHz/V (bench osc)
XMVN1 VCV GN1 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=2 ad=0.3567 as=1.4268 pd=2.75 ps=6.08 $ mirror of XMVP1
XMVN2 VCV GN2 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=1 ad=1.4268 as=1.4268 pd=6.08 ps=6.08 $ mirror of XMVP2
XMVN3 VCV GN3 VCV VSS sky130_fd_pr__nfet_01v8 w=2.46 l=0.5 m=5 ad=0.5707 as=0.5707 pd=2.924 ps=3.564 $ mirror of XMVP3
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

*** band bank: unit = MIM of 20.4 to 21.4 fF (kit model, area and perimeter) + nfet switch 8.4 um
*** (Q about 20 at 4 GHz). The units' MIMs (3.01 to 3.09 um a side) make the bank reach 3.9 GHz at
*** ff, 1.71 V, -40 C, where the negative supply pushing raises every band, with step/span under
*** 0.62 at every corner and crossing (0.61 at ss, 1.89 V, 125 C). Each bit's unit is sized apart:
*** equal 2.85 um units gave the larger bits more per unit (1, 2.06, 4.18, 8.54 units, the MSB
*** step 1.3 units: bench osc at ss, 1.89 V, 125 C, 2026-12-25; the cause is not traced), so
*** BAND1..3's units are 1 %, 1.6 % and 2.6 % narrower than BAND0's and the bands step evenly
*** (53 down to 35 MHz from band 0 to 15 there)
XCBP0 DP0 TP sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09 m=1 $ BAND0: 1 unit, 21.4 fF
XCBP1 DP1 TP sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=2 $ BAND1: 2 units of 21.1 fF
XCBP2 DP2 TP sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 m=4 $ BAND2: 4 units of 20.8 fF
XCBP3 DP3 TP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=8 $ BAND3: 8 units of 20.4 fF
XCBN0 DN0 TN sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09 m=1 $ mirror
XCBN1 DN1 TN sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 m=2 $ mirror
XCBN2 DN2 TN sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 m=4 $ mirror
XCBN3 DN3 TN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 m=8 $ mirror
XMSP0 DP0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=1 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ unit switch 8.4 um as 2 fingers, drain inner: Q about 20 with the unit MIM; its off drain junction lowers the step
XMSP1 DP1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=2 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ 2 units
XMSP2 DP2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=4 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ 4 units
XMSP3 DP3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=8 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ 8 units
XMSN0 DN0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=1 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ mirror
XMSN1 DN1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=2 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ mirror
XMSN2 DN2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=4 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ mirror
XMSN3 DN3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 m=8 nf=2 ad=1.218 as=4.872 pd=8.98 ps=19.12 $ mirror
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
XMD0N BD0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ drives 2 x 8.4 um of switch gate
XMD0P BD0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 2 x 8.4 um of switch gate
XMU0 VB_VAR BB0 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ passes VB_VAR onto the bias line when off; carries leakage only
XML0 BL0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ grounds the bias line when on, so no current through the drain resistors
XMB1N BB1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB1P BB1 BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD1N BD1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 4 x 8.4 um of switch gate
XMD1P BD1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 4 x 8.4 um of switch gate
XMU1 VB_VAR BB1 BL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML1 BL1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0
XMB2N BB2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB2P BB2 BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD2N BD2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 8 x 8.4 um of switch gate
XMD2P BD2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 8 x 8.4 um of switch gate
XMU2 VB_VAR BB2 BL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML2 BL2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0
XMB3N BB3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ minimum input inverter
XMB3P BB3 BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ minimum input inverter
XMD3N BD3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ drives 16 x 8.4 um of switch gate (slower edge is harmless)
XMD3P BD3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ drives 16 x 8.4 um of switch gate
XMU3 VB_VAR BB3 BL3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XMU0
XML3 BL3 BD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ as XML0

.ends spiloc_vco_core
