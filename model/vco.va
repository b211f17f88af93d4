// spiloc_vco_va: behavioural model of the SPILOC oscillator (spiloc_vco_core with its coil and
// dividers to f/8), for the behavioural loop model/loop.cir. Continuous-time Verilog-A only, as
// OpenVAF compiles it (no cross, timer, transition, idtmod or absdelay: they compile and are
// wrong): the phase is the voltage of a node integrated by a capacitor (ddt), and the edges are
// tanh of the sine of that phase.
//
// Ports:
//   VCTRL        in   the varactors' control node (after the core's series R and MIM), V
//   BAND3..BAND0 in   capacitor bank code, 1.8 V logic, 1 = capacitance in = lower frequency
//   AMP4..AMP0   in   header code, 1.8 V logic, 1 = segment on
//   PD           in   1.8 V logic, 1 = core off: the phase stops and the amplitude decays
//   FB8          out  the f/8 tap as a 0 / VDIG square (the loop steps at f/8 edges, R12)
//   AMPL         out  single-ended tank peak in volts, following the code's fitted value with
//                     the envelope's time constant (the amplitude detector reads it)
//   FMON         out  the oscillator frequency in GHz, as a voltage (for benches and tests)
//
// The equations, all fitted per corner by the caller (model/behav.py writes the .model line):
//   b  = 8 bb3 + 4 bb2 + 2 bb1 + bb0, a = 16 ab4 + ... + ab0, each bit 0.5 (1 + tanh((V - VTH)/VW))
//   f  = F(b) + KVCO k(b) (v - V0) + KVCO2 (v - V0)^2 + DFAMP (a - AMP_REF)
//        F(b): the 16 band frequencies at VCTRL = V0 (FREQ0..FREQ15), multilinear in the bits
//        k(b) = (F(b) / KREF)^KEXP when KREF > 0, else 1 (the varactor's share of the tank
//               grows with f^3 when only the bank changes: KEXP 3; 0 keeps KVCO flat)
//        v: VCTRL clipped smoothly to [VLO, VHI] (the varactors' tuning ends there)
//   dph/dt = (1 - pd) f / 8               phase of FB8 in cycles (node PH)
//   A:  TAUA dA/dt = (1 - pd) AMP(a) - A  envelope, AMP(a) from A0..A31 (multilinear in bits)
//   FB8 = VDIG/2 (1 + tanh(KEDGE (sin(2 pi (ph - 1/4)) - 2 (1 - g)))),  g = 0.5 (1 + tanh((A - AON)/AW))
//        while the amplitude is below AON the dividers do not toggle (g = 0 holds FB8 low)
//   FB8, AMPL and FMON are driven through ROUT (no state: a stiff output RC rings under the
//   trapezoidal rule once the step outgrows it). The time step is bounded to TEDGE
//   within TWIN of each FB8 edge, found from the phase ($bound_step), since an adc_bridge reading
//   FB8 jitters by up to one step and truncation error only sees an edge once it is stepped over.
`include "constants.vams"
`include "disciplines.vams"

`define BIT(v) (0.5 * (1.0 + tanh(((v) - vth) / vw)))
// weight of band code k in the multilinear interpolation over the four bits
`define W4(k) ((((k) / 8) % 2 ? bb3 : 1.0 - bb3) * (((k) / 4) % 2 ? bb2 : 1.0 - bb2) * (((k) / 2) % 2 ? bb1 : 1.0 - bb1) * ((k) % 2 ? bb0 : 1.0 - bb0))
// weight of amplitude code k over the five bits
`define W5(k) ((((k) / 16) % 2 ? ab4 : 1.0 - ab4) * (((k) / 8) % 2 ? ab3 : 1.0 - ab3) * (((k) / 4) % 2 ? ab2 : 1.0 - ab2) * (((k) / 2) % 2 ? ab1 : 1.0 - ab1) * ((k) % 2 ? ab0 : 1.0 - ab0))
`define SOFTPLUS(x, w) ((w) * ln(1.0 + exp((x) / (w))))

