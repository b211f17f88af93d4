* Behavioural stand-ins with the ports of the leaf blocks.
* They served to close the loop before the transistors existed, and they let benches/loop.py
* swap one block at a time (`python3 benches/loop.py --standin pfd,cp`) to find which block breaks
* a loop that does not lock. They are never listed in signoff/spiloc.toml and no row is judged on
* them: every signed-off figure comes from the transistor cells.
* XSPICE gates and bridges carry explicit delays (their 1 ns default would swamp a 250 ps period).

.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=30p t_fall=30p)
.model sb_dff d_dff(clk_delay=15p set_delay=15p reset_delay=15p ic=0 rise_delay=1p fall_delay=1p)
.model sb_and d_and(rise_delay=80p fall_delay=20p input_load=1e-15)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model sb_one d_pullup(load=1e-15)

* oscillator: a quadrature (two-integrator) oscillator at
*   f = 4.0 GHz - 47.5 MHz (BAND - 8) + 95 MHz/V (VCTRL - 0.9 V), the plan's band step and gain,
* whose amplitude rises 50 mV a code from 0.5 V a side and stops at 1.1 V (a knee at code 12);
* it drives TP/TN through 10 ohm, so the coil is only a load. Supply current 3.3 mA (6 mW).
.subckt spiloc_vco_core VDD VSS TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD
Bbd band 0 V = 8*u(V(BAND3)-0.9) + 4*u(V(BAND2)-0.9) + 2*u(V(BAND1)-0.9) + u(V(BAND0)-0.9)
Rbd band 0 1meg
Bam amp 0 V = 16*u(V(AMP4)-0.9) + 8*u(V(AMP3)-0.9) + 4*u(V(AMP2)-0.9) + 2*u(V(AMP1)-0.9) + u(V(AMP0)-0.9)
Ram amp 0 1meg
Bf w 0 V = 2*3.14159265e-9*(4.0e9 - 47.5e6*(V(band)-8) + 95e6*(V(VCTRL)-0.9))
Rf w 0 1meg
* x' = -w y, y' = w x, with a slow pull of x^2 + y^2 towards 1 (w in rad/ns; C = 1 nF/ns scale)
Cx x 0 1e-9
Cy y 0 1e-9
Rx x 0 1e9
Ry y 0 1e9
* start: 1 A for 1 ns into x sets the state near x = 1
Ik 0 x PWL(0 0 10p 1 1n 1 1.01n 0)
Bx 0 x I = -V(w)*V(y) + 0.02*V(w)*V(x)*(1 - V(x)*V(x) - V(y)*V(y))
By 0 y I = V(w)*V(x) + 0.02*V(w)*V(y)*(1 - V(x)*V(x) - V(y)*V(y))
Bp tpi 0 V = (1-u(V(PD)-0.9)) * min(0.5 + 0.05*V(amp), 1.1) * V(x)
Bn tni 0 V = -(1-u(V(PD)-0.9)) * min(0.5 + 0.05*V(amp), 1.1) * V(x)
Rp tpi TP 10
Rn tni TN 10
Bs VDD VSS I = 3.3m*(1-u(V(PD)-0.9))
.ends spiloc_vco_core

* CML divide-by-2: a toggle flop on the sign of INP-INN, outputs as CML levels 1.8 / 1.4 V
.subckt spiloc_div_cml VDD VSS INP INN OUTP OUTN IB PD
Bd d 0 V = V(INP,INN)+0.9
Rd d 0 1meg
Aa [d] [dd] sb_adc
Aq nq dd NULL NULL q nq sb_dff
Ab [q nq] [op on] sb_dac
Bp OUTP 0 V = 1.4 + 0.4*V(op)/1.8
Bn OUTN 0 V = 1.4 + 0.4*V(on)/1.8
Bs VDD VSS I = 1.4m*(1-u(V(PD)-0.9))
Rib IB VSS 30k
.ends spiloc_div_cml

