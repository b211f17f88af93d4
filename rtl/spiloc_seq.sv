// spiloc_seq -- the start-up sequencer of SPILOC, on REF/2 (62.5 MHz at 125 MHz; one cycle 16 ns).
//
// States: OFF, WAKE, AMP_TRIM, BAND_SEARCH, CLOSE, LOCKED, HOLD, CAL_FAIL (STATUS[6:4]).
//  WAKE       bias and oscillator on, VCTRL preset, BAND 8, AMP 0; divider released. After
//             WAKE_CYC cycles (100: 1.56 us at 128.1 MHz, at least 1.5 us at every accepted REF;
//             L3) one short count (OSC_WIN) checks that the oscillator runs (OSC_MIN counts);
//             then CLR is released (request clr_rel, seen back as CLR low), then OEN rises; the
//             output stays enabled from here on, gated only in power-down (R9). An oscillator
//             that fails OSC_TRIES checks ends in CAL_FAIL with CLR held and OEN low.
//  AMP_TRIM   BAND 8, VCTRL preset, from AMP 0. One step every 32 cycles (L6): SAMPLE high for 4
//             cycles (changed on the falling edge of REF/2, never where the detector decides), AMP
//             stepped one cycle after SAMPLE falls, RISING read 28 edges (448 ns at 125 MHz)
//             after the step: the core's header gate settles with a 160 ns pole (its noise filter).
//             The first step that does not raise the amplitude stops the trim; the code before it is kept.
//             The first SAMPLE is requested on the calibration's first edge after WAKE (AMP 0 since
//             power-up), and AMP_DROP cycles after AMP fell to 0 with the oscillator running on
//             another code (a START; a REF gap in the trim): T_DROP, then the steps (T_STEP).
//  BAND_SEARCH VCTRL preset to VPRE. Bisection for p, the number of bands whose count is at or
//             above TARGET (frequency falls with BAND): a band is counted (SETTLE, and PRESET
//             high PRE_SETTLE cycles, then a window of 128 REF cycles) and [lo, hi) narrowed
//             until lo = hi = p; every count is stored as the bracket's end, so bands p-1 and
//             p have both been counted when the search ends, and the one nearer TARGET is
//             chosen (R6). p = 0 or 16 (beyond band 0 or band 15) chooses that band. A chosen band that misses TARGET by more than
//             REACH counts is CAL_FAIL; beyond band 0 or band 15 the limit is REACH_EDGE, smaller
//             by the lock detector's blind spot: a loop railed at the outer band's edge within
//             one lock-window count (0.8 %) of the target would pass the count-only lock
//             detector, so such a target must fail here instead.
//             Sub-phases of this state also carry the re-checks: leaving HOLD, REF back after a
//             loss (count with VCTRL held) and loss of lock with REF present (S2: VCTRL preset,
//             PRE_SETTLE, count): within REACH -> CLOSE again, else a search with AMP kept
//             (MANUAL: CAL_FAIL); and the preset (PRE_SETTLE) before a CLOSE on the pair's other
//             band or on MANUAL's codes.
//  CLOSE      pump and detector on; the lock detector runs. LOCKED when it locks. CLOSE_TO
//             cycles (500: 8 us at 125 MHz) without lock: after a fresh calibration, the pair's
//             other band once, then CAL_FAIL; after a re-check, the search once more (R7).
//  LOCKED     LOCK high. Lock lost with REF present -> S2 re-check; REF lost and back ->
//             re-check with VCTRL held; HOLD (written at any time) acts only here.
//  HOLD       pump off, VCTRL held; no flop of state or code moves until HOLD is cleared (R8):
//             the only transition is the exit, to the held re-check (or, with a START that
//             arrives with HOLD cleared, to a new calibration).
//  CAL_FAIL   flag high, loop open (EN low, VCTRL preset), LOCK low; left only by START, PD or
//             reset.
// MANUAL: no trims; CLOSE on the override codes (BAND/AMP registers), CAL_FAIL on a timeout.
//
// The configuration (review M3, M8): MANUAL, the BAND and AMP overrides and ICP are taken from
// the configuration word at a calibration's start (cal_go: the end of WAKE, or a START) and held
// until the next one; re-checks and renewed searches use the codes taken then (manual_q, icp).
// A register written meanwhile waits for the next calibration. REACH and REACH_EDGE are read
// where they are used (one comparison each, in S_PICK and S_CHKC).
// START (start_ev, one cycle; start_take says it acted, else spiloc_ctrl reports it refused):
//   OFF        refused (the sequencer is held in power-down or reset, or leaves OFF for WAKE on
//              the next edge: the power-up calibrates anyway).
//   WAKE       taken: WAKE runs on (its bias wait, oscillator check and CLR release are not
//              repeated) and the calibration that ends it takes the configuration then.
//   AMP_TRIM, BAND_SEARCH, CLOSE, LOCKED, CAL_FAIL: taken: the calibration restarts at once with
//              the configuration now; a count in progress is aborted (fw_abort, its result
//              dropped) and the lock detector stops (ld_en falls on the next edge, which aborts
//              its window and clears it). From CAL_FAIL after a dead oscillator: WAKE again.
//   HOLD       taken only when it arrives with HOLD cleared (both come in one configuration word,
//              so one CTRL write is one decision): the calibration restarts instead of the held
//              re-check. With HOLD still set every flop is frozen (R8): refused.
// START acts before HOLD: a write of HOLD and START together in LOCKED (or during a calibration)
// reruns the calibration, and HOLD, a level, acts when it reaches LOCKED.
// The preset (review M6): a count taken at VPRE and a CLOSE after a preset wait until PRESET has
// been high for PRE_SETTLE cycles in a row (pre_tm), counted from the end of WAKE's bias wait.
module spiloc_seq #(
  parameter int CW = 11,
  parameter int WAKE_CYC = 100,
  parameter int OSC_WIN = 8,          // 16 REF cycles: 64 counts at lock
  parameter int OSC_MIN = 32,         // counts: the oscillator runs (above half its frequency)
  parameter int OSC_TRIES = 3,
  parameter int SETTLE = 8,           // cycles after a band switch (128 ns)
  // PRE_SETTLE: PRESET high this many cycles before a count at VPRE or a CLOSE (review M6). C1
  // is charged through R and the pump's preset gate (XMXC1/XMXC2 in spiloc_cp, about 300 ohm at
  // tt) from A1. Sized by hand at ss (spiloc_lf header, benches/cells/lf_ac.sp, run of
  // 2026-12-22: R 23.06 kohm, C1 33.00 pF, 0.5 kohm allowed for the gate): tau = 0.78 us,
  // 3 tau = 2.33 us; at the highest accepted REF, 128.1 MHz, a REF/2 cycle is 15.61 ns: 149
  // cycles. 160 cycles = 2.50 us at 128.1 MHz (2.56 us at 125 MHz) = 3.2 tau.
  // Measured (benches/cells/cp_preset.sp, PRESET from C1 and VCTRL at either rail, runs of
  // 2026-12-23): C1 settles slower than R C1 (about 1.0 us at ss; the cause is not traced),
  // so at 2.498 us C1 is still -70 / +80 mV from its level at ss (-32 / +42 mV tt,
  // -9 / +11 mV ff), not the 37 mV of the hand figure; VCTRL, which the oscillator's count sees,
  // is -19 / +23 mV off at ss (-9 / +13 tt, -2 / +3 ff): 3.0 MHz at 133 MHz/V (ss, 128.1 MHz),
  // under a count (8.0 MHz). In WAKE the count starts after the bias wait (W_BIAS): VPRE
  // settles within 1 % 0.68 us after PD falls at ss (spiloc_bias).
  parameter int PRE_SETTLE = 160,
  // AMP_DROP: cycles from AMP's fall to 0 with the oscillator running (a START, a REF gap in the
  // trim) to the first SAMPLE request, so the hold takes the amplitude of AMP 0, not the header's
  // remains of the code before (its gate behind the 160 ns filter, XRF and XCF in
  // spiloc_vco_core). Measured on the drawn core (benches/cells/start_trim_step.sp, runs of
  // 2026-12-25 at tt and ff): the fall from the kept code to AMP 0 is 30 % (tt, AMP 10; ff, AMP 11)
  // of the amplitude, settling with tau 157 / 122 ns, and the step AMP 0 -> 1 adds
  // 4.2 / 3.4 %, where the detector turns at 2 to 3 % (spiloc_ampdet's header): the remains must
  // be a small part of its 2.5 % share, 0.1 % of the amplitude (1/25 of it).
  // t = 160 ns x ln(0.30 / 0.001) = 160 ns x 5.70 = 913 ns = 58.5 cycles at 128.1 MHz (the
  // shortest cycle, 15.61 ns). 64 cycles = 999 ns at 128.1 MHz (1.02 us at 125 MHz) = 6.2 tau:
  // remains 0.30 x exp(-6.24) = 0.06 %, and 0.1 % for a filter up to 175 ns.
  parameter int AMP_DROP = 64,
  parameter int CAL_WIN = 64,         // 128 REF cycles: 512 counts at N = 32, 7.8 MHz a count
  parameter int TARGET = 512,
  parameter int CLOSE_TO = 500,       // 8 us at 125 MHz
  parameter int TRIM_BAND = 8
) (
  input  logic          clk,          // REF/2
  input  logic          rst_n,        // u_x_rst_seq: reset, or power control not in P_UP/P_RUN
  input  logic          hold_s,       // CTRL.HOLD (in u_x_cfg, with START)
  input  logic          start_ev,     // CTRL.START (toggle in u_x_cfg), one cycle
  output logic          start_take,   // START acted on (else refused): see the header
  input  logic          lost_ev,      // REF was lost (u_x_lost)
  input  logic          clr_low_s,    // the CLR pin is low (u_x_clr)
  input  logic          manual,       // configuration (u_x_cfg), as written: taken at cal_go
  input  logic [3:0]    band_ovr,
  input  logic [4:0]    amp_ovr,
  input  logic [1:0]    icp_w,
  input  logic [3:0]    reach,        // counts: a band reaches TARGET from VPRE (S/2)
  input  logic [3:0]    reach_edge,   // counts: the same beyond band 0 or band 15 (see below)
  input  logic          rising,       // detector decision, valid 1 ns after a DETCLK edge
  input  logic [CW-1:0] raw,          // calibration counter bits
  input  logic          ack,          // its gate echo (u_x_ack_cal)
  output logic          win,          // its window (u_x_win_cal)
  input  logic          ld_locked,
  output logic          ld_en,
  output logic [2:0]    state,
  output logic [3:0]    band,
  output logic [4:0]    amp,
  output logic          rstb,
  output logic          en,
  output logic          preset,
  output logic          hold_o,
  output logic          oen,
  output logic          clr_rel,
  output logic          sample,
  output logic          lock_o,
  output logic          calfail,
  output logic          osc_dead,
  output logic [CW-1:0] last_count,
  output logic          manual_q,     // MANUAL in force (taken at the calibration's start)
  output logic [1:0]    icp           // ICP in force, to the pump (taken at the calibration's start)
);
  localparam logic [2:0] OFF = 3'd0, WAKE = 3'd1, AMP_TRIM = 3'd2, BAND_SEARCH = 3'd3,
                         CLOSE = 3'd4, LOCKED = 3'd5, HOLD = 3'd6, CAL_FAIL = 3'd7;
  // sub-phases
  localparam logic [2:0] W_BIAS = 3'd0, W_CHECK = 3'd1, W_CLR = 3'd2, W_OEN = 3'd3;
  localparam logic [2:0] T_DROP = 3'd0, T_STEP = 3'd1;
  localparam logic [2:0] S_INIT = 3'd0, S_SET = 3'd1, S_SETTLE = 3'd2, S_COUNT = 3'd3,
                         S_PICK = 3'd4, S_CHK = 3'd5, S_CHKC = 3'd6, S_PRE = 3'd7;

  // ---- registers
  logic [2:0]    ph, n_ph, n_state;
  logic [9:0]    tm, n_tm;
  logic [4:0]    tph, n_tph;
  logic          stepped, n_stepped;
  logic [3:0]    n_band, alt, n_alt;
  logic [4:0]    n_amp, lo, hi, n_lo, n_hi;
  logic [CW-1:0] cnt_a, cnt_b, n_cnt_a, n_cnt_b, n_last;
  logic          alt_ok, n_alt_ok, alt_tried, n_alt_tried, fresh, n_fresh, chk_held, n_chk_held;
  logic [1:0]    tries, n_tries;
  logic          n_rstb, n_en, n_preset, n_hold_o, n_oen, n_clr_rel, n_lock, n_calfail, n_dead;
  logic          samp_req, n_samp_req, n_ld_en, cal_go;
  logic          n_manual_q, frz;
  logic [1:0]    n_icp;
  logic [7:0]    pre_tm, n_pre_tm;
  logic          pre_ok;

  // ---- the calibration count
  logic          fw_start, fw_abort, fw_busy, fw_done, fw_ok;
  logic [7:0]    fw_len;
  logic [CW-1:0] fw_count, c;

  assign frz        = (state == HOLD) && hold_s;     // HOLD: every flop frozen (R8)
  assign start_take = start_ev && !frz && (state != OFF);
  assign pre_ok     = (pre_tm == 8'(PRE_SETTLE));

  spiloc_fwin #(.CW(CW), .LW(8)) u_win (
    .clk(clk), .rst_n(rst_n), .frz(state == HOLD), .start(fw_start), .abort(fw_abort),
    .len(fw_len), .raw(raw), .ack(ack), .win(win), .busy(fw_busy), .done(fw_done), .ok(fw_ok),
    .count(fw_count));

  assign c = fw_ok ? fw_count : '0;

  // distances to TARGET (CW + 1 bits, signed where needed)
  logic [CW:0] da, db, dc;
  logic [CW:0] reach_w, reach_e;
  assign reach_w = (CW + 1)'(reach);
  assign reach_e = (CW + 1)'(reach_edge);
  assign da = {1'b0, cnt_a} - (CW + 1)'(TARGET);     // band p-1 counts at or above TARGET
  assign db = (CW + 1)'(TARGET) - {1'b0, cnt_b};     // band p counts below TARGET
  assign dc = (c >= CW'(TARGET)) ? {1'b0, c} - (CW + 1)'(TARGET) : (CW + 1)'(TARGET) - {1'b0, c};

  // the trim stops: the step read now did not raise the amplitude, or the top code is reached
  logic trim_stop;
  assign trim_stop = (state == AMP_TRIM) && (tph == 5'd0) && stepped && (!rising || amp == 5'd31);

  logic [3:0] mid;                                   // lo + hi <= 31: the sum fits 5 bits
  assign mid = 4'((lo + hi) >> 1);

  always_comb begin
    n_state = state; n_ph = ph; n_tm = tm; n_tph = tph; n_stepped = stepped;
    n_band = band; n_amp = amp; n_lo = lo; n_hi = hi; n_cnt_a = cnt_a; n_cnt_b = cnt_b;
    n_alt = alt; n_alt_ok = alt_ok; n_alt_tried = alt_tried; n_fresh = fresh;
    n_chk_held = chk_held; n_tries = tries; n_last = last_count;
    n_manual_q = manual_q; n_icp = icp;
    n_rstb = rstb; n_oen = oen; n_clr_rel = clr_rel; n_calfail = calfail; n_dead = osc_dead;
    n_samp_req = 1'b0;
    fw_start = 1'b0; fw_abort = 1'b0; fw_len = 8'(CAL_WIN); cal_go = 1'b0;

    if (start_take && state != WAKE) begin
      // START (see the header): the calibration restarts; a count in progress ends unused
      fw_abort = 1'b1; n_calfail = 1'b0; n_tm = '0;
      if (state == CAL_FAIL && osc_dead) begin
        n_dead = 1'b0; n_state = WAKE; n_ph = W_BIAS;
      end else begin
        cal_go = 1'b1;
      end
    end else case (state)
      OFF: begin
        n_state = WAKE; n_ph = W_BIAS; n_tm = '0; n_band = 4'(TRIM_BAND); n_amp = '0;
      end

      WAKE: case (ph)
        W_BIAS: begin
          n_tm = tm + 1'b1;
          if (tm == 10'd1) n_rstb = 1'b1;                  // divider out of reset
          if (tm >= 10'(WAKE_CYC - 1) && !fw_busy) begin
            fw_start = 1'b1; fw_len = 8'(OSC_WIN); n_ph = W_CHECK;
          end
        end
        W_CHECK: begin
          fw_len = 8'(OSC_WIN);
          if (lost_ev) begin
            fw_abort = 1'b1; n_ph = W_BIAS;                 // REF gap: count again
          end else if (fw_done) begin
            if (c >= CW'(OSC_MIN)) begin
              n_clr_rel = 1'b1; n_ph = W_CLR;
            end else if (tries == 2'(OSC_TRIES - 1)) begin
              n_state = CAL_FAIL; n_calfail = 1'b1; n_dead = 1'b1; n_tries = '0;
            end else begin
              n_tries = tries + 1'b1; fw_start = 1'b1;
            end
          end
        end
        W_CLR: if (clr_low_s) begin
          n_oen = 1'b1; n_ph = W_OEN; n_tm = '0;
        end
        default: begin                                    // W_OEN
          n_tm = tm + 1'b1;
          if (tm == 10'd3) begin
            n_tries = '0; cal_go = 1'b1;
          end
        end
      endcase

      AMP_TRIM: begin
        if (lost_ev) begin                                // REF gap: the hold is stale
          n_ph = T_DROP; n_tm = '0; n_stepped = 1'b0; n_amp = '0;
        end else if (ph == T_DROP) begin                  // AMP 0 settles (AMP_DROP)
          n_tm = tm + 1'b1;
          if (tm == 10'(AMP_DROP - 1)) begin
            n_ph = T_STEP; n_tph = '0; n_samp_req = 1'b1;
          end
        end else begin
          n_tph = tph + 1'b1;
          n_samp_req = (n_tph < 5'd4);
          if (trim_stop) begin
            if (!rising) n_amp = amp - 1'b1;              // keep the last code that raised it
            n_state = BAND_SEARCH; n_ph = S_INIT; n_samp_req = 1'b0;
          end else if (tph == 5'd4) begin
            n_amp = amp + 1'b1; n_stepped = 1'b1;         // one cycle after SAMPLE fell
          end
        end
      end

      BAND_SEARCH: begin
        if (lost_ev && ph != S_INIT && ph != S_PICK) begin
          fw_abort = 1'b1; n_tm = '0;
          if (ph == S_SET || ph == S_SETTLE || ph == S_COUNT) n_ph = S_INIT;
          else if (ph == S_CHKC) n_ph = S_CHK;
        end else case (ph)
          S_INIT: begin
            n_lo = '0; n_hi = 5'd16; n_ph = S_SET;
          end
          S_SET: begin
            n_band = mid; n_tm = '0; n_ph = S_SETTLE;
          end
          S_SETTLE: begin
            n_tm = tm + 1'b1;
            if (tm >= 10'(SETTLE - 1) && pre_ok && !fw_busy) begin
              fw_start = 1'b1; n_ph = S_COUNT;
            end
          end
          S_COUNT: if (fw_done) begin
            n_last = c;
            if (c >= CW'(TARGET)) begin n_lo = {1'b0, band} + 1'b1; n_cnt_a = c; end
            else                  begin n_hi = {1'b0, band};        n_cnt_b = c; end
            n_ph = (n_lo == n_hi) ? S_PICK : S_SET;
          end
          S_PICK: begin
            n_fresh = 1'b1; n_alt_tried = 1'b0; n_tm = '0;
            if (lo == 5'd0) begin                          // beyond band 0's centre
              n_band = 4'd0; n_alt_ok = 1'b0;
              n_state = (db > reach_e) ? CAL_FAIL : CLOSE;
            end else if (lo == 5'd16) begin                // beyond band 15's centre
              n_band = 4'd15; n_alt_ok = 1'b0;
              n_state = (da > reach_e) ? CAL_FAIL : CLOSE;
            end else begin
              n_alt_ok = 1'b1;
              if (da <= db) begin
                n_band = 4'(lo - 1'b1); n_alt = lo[3:0];
                n_state = (da > reach_w) ? CAL_FAIL : CLOSE;
              end else begin
                n_band = lo[3:0]; n_alt = 4'(lo - 1'b1);
                n_state = (db > reach_w) ? CAL_FAIL : CLOSE;
              end
            end
            if (n_state == CAL_FAIL) n_calfail = 1'b1;
          end
          S_CHK: begin
            n_tm = tm + 1'b1;
            if ((chk_held ? tm >= 10'(SETTLE - 1) : pre_ok) && !fw_busy) begin
              fw_start = 1'b1; n_ph = S_CHKC;
            end
          end
          S_CHKC: if (fw_done) begin
            n_last = c; n_tm = '0;
            if (dc <= reach_w) begin
              n_state = CLOSE; n_fresh = 1'b0;             // re-close
            end else if (manual_q) begin
              n_state = CAL_FAIL; n_calfail = 1'b1;
            end else begin
              n_ph = S_INIT;                               // search again, AMP kept
            end
          end
          default: begin                                   // S_PRE: preset, then CLOSE
            if (pre_ok) begin n_state = CLOSE; n_tm = '0; end
          end
        endcase
      end

      CLOSE: begin
        n_tm = tm + 1'b1;
        if (lost_ev) begin
          n_state = BAND_SEARCH; n_ph = S_CHK; n_chk_held = 1'b1; n_tm = '0;
        end else if (ld_locked) begin
          n_state = LOCKED;
        end else if (tm >= 10'(CLOSE_TO - 1)) begin
          n_tm = '0;
          if (fresh && alt_ok && !alt_tried) begin
            n_band = alt; n_alt_tried = 1'b1; n_state = BAND_SEARCH; n_ph = S_PRE;
          end else if (!fresh && !manual_q) begin
            n_state = BAND_SEARCH; n_ph = S_INIT;
          end else begin
            n_state = CAL_FAIL; n_calfail = 1'b1;
          end
        end
      end

      LOCKED: begin
        n_tm = '0;
        if (lost_ev) begin
          n_state = BAND_SEARCH; n_ph = S_CHK; n_chk_held = 1'b1;
        end else if (!ld_locked) begin                     // S2: lock lost, REF present
          n_state = BAND_SEARCH; n_ph = S_CHK; n_chk_held = 1'b0;
        end else if (hold_s) begin
          n_state = HOLD;
        end
      end

      HOLD: if (!hold_s) begin
        n_state = BAND_SEARCH; n_ph = S_CHK; n_chk_held = 1'b1; n_tm = '0;
      end

      default: ;                                          // CAL_FAIL: left by START (above)
    endcase

    // a fresh calibration: the configuration is taken here and held until the next one; then
    // the trims, or MANUAL's codes after a preset. The trim's first SAMPLE: at once after WAKE
    // (AMP 0 since power-up), else (a START) after AMP_DROP cycles at AMP 0
    if (cal_go) begin
      n_manual_q = manual; n_icp = icp_w;
      if (manual) begin
        n_state = BAND_SEARCH; n_ph = S_PRE; n_tm = '0; n_band = band_ovr; n_amp = amp_ovr;
        n_fresh = 1'b1; n_alt_ok = 1'b0;
      end else begin
        n_state = AMP_TRIM; n_tph = '0; n_stepped = 1'b0; n_amp = '0; n_tm = '0;
        n_band = 4'(TRIM_BAND);
        if (state == WAKE) begin n_ph = T_STEP; n_samp_req = 1'b1; end
        else                     n_ph = T_DROP;
      end
    end

    // outputs, registered with the state they belong to
    n_en     = (n_state == CLOSE) || (n_state == LOCKED);
    n_ld_en  = n_en;
    n_lock   = (n_state == LOCKED);
    n_hold_o = (n_state == HOLD) ||
               (n_state == BAND_SEARCH && (n_ph == S_CHK || n_ph == S_CHKC) && n_chk_held);
    n_preset = (n_state == WAKE) || (n_state == AMP_TRIM) || (n_state == CAL_FAIL) ||
               (n_state == BAND_SEARCH && !n_hold_o);
    // cycles of PRESET high in a row, from the end of WAKE's bias wait
    if (!preset || (state == WAKE && ph == W_BIAS)) n_pre_tm = '0;
    else if (!pre_ok)                               n_pre_tm = pre_tm + 1'b1;
    else                                            n_pre_tm = pre_tm;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF; ph <= '0; tm <= '0; tph <= '0; stepped <= 1'b0;
      band <= 4'(TRIM_BAND); amp <= '0; lo <= '0; hi <= 5'd16; cnt_a <= '0; cnt_b <= '0;
      alt <= '0; alt_ok <= 1'b0; alt_tried <= 1'b0; fresh <= 1'b0; chk_held <= 1'b0;
      tries <= '0; last_count <= '0;
      rstb <= 1'b0; en <= 1'b0; preset <= 1'b0; hold_o <= 1'b0; oen <= 1'b0; clr_rel <= 1'b0;
      lock_o <= 1'b0; calfail <= 1'b0; osc_dead <= 1'b0; samp_req <= 1'b0; ld_en <= 1'b0;
      manual_q <= 1'b0; icp <= 2'd1; pre_tm <= '0;
    end else if (!frz) begin                             // HOLD: every flop frozen (R8)
      state <= n_state; ph <= n_ph; tm <= n_tm; tph <= n_tph; stepped <= n_stepped;
      band <= n_band; amp <= n_amp; lo <= n_lo; hi <= n_hi; cnt_a <= n_cnt_a; cnt_b <= n_cnt_b;
      alt <= n_alt; alt_ok <= n_alt_ok; alt_tried <= n_alt_tried; fresh <= n_fresh;
      chk_held <= n_chk_held; tries <= n_tries; last_count <= n_last;
      rstb <= n_rstb; en <= n_en; preset <= n_preset; hold_o <= n_hold_o; oen <= n_oen;
      clr_rel <= n_clr_rel; lock_o <= n_lock; calfail <= n_calfail; osc_dead <= n_dead;
      samp_req <= n_samp_req; ld_en <= n_ld_en;
      manual_q <= n_manual_q; icp <= n_icp; pre_tm <= n_pre_tm;
    end

  // SAMPLE changes on the falling edge of REF/2, half a cycle after the request, so it never
  // changes at a rising DETCLK edge, where the detector decides. The trim's last decision is
  // already valid there (RISING settles 1 ns after the rising edge), so a stopping trim starts
  // no SAMPLE it would cut short.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sample <= 1'b0;
    else        sample <= samp_req && !trim_stop;
endmodule