module spiloc_vco_va(VCTRL, BAND3, BAND2, BAND1, BAND0, AMP4, AMP3, AMP2, AMP1, AMP0, PD,
                     FB8, AMPL, FMON);
    inout VCTRL, BAND3, BAND2, BAND1, BAND0, AMP4, AMP3, AMP2, AMP1, AMP0, PD, FB8, AMPL, FMON;
    electrical VCTRL, BAND3, BAND2, BAND1, BAND0, AMP4, AMP3, AMP2, AMP1, AMP0, PD, FB8, AMPL, FMON;
    electrical PH, ENV;

    // band frequencies at VCTRL = V0, Hz (defaults: the plan's tt table, 4.0 GHz at band 8, S/2 steps)
    parameter real FREQ0  = 4.38e9;  parameter real FREQ1  = 4.33e9;  parameter real FREQ2  = 4.28e9;
    parameter real FREQ3  = 4.23e9;  parameter real FREQ4  = 4.18e9;  parameter real FREQ5  = 4.13e9;
    parameter real FREQ6  = 4.08e9;  parameter real FREQ7  = 4.03e9;  parameter real FREQ8 = 3.98e9;
    parameter real FREQ9  = 3.93e9;  parameter real FREQ10 = 3.88e9;  parameter real FREQ11 = 3.84e9;
    parameter real FREQ12 = 3.80e9;  parameter real FREQ13 = 3.76e9;  parameter real FREQ14 = 3.72e9;
    parameter real FREQ15 = 3.68e9;
    parameter real V0    = 0.9     from (0:inf);    // VCTRL of the band table, V
    parameter real KVCO  = 100e6;                   // gain at V0, Hz/V
    parameter real KVCO2 = 0.0;                     // curvature, Hz/V^2
    parameter real KREF  = 0.0     from [0:inf);    // frequency at which KVCO holds (0: flat)
    parameter real KEXP  = 0.0;                     // KVCO scales as (F(b)/KREF)^KEXP
    parameter real VLO   = 0.3;                     // tuning ends, V
    parameter real VHI   = 1.5;
    parameter real VCW   = 0.02    from (0:inf);    // softness of those ends, V
    parameter real DFAMP = 0.0;                     // frequency shift by header code, Hz a code
    parameter real AMP_REF = 0.0;                   // header code of the band table
    // tank peak a side by header code, V
    parameter real A0  = 0.88; parameter real A1  = 0.90; parameter real A2  = 0.93;
    parameter real A3  = 0.95; parameter real A4  = 0.98; parameter real A5  = 1.00;
    parameter real A6  = 1.02; parameter real A7  = 1.04; parameter real A8  = 1.06;
    parameter real A9  = 1.07; parameter real A10 = 1.09; parameter real A11 = 1.11;
    parameter real A12 = 1.13; parameter real A13 = 1.14; parameter real A14 = 1.16;
    parameter real A15 = 1.17; parameter real A16 = 1.19; parameter real A17 = 1.20;
    parameter real A18 = 1.21; parameter real A19 = 1.22; parameter real A20 = 1.23;
    parameter real A21 = 1.24; parameter real A22 = 1.25; parameter real A23 = 1.26;
    parameter real A24 = 1.27; parameter real A25 = 1.28; parameter real A26 = 1.29;
    parameter real A27 = 1.30; parameter real A28 = 1.30; parameter real A29 = 1.31;
    parameter real A30 = 1.31; parameter real A31 = 1.32;
    parameter real TAUA  = 5e-9    from (0:inf);    // envelope time constant, s
    parameter real AON   = 0.3;                     // amplitude at which the dividers toggle, V
    parameter real AW    = 0.03    from (0:inf);
    parameter real VDIG  = 1.8;                     // logic level of FB8 and threshold of inputs
    parameter real VTH   = 0.9;
    parameter real VW    = 0.05    from (0:inf);
    parameter real KEDGE = 20.0    from (0:inf);    // edge steepness: FB8's 10-90 % edge is 0.7/(pi KEDGE) of a half period (35 ps at 500 MHz)
    parameter real ROUT  = 10.0    from (0:inf);    // output resistance of FB8, AMPL, FMON, ohm
    parameter real TEDGE = 2e-12   from (0:inf);    // largest time step near an FB8 edge, s
    parameter real TWIN  = 10e-12  from (0:inf);    // half-width of that window around the edge, s
    parameter real CPH   = 1e-12   from (0:inf);    // phase integrator capacitance, F

    real vth, vw, bb3, bb2, bb1, bb0, ab4, ab3, ab2, ab1, ab0, pdw, acode;
    real fband, kscale, v, f, atarget, g, phq, vfb8, f8, x, tnext, tlast;

    analog begin
        vth = VTH; vw = VW;
        bb3 = `BIT(V(BAND3)); bb2 = `BIT(V(BAND2)); bb1 = `BIT(V(BAND1)); bb0 = `BIT(V(BAND0));
        ab4 = `BIT(V(AMP4)); ab3 = `BIT(V(AMP3)); ab2 = `BIT(V(AMP2)); ab1 = `BIT(V(AMP1));
        ab0 = `BIT(V(AMP0));
        pdw = `BIT(V(PD));
        acode = 16 * ab4 + 8 * ab3 + 4 * ab2 + 2 * ab1 + ab0;

        fband = FREQ0 * `W4(0) + FREQ1 * `W4(1) + FREQ2 * `W4(2) + FREQ3 * `W4(3)
              + FREQ4 * `W4(4) + FREQ5 * `W4(5) + FREQ6 * `W4(6) + FREQ7 * `W4(7)
              + FREQ8 * `W4(8) + FREQ9 * `W4(9) + FREQ10 * `W4(10) + FREQ11 * `W4(11)
              + FREQ12 * `W4(12) + FREQ13 * `W4(13) + FREQ14 * `W4(14) + FREQ15 * `W4(15);
        if (KREF > 0)
            kscale = pow(fband / KREF, KEXP);
        else
            kscale = 1.0;

        // VCTRL clipped smoothly to the tuning window
        v = V(VCTRL) - `SOFTPLUS(V(VCTRL) - VHI, VCW) + `SOFTPLUS(VLO - V(VCTRL), VCW);
        f = fband + KVCO * kscale * (v - V0) + KVCO2 * (v - V0) * (v - V0)
            + DFAMP * (acode - AMP_REF);

        // phase of FB8 in cycles: CPH dV(PH)/dt = CPH (1 - pd) f / 8
        // (in an operating point, where ddt is 0, a conductance holds the phase at 0; ngspice
        // does not flag the transient's own operating point as static, hence the time test)
        if (analysis("static") || $abstime <= 0.0)
            I(PH) <+ 1e-3 * V(PH);
        else
            I(PH) <+ ddt(CPH * V(PH)) - CPH * (1.0 - pdw) * f / 8.0;

        // envelope: TAUA dA/dt = (1 - pd) AMP(a) - A  (1 mS scale)
        atarget = A0 * `W5(0) + A1 * `W5(1) + A2 * `W5(2) + A3 * `W5(3)
                + A4 * `W5(4) + A5 * `W5(5) + A6 * `W5(6) + A7 * `W5(7)
                + A8 * `W5(8) + A9 * `W5(9) + A10 * `W5(10) + A11 * `W5(11)
                + A12 * `W5(12) + A13 * `W5(13) + A14 * `W5(14) + A15 * `W5(15)
                + A16 * `W5(16) + A17 * `W5(17) + A18 * `W5(18) + A19 * `W5(19)
                + A20 * `W5(20) + A21 * `W5(21) + A22 * `W5(22) + A23 * `W5(23)
                + A24 * `W5(24) + A25 * `W5(25) + A26 * `W5(26) + A27 * `W5(27)
                + A28 * `W5(28) + A29 * `W5(29) + A30 * `W5(30) + A31 * `W5(31);
        I(ENV) <+ 1e-3 * (ddt(TAUA * V(ENV)) + V(ENV) - (1.0 - pdw) * atarget);

        // FB8: square from the phase; held low while the amplitude is below AON
        g = 0.5 * (1.0 + tanh((V(ENV) - AON) / AW));
        // (the phase starts a quarter cycle before a rising edge, so FB8 starts low, off its threshold)
        phq = V(PH) - 0.25;
        vfb8 = 0.5 * VDIG * (1.0 + tanh(KEDGE * (sin(2.0 * `M_PI * phq) - 2.0 * (1.0 - g))));

        // time step: FB8 edges sit where 2 ph is an integer. The solver's truncation error does
        // not see an edge before it steps over it, so the step is bounded from the phase itself:
        // at most TEDGE within TWIN of an edge, and elsewhere most of the time left to the next.
        f8 = max((1.0 - pdw) * f / 8.0, 1e6);
        x = 2.0 * phq - floor(2.0 * phq);
        tnext = (1.0 - x) / (2.0 * f8);
        tlast = x / (2.0 * f8);
        if (tnext < TWIN || tlast < TWIN)
            $bound_step(TEDGE);
        else
            $bound_step(TEDGE + 0.8 * (tnext - TWIN));

        I(FB8)  <+ (V(FB8) - vfb8) / ROUT;
        I(AMPL) <+ (V(AMPL) - V(ENV)) / ROUT;
        I(FMON) <+ (V(FMON) - 1e-9 * (1.0 - pdw) * f) / ROUT;
    end
endmodule
