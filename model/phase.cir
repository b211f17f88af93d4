* SPILOC linear phase-domain loop (small signal, .ac): bandwidth, peaking, crossover, phase margin
*
* Node voltages are phases in radians (of the reference, of the oscillator, of FB). The loop:
*   detector and pump   i_cp(s)  = Icp / (2 pi) x (th_ref - th_fb)      [A per rad]
*   filter spiloc_lf    V(vctrl) = Z(s) i_cp,  Z = C2 || (R + 1/(s C1)) || Cpump || core's input
*   pump's output       Cpump, the idle pump's capacitance on VCTRL
*   core's VCTRL input  Ccore at the pin, Rv in series to the varactor node, Cv there (the series R
*                       and MIM that keep the tank's second harmonic off the pump, L2, with the
*                       varactors' own capacitance)
*   oscillator          th_osc   = 2 pi KVCO / s x V(vvar)              [rad]
*   divider             th_fb    = th_osc / N,  N = 32
* Open loop G(s) = th_fb / th_err; closed loop H(s) = th_fb / th_ref (= th_osc / (N th_ref)).
*
* The .param values below were measured by bench `model` (benches/model.py) at tt, fref 125 MHz,
* run 2026-12-22 (signoff sim, schematic); `ngspice -b model/phase.cir` runs them. The bench
* writes the values it measures at each corner into a copy of this file in its run folder.
* Prints: bw_mhz (closed-loop -3 dB), peaking_db (closed-loop peak), fc_mhz (open-loop unity
* gain), pm_deg (phase margin there), and the same four at loop gain x0.5 and x2 (Icp KVCO
* scaled by kx: bw_x0p5_mhz, peaking_x2_db, ...).

.param icp   = 205.0u   $ pump current, A (ICP code 1)
.param kvco  = 115.7e6  $ oscillator gain at the lock point, Hz/V
.param r     = 19.24k   $ spiloc_lf: series resistor
.param c1    = 29.41p   $ spiloc_lf: integrating capacitor
.param c2    = 0.2124p  $ spiloc_lf: capacitor from VCTRL to VSS (with the resistor's parasitic)
.param cpump = 0.0877p  $ pump: output capacitance on VCTRL (idle)
.param ccore = 0.0473p  $ core: capacitance at its VCTRL pin itself
.param rv    = 1.831k   $ core: series resistance from VCTRL to the varactor node
.param cv    = 0.7854p  $ core: capacitance at the varactor node (local MIM and varactors)
.param n    = 32       $ feedback divider
.param kx   = 1        $ loop-gain scale (Icp x KVCO x kx) for the datasheet's gain sweep
.param pi   = 3.141592653589793

* the forward path from phase error to FB phase; used closed (Xcl) and open (Xol) alike
.subckt fwd th_err th_fb
* detector and pump: average current Icp th_err / (2 pi) into VCTRL
Gpump 0 vctrl th_err 0 {kx*icp/(2*pi)}
* loop filter spiloc_lf
C2 vctrl 0 {c2}
R1 vctrl n1 {r}
C1 n1 0 {c1}
* the pump's output and the oscillator core's VCTRL input
Cpump vctrl 0 {cpump}
Ccore vctrl 0 {ccore}
Rv vctrl vvar {rv}
Cv vvar 0 {cv}
* oscillator: 2 pi KVCO V(vvar) into 1 F integrates to the phase in radians
Gvco 0 th_osc vvar 0 {2*pi*kvco}
Cint th_osc 0 1
* divider
Ediv th_fb 0 th_osc 0 {1/n}
.ends fwd

* closed loop: th_err = th_ref - th_fb
Vref th_ref 0 dc 0 ac 1
Eerr th_e 0 th_ref th_fb 1
Xcl th_e th_fb fwd
* open loop: driven phase error, loop broken after the divider
Vol th_eo 0 dc 0 ac 1
Xol th_eo th_fbo fwd

* every node above has a capacitor or a controlled source only; the shunt gives the operating
* point a DC path (1e15 ohm: its poles lie below 1e-4 Hz, far under the 1 kHz sweep start)
.options rshunt=1e15

.control
set num_threads=1
foreach k 0.5 2 1
  alterparam kx = $k
  reset
  ac dec 400 1k 1g
  meas ac pk max vdb(th_fb)
  meas ac bw when vdb(th_fb)=-3 fall=1
  meas ac fc when vdb(th_fbo)=0 fall=1
  let olph = 180/pi*cph(v(th_fbo))
  meas ac phc find olph at=fc
  let bw_mhz = bw/1e6
  let peaking_db = pk
  let fc_mhz = fc/1e6
  let pm_deg = 180 + phc
  if $k = 1
    echo "bw_mhz = $&bw_mhz"
    echo "peaking_db = $&peaking_db"
    echo "fc_mhz = $&fc_mhz"
    echo "pm_deg = $&pm_deg"
  end
  if $k = 0.5
    echo "bw_x0p5_mhz = $&bw_mhz"
    echo "peaking_x0p5_db = $&peaking_db"
    echo "fc_x0p5_mhz = $&fc_mhz"
    echo "pm_x0p5_deg = $&pm_deg"
  end
  if $k = 2
    echo "bw_x2_mhz = $&bw_mhz"
    echo "peaking_x2_db = $&peaking_db"
    echo "fc_x2_mhz = $&fc_mhz"
    echo "pm_x2_deg = $&pm_deg"
  end
  destroy all
end
.endc
.end
