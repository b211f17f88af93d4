* spiloc_top: the whole SPILOC analog loop, joining the nine leaf blocks and the coil.
* Hand-written; it instantiates the leaves by name and does NOT include them: the leaves come
* from the netlist that signoff hands each bench ($SIGNOFF_NETLIST, the schematic or, once a leaf
* is drawn, its extraction), and the coil from cells/spiloc_coil.spice (a model, never drawn).
*
* Ports (in order):
*   VDD VSS                 supply, 1.8 V nominal
*   REF                     reference input pin (driven from 50 ohm in the benches)
*   PD                      power-down of bias and oscillator (1 = down)
*   RSTB                    divider reset (0 = held; FB and FB8 low)
*   EN                      phase detector enable (0 = UP/DN forced off)
*   HOLD PRESET             pump hold (VCTRL held) and preset (VCTRL driven to VPRE)
*   ICP1 ICP0               pump current code, Icp = 100 uA x (1 + ICP)
*   AMP4..AMP0 BAND3..BAND0 header and band codes of the oscillator
*   OEN CLR                 output enable (retimed inside the buffer) and its static clear
*   DETCLK SAMPLE           amplitude detector's comparator clock (REF/2) and sample strobe
*   CLKP CLKN               differential output clock
*   FB FB8                  divided clock (f/32) and the f/8 tap for the logic's counter
*   REFO                    the received REF (hysteresis receiver's output) for the logic's REF/2
*   RISING GATED            amplitude detector verdict; buffer's gated flag
*   VCTRL                   control voltage (the loop filter's node)
*   TP TN                   the tank, for probes (benches load nothing else on it)
.subckt spiloc_top VDD VSS REF PD RSTB EN HOLD PRESET ICP1 ICP0
+ AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 OEN CLR DETCLK SAMPLE
+ CLKP CLKN FB FB8 REFO RISING GATED VCTRL TP TN
* bias: every block's current, the varactor bias and the preset voltage
xbias VDD VSS PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias
* oscillator core and its coil; the centre tap sits on VSS, so TP/TN swing about 0 V
xvco VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD spiloc_vco_core
xcoil TP TN VSS spiloc_coil
* divider chain: /2 /2 in CML, then /8 in TSPC and static CMOS (FB8 = f/8, FB = f/32)
xdiv1 VDD VSS TP TN D1P D1N IB_CML1 PD spiloc_div_cml
xdiv2 VDD VSS D1P D1N D2P D2N IB_CML2 PD spiloc_div_cml
xdivc VDD VSS D2P D2N RSTB FB FB8 spiloc_div_cmos
* detector, pump and filter
xpfd VDD VSS REF FB EN UP UPB DN DNB REFO spiloc_pfd
xcp VDD VSS UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp
xlf VCTRL VSS spiloc_lf
* amplitude detector on the tank, and the output buffer
xdet VDD VSS TP TN DETCLK SAMPLE RISING IB_DET spiloc_ampdet
xbuf VDD VSS TP TN OEN CLR CLKP CLKN GATED IB_BUF spiloc_outbuf
.ends spiloc_top
