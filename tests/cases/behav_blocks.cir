* XSPICE blocks of the behavioural loop (model/xspice_blocks.cir) alone, for tests/test_behav.py.
* The test writes the include's absolute path. Cases:
*   PFD and pump: REF at 10 ns, FB 1 ns later at the pins; REF through the REF receiver and FB
*     through the PFD's own matched receiver (183 ps each, fitted to the cell's REF->UP and
*     FB->DN at tt): UP about 1.24 ns, DN the on-time (about 0.24 ns);
*     the pump (200 uA at code 1) puts Icp x 1 ns = 0.2 pC on a 1 pF VCTRL: +0.2 V.
*   divider: FB8 at 500 MHz from 5 ns -> FB at 125 MHz (period 8 ns).
*   detector (share 2 %): peak 1.00 V held, then 1.03 V -> RISING 1 at the next CLK edge;
*     1.03 V held, then 1.04 V (+0.97 %) -> RISING 0.
.param vdd = 1.8
.include xspice_blocks.cir

* ---- PFD and pump
Vref refa 0 PULSE(0 1.8 10n 10p 10p 2n 100n)
Vfb fba 0 PULSE(0 1.8 11n 10p 10p 2n 100n)
Ven ena 0 1.8
Xrx refa ref_d spiloc_rx_x
Ain [fba ena] [fb_d en_d] bx_adc
Xpfd ref_d fb_d en_d up_d dn_d spiloc_pfd_x
Aud [up_d dn_d] [up dn] bx_dac_cp
Vz z 0 0
Vi0 i0 0 1.8
Vpre vpre 0 0.9
Xcp up dn vc z z z i0 vpre spiloc_cp_x icp=200u icp_code=1
Cv vc 0 1p
.ic v(vc)=0.9

* ---- divider
Vfb8 fb8 0 PULSE(0 1.8 5n 20p 20p 0.98n 2n)
Vrstb rstba 0 1.8
Ar [rstba] [rstb_d] bx_adc
Xdiv fb8 rstb_d fb8_d fbd_d spiloc_div4_x
Afb [fbd_d] [fbdiv] bx_dac

* ---- detector
Vampl ampl 0 PWL(0 1.0 80n 1.0 80.1n 1.03 200n 1.03 200.1n 1.04)
Vsamp samp 0 PWL(0 1.8 60n 1.8 60.1n 0 120n 0 120.1n 1.8 180n 1.8 180.1n 0)
Vclk clka 0 PULSE(0 1.8 4n 20p 20p 7.98n 16n)
Ack [clka] [clk_d] bx_adc
Xdet ampl samp clk_d rising_d spiloc_ampdet_x share=0.02
Ari [rising_d] [rising] bx_dac

.control
set num_threads=1
tran 10p 240n uic
meas tran up_ns trig v(up) val=0.5 rise=1 targ v(up) val=0.5 fall=1
meas tran dn_ns trig v(dn) val=0.5 rise=1 targ v(dn) val=0.5 fall=1
meas tran dv_pump find v(vc) at=20n
meas tran t1 when v(fbdiv)=0.9 rise=2
meas tran t2 when v(fbdiv)=0.9 rise=5
meas tran rising_up find v(rising) at=110n
meas tran rising_small find v(rising) at=230n
let fb_period_ns = (t2 - t1) / 3 * 1e9
let up_ns = up_ns * 1e9
let dn_ns = dn_ns * 1e9
let dv_pump = dv_pump - 0.9
print up_ns dn_ns dv_pump fb_period_ns rising_up rising_small
.endc
.end
