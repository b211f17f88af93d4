// spiloc_ref_va: the reference source of the behavioural loop (model/loop.cir): a square of
// frequency FREF from ROUT (50 ohm), with a phase step, a frequency step and a loss of the
// reference, for the cold start and the model's other cases. Continuous-time Verilog-A (OpenVAF):
// the phase is a function of time, the edges are tanh of its sine, and the time step is bounded
// near each edge from the phase itself ($bound_step), as in model/vco.va, so the receiver
// (an adc_bridge) places each REF edge within TEDGE.
//
// Port: REF (out), between REF and ground.
// Phase in cycles:  ph(t) = FREF t                              for t < TFSTEP
//                          FREF TFSTEP + FREF2 (t - TFSTEP)     after (FREF2 = 0: no step)
//                         + DPH ramp((t - TPHSTEP) / TRAMP)     phase step of DPH cycles
// Output: V = VHI/2 (1 + tanh(KEDGE sin(2 pi (ph - 1/4)))) while present; REF is absent (held low)
// from TLOSS to TBACK (TLOSS = 0: never lost).
`include "constants.vams"
`include "disciplines.vams"

module spiloc_ref_va(REF);
    inout REF;
    electrical REF;

    parameter real FREF    = 125e6   from (0:inf);  // Hz
    parameter real FREF2   = 0.0     from [0:inf);  // Hz after TFSTEP (0: no step)
    parameter real TFSTEP  = 1.0;                   // s
    parameter real DPH     = 0.0;                   // phase step, cycles of REF
    parameter real TPHSTEP = 1.0;                   // s
    parameter real TRAMP   = 10e-12  from (0:inf);  // the phase step's ramp, s
    parameter real TLOSS   = 0.0     from [0:inf);  // s (0: REF never lost)
    parameter real TBACK   = 0.0     from [0:inf);  // s
    parameter real VHI     = 1.8;
    parameter real KEDGE   = 20.0    from (0:inf);  // 10-90 % edge 0.7/(pi KEDGE) of a half period (22 ps at 125 MHz)
    parameter real ROUT    = 50.0    from (0:inf);  // source resistance, ohm
    parameter real TEDGE   = 2e-12   from (0:inf);  // largest time step near an edge, s
    parameter real TWIN    = 10e-12  from (0:inf);  // half-width of that window, s

    real t, ph, fnow, r, on, x, tnext, tlast;

    analog begin
        t = $abstime;
        if (FREF2 > 0 && t > TFSTEP) begin
            ph = FREF * TFSTEP + FREF2 * (t - TFSTEP);
            fnow = FREF2;
        end else begin
            ph = FREF * t;
            fnow = FREF;
        end
        r = (t - TPHSTEP) / TRAMP;
        ph = ph + DPH * min(max(r, 0.0), 1.0) - 0.25;   // starts low, a quarter cycle before an edge
        if (TLOSS > 0 && t >= TLOSS && t < TBACK)
            on = 0.0;
        else
            on = 1.0;

        I(REF) <+ (V(REF) - on * 0.5 * VHI * (1.0 + tanh(KEDGE * sin(2.0 * `M_PI * ph)))) / ROUT;

        // time step: edges where 2 ph is an integer (see model/vco.va)
        x = 2.0 * ph - floor(2.0 * ph);
        tnext = (1.0 - x) / (2.0 * fnow);
        tlast = x / (2.0 * fnow);
        if (tnext < TWIN || tlast < TWIN)
            $bound_step(TEDGE);
        else
            $bound_step(TEDGE + 0.8 * (tnext - TWIN));
    end
endmodule