* CML to CMOS and three toggle flops: FB8 = in/2, FB = in/8; RSTB low clears them
.subckt spiloc_div_cmos VDD VSS INP INN RSTB FB FB8
Bd d 0 V = 10*V(INP,INN)+0.9
Rd d 0 1meg
Ar [d RSTB] [dd rstb_d] sb_adc
Ai rstb_d rst sb_inv
A1 n1 dd NULL rst q1 n1 sb_dff
A2 n2 n1 NULL rst q2 n2 sb_dff
A3 n3 n2 NULL rst q3 n3 sb_dff
Ab [q1 q3] [FB8 FB] sb_dac
Bs VDD VSS I = 0.5m
.ends spiloc_div_cmos

* tri-state PFD: two flops with D = 1, cleared by UP.DN after an 80 ps delay, or by EN low
.subckt spiloc_pfd VDD VSS REF FB EN UP UPB DN DNB REFO
Ar [REF FB EN] [r f e] sb_adc
Ah one sb_one
Ae e ne sb_inv
Aa [qu qd] rr sb_and
Ao [rr ne] rst sb_or
.model sb_or d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
A1 one r NULL rst qu nqu sb_dff
A2 one f NULL rst qd nqd sb_dff
Ab [qu nqu qd nqd] [UP UPB DN DNB] sb_dac
Ao2 [r] [REFO] sb_dac
.ends spiloc_pfd

* pump: ideal currents Icp = 100 uA x (1 + ICP); HOLD stops both; PRESET ties VCTRL to VPRE
.subckt spiloc_cp VDD VSS UP UPB DN DNB VCTRL IB ICP1 ICP0 HOLD PRESET VPRE
Bi VCTRL 0 I = -(1-u(V(HOLD)-0.9)) * 100u*(1 + 2*u(V(ICP1)-0.9) + u(V(ICP0)-0.9))
+ * (V(UP)/1.8 - V(DN)/1.8)
Bp VCTRL 0 I = u(V(PRESET)-0.9) * (V(VCTRL)-V(VPRE)) / 1k
Rib IB VSS 30k
.ends spiloc_cp

* filter: the plan's first-cut values
.subckt spiloc_lf VCTRL VSS
R1 VCTRL n1 22k
C1 n1 VSS 16.5p
C2 VCTRL VSS 0.69p
.ends spiloc_lf

* bias: 20 uA into each block's diode; VB_VAR and VPRE 0.9 V
.subckt spiloc_bias VDD VSS PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE
Bcp VDD IB_CP I = 20u*(1-u(V(PD)-0.9))
Bc1 VDD IB_CML1 I = 20u*(1-u(V(PD)-0.9))
Bc2 VDD IB_CML2 I = 20u*(1-u(V(PD)-0.9))
Bdt VDD IB_DET I = 20u*(1-u(V(PD)-0.9))
Bbf VDD IB_BUF I = 20u*(1-u(V(PD)-0.9))
Vvb VB_VAR VSS 0.9
Vpr vp VSS 0.9
Rpr vp VPRE 10k
.ends spiloc_bias

* amplitude detector: answers 0
.subckt spiloc_ampdet VDD VSS TP TN CLK SAMPLE RISING IB
Rr RISING VSS 1k
Rib IB VSS 30k
.ends spiloc_ampdet

* output buffer: a limiting comparator of INP-INN, gated off by CLR or OEN low
.subckt spiloc_outbuf VDD VSS INP INN OEN CLR CLKP CLKN GATED IB
Bg g 0 V = u(V(OEN)-0.9)*(1-u(V(CLR)-0.9))
Rg g 0 1meg
Bp CLKP 0 V = V(g)*0.9*(1+tanh(10*V(INP,INN)))
Bn CLKN 0 V = V(g)*0.9*(1-tanh(10*V(INP,INN)))
Bf GATED 0 V = 1.8*(1-V(g))
Bs VDD VSS I = 2m
Rib IB VSS 30k
.ends spiloc_outbuf
