// spiloc_ctrl -- the logic of SPILOC: sequencer, lock detector, loss of reference, frequency
// counters and registers, joined to the analog top (architecture, "Between spiloc_ctrl and
// spiloc_top").
//
// Clocks: REF/2 (ref2, a toggle of REFO, the received reference from spiloc_pfd: L4) for the
// sequencer and the lock detector, and out as DETCLK; FB (f/32) for lor; FB8 (f/8) for the two
// counters; pclk (50 MHz) for the registers, the power control and the watchdog.
// Crossings (every one a cell of spiloc_sync.sv, named here):
//   u_x_rst_ref  reset            rst_n -> REFO (the REF/2 toggle itself)
//   u_x_rst_r2   reset            rst_n -> REF/2 (plain: divider of REF, handshake ends)
//   u_x_rst_seq  reset            rst_n and power control's run -> REF/2 (sequencer, lockdet)
//   u_x_rst_p    reset            rst_n -> pclk
//   u_x_rst_fb   reset            rst_n and RSTB -> FB
//   u_x_rst_f8   reset            rst_n and RSTB -> FB8
//   u_x_cfg      handshake        pclk -> REF/2   {start, hold, icp, reach_edge, reach, amp_ovr,
//                                                  band_ovr, manual}
//   u_x_stat     handshake        REF/2 -> pclk   {state, cal_fail, osc_dead, band, amp, count,
//                                                  start decided, start refused, manual and icp
//                                                  in force}
//   u_x_lost     toggle           FB -> REF/2     REF lost (lor_fb rose)
//   u_x_clr      two-flop         pclk -> REF/2   CLR pin low (acknowledge of clr_rel)
//   u_x_clr_rel  two-flop         REF/2 -> pclk   release CLR (request)
//   u_x_gated    two-flop         pad -> pclk     GATED from the buffer
//   u_x_oen      two-flop         pad -> pclk     OEN pin, for STATUS.OE
//   u_x_lor      two-flop         FB -> pclk      lor_fb, for STATUS.LOR
//   u_x_lor_r2   reset            LOR -> REF/2    the lock flag's veto (lock_ok, below)
//   u_x_lock     two-flop         pins -> pclk    LOCK, for STATUS.LOCK
//   u_x_ref_fb   two-flop         REF/2 -> FB     REF/2 itself, for lor
//   u_x_ref_p    two-flop         REF/2 -> pclk   REF/16, for the watchdog
//   u_x_win_cal, u_x_ack_cal  request/acknowledge  REF/2 <-> FB8  calibration count window
//   u_x_win_ld,  u_x_ack_ld   request/acknowledge  REF/2 <-> FB8  lock detector window
// Outputs to the analog combine flops of two domains only where the plan asks for it:
// OEN = sequencer's enable AND power control's allow (PD acts from pclk at once, R8); ICP =
// the code in force, taken by the sequencer at a calibration's start (review M8);
// HOLD = sequencer's hold OR loss of reference (LOR holds the pump at once); LOCK = the
// sequencer's LOCKED AND lock_ok (AND NOT LOR, the direct path).
// The lock flag across a loss of REF: LOR drops LOCK at once, but it clears again a few FB
// cycles after REF returns, while the "REF lost" event (u_x_lost) needs three REF/2 edges to
// move the sequencer out of LOCKED, and a lock detector stopped with REF may lock on its first
// edge back from a count taken before the gap. A mask of NOT LOR alone lets LOCK rise in that
// interval with the oscillator off target. So LOR clears lock_ok at once (u_x_lor_r2 asserts
// asynchronously), and lock_ok is set again on REF/2 only with LOR gone for two REF/2 edges
// and the lock detector off (ld_en low: the sequencer outside CLOSE and LOCKED, which clears
// the detector). After any loss LOCK therefore rises only when the sequencer enters LOCKED
// from a detector that restarted after REF came back (NGOOD fresh windows), whatever the
// order in which LOR's fall and the event reach REF/2.
module spiloc_ctrl #(
  parameter int CW = 11
) (
  input  logic       rst_n,           // asynchronous reset, active low
  input  logic       pclk,            // register clock, 50 MHz
  input  logic       PSEL,
  input  logic       PENABLE,
  input  logic       PWRITE,
  input  logic [3:0] PADDR,
  input  logic [7:0] PWDATA,
  output logic [7:0] PRDATA,
  input  logic       REFO,            // received reference from spiloc_pfd (L4)
  input  logic       FB,              // f/32 from spiloc_div_cmos
  input  logic       FB8,             // f/8 from spiloc_div_cmos
  input  logic       RISING,          // spiloc_ampdet's decision
  input  logic       GATED,           // spiloc_outbuf's gated flag
  output logic       PD,              // 1 = analog powered down
  output logic       RSTB,            // 0 = divider held in reset
  output logic       EN,              // 1 = PFD runs
  output logic       HOLD,            // 1 = pump off, VCTRL held
  output logic       PRESET,          // 1 = VCTRL driven to VPRE
  output logic [1:0] ICP,
  output logic [4:0] AMP,
  output logic [3:0] BAND,
  output logic       OEN,             // output enable (retimed inside the buffer)
  output logic       CLR,             // buffer's static clear
  output logic       DETCLK,          // detector clock, REF/2
  output logic       SAMPLE,          // detector's sample
  output logic       LOCK,
  output logic       LOR,
  output logic       CAL_FAIL
);
  // ---- REF/2 and REF/16
  // The toggle's reset is released on REFO through its own synchroniser: rst_n's release is
  // asynchronous to REFO and would otherwise meet REFO's edge at the toggle (found with the flow).
  logic       ref2, rst_ref_n;
  logic [2:0] rdiv;
  spiloc_rst_sync u_x_rst_ref (.clk(REFO), .arst_n(rst_n), .rst_n(rst_ref_n));
  always_ff @(posedge REFO or negedge rst_ref_n)
    if (!rst_ref_n) ref2 <= 1'b0;
    else            ref2 <= ~ref2;
  assign DETCLK = ref2;

  // ---- resets
  logic rst_r2_n, rst_seq_n, rst_p_n, rst_fb_n, rst_f8_n;
  logic run, seq_rstb;
  spiloc_rst_sync u_x_rst_r2  (.clk(ref2), .arst_n(rst_n),            .rst_n(rst_r2_n));
  spiloc_rst_sync u_x_rst_seq (.clk(ref2), .arst_n(rst_n && run),     .rst_n(rst_seq_n));
  spiloc_rst_sync u_x_rst_p   (.clk(pclk), .arst_n(rst_n),            .rst_n(rst_p_n));
  spiloc_rst_sync u_x_rst_fb  (.clk(FB),   .arst_n(rst_n && seq_rstb), .rst_n(rst_fb_n));
  spiloc_rst_sync u_x_rst_f8  (.clk(FB8),  .arst_n(rst_n && seq_rstb), .rst_n(rst_f8_n));

  always_ff @(posedge ref2 or negedge rst_r2_n)
    if (!rst_r2_n) rdiv <= '0;
    else           rdiv <= rdiv + 1'b1;

  // ---- pclk side
  logic        pd_q, clr_q, oen_allow;
  logic [21:0] cfg_p, cfg_r;
  logic        gated_s, clr_rel_s, oen_s, lor_fb_s, lor_wd, ref_p_s;
  logic [2:0]  st_state;
  logic        st_calfail, st_dead, lock_s, st_start, st_refused, st_manual;
  logic [1:0]  st_icp;
  logic [3:0]  st_band;
  logic [4:0]  st_amp;
  logic [CW-1:0] st_count;

  spiloc_regs #(.CW(CW)) u_regs (
    .pclk(pclk), .rst_n(rst_p_n), .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE),
    .paddr(PADDR), .pwdata(PWDATA), .prdata(PRDATA),
    .st_state(st_state), .lock_s(lock_s), .st_calfail(st_calfail), .st_dead(st_dead), .st_band(st_band),
    .st_amp(st_amp), .st_count(st_count), .st_start(st_start), .st_refused(st_refused),
    .st_manual(st_manual), .st_icp(st_icp),
    .gated_s(gated_s), .clr_rel_s(clr_rel_s), .oen_s(oen_s), .lor_fb_s(lor_fb_s), .lor_wd(lor_wd),
    .pd(pd_q), .clr(clr_q), .oen_allow(oen_allow), .run(run), .cfg(cfg_p));

  // ---- REF/2 side
  logic          hold_s, start_ev, start_seen, start_take, start_refused, lost_ev, clr_low_s;
  logic          seq_manual;
  logic          seq_en, seq_preset, seq_hold, seq_oen, seq_clr_rel, seq_lock, seq_calfail;
  logic          seq_dead, ld_en, ld_locked;
  logic [2:0]    seq_state;
  logic [CW-1:0] last_count;
  logic          win_cal, win_ld, gate_cal, gate_ld, ack_cal, ack_ld;
  logic [CW-1:0] cnt_cal, cnt_ld;
  logic          lor_fb, lost_tgl, ref_fb_s, clr_n;
  logic          lor_any, ref_ok, lock_ok;

  assign clr_n = ~clr_q;

  spiloc_hs_bus #(.W(22), .INIT({1'b0, 1'b0, 2'd1, 4'd4, 4'd6, 5'd0, 4'd8, 1'b0})) u_x_cfg (
    .s_clk(pclk), .s_rst_n(rst_p_n), .s_d(cfg_p), .d_clk(ref2), .d_rst_n(rst_r2_n), .d_q(cfg_r));
  spiloc_hs_bus #(.W(19 + CW), .INIT({3'd0, 1'b0, 1'b0, 4'd8, 5'd0, CW'(0), 1'b0, 1'b0, 1'b0, 2'd1}))
  u_x_stat (
    .s_clk(ref2), .s_rst_n(rst_r2_n),
    .s_d({seq_state, seq_calfail, seq_dead, BAND, AMP, last_count, start_seen, start_refused,
          seq_manual, ICP}),
    .d_clk(pclk), .d_rst_n(rst_p_n),
    .d_q({st_state, st_calfail, st_dead, st_band, st_amp, st_count, st_start, st_refused,
          st_manual, st_icp}));
  // START: a change of the toggle in the configuration word, so it arrives with (or after) the
  // registers written before it, and with the HOLD bit of the same write (spiloc_regs).
  // start_seen is reset with the word (rst_r2_n), so neither a reset nor a power-down (which
  // resets only the sequencer) makes a false event. The sequencer decides each START on the
  // edge it arrives (start_take; spiloc_seq's header); start_refused keeps the last decision and
  // travels to STATUS with start_seen in one word.
  always_ff @(posedge ref2 or negedge rst_r2_n)
    if (!rst_r2_n) begin
      start_seen <= 1'b0; start_refused <= 1'b0;
    end else begin
      start_seen <= cfg_r[21];
      if (start_ev) start_refused <= !start_take;
    end
  assign start_ev = cfg_r[21] ^ start_seen;
  assign hold_s   = cfg_r[20];                         // CTRL.HOLD, in the same word as START
  spiloc_tgl_rx u_x_lost    (.clk(ref2), .rst_n(rst_seq_n), .tgl(lost_tgl),  .pulse(lost_ev));
  spiloc_sync2  u_x_clr     (.clk(ref2), .rst_n(rst_seq_n), .d(clr_n),       .q(clr_low_s));
  spiloc_sync2  u_x_clr_rel (.clk(pclk), .rst_n(rst_p_n),   .d(seq_clr_rel), .q(clr_rel_s));
  spiloc_sync2  u_x_gated   (.clk(pclk), .rst_n(rst_p_n),   .d(GATED),       .q(gated_s));
  spiloc_sync2  u_x_oen     (.clk(pclk), .rst_n(rst_p_n),   .d(OEN),         .q(oen_s));
  spiloc_sync2  u_x_lor     (.clk(pclk), .rst_n(rst_p_n),   .d(lor_fb),      .q(lor_fb_s));
  spiloc_sync2  u_x_lock    (.clk(pclk), .rst_n(rst_p_n),   .d(LOCK),        .q(lock_s));
  spiloc_sync2  u_x_ref_fb  (.clk(FB),   .rst_n(rst_fb_n),  .d(ref2),        .q(ref_fb_s));
  spiloc_sync2  u_x_ref_p   (.clk(pclk), .rst_n(rst_p_n),   .d(rdiv[2]),     .q(ref_p_s));
  spiloc_sync2  u_x_win_cal (.clk(FB8),  .rst_n(rst_f8_n),  .d(win_cal),     .q(gate_cal));
  spiloc_sync2  u_x_ack_cal (.clk(ref2), .rst_n(rst_seq_n), .d(gate_cal),    .q(ack_cal));
  spiloc_sync2  u_x_win_ld  (.clk(FB8),  .rst_n(rst_f8_n),  .d(win_ld),      .q(gate_ld));
  spiloc_sync2  u_x_ack_ld  (.clk(ref2), .rst_n(rst_seq_n), .d(gate_ld),     .q(ack_ld));

  spiloc_seq #(.CW(CW)) u_seq (
    .clk(ref2), .rst_n(rst_seq_n), .hold_s(hold_s), .start_ev(start_ev), .start_take(start_take),
    .lost_ev(lost_ev), .clr_low_s(clr_low_s), .manual(cfg_r[0]), .band_ovr(cfg_r[4:1]),
    .amp_ovr(cfg_r[9:5]), .icp_w(cfg_r[19:18]), .reach(cfg_r[13:10]), .reach_edge(cfg_r[17:14]),
    .rising(RISING), .raw(cnt_cal), .ack(ack_cal), .win(win_cal),
    .ld_locked(ld_locked), .ld_en(ld_en), .state(seq_state), .band(BAND), .amp(AMP),
    .rstb(seq_rstb), .en(seq_en), .preset(seq_preset), .hold_o(seq_hold), .oen(seq_oen),
    .clr_rel(seq_clr_rel), .sample(SAMPLE), .lock_o(seq_lock), .calfail(seq_calfail),
    .osc_dead(seq_dead), .last_count(last_count), .manual_q(seq_manual), .icp(ICP));

  spiloc_lockdet #(.CW(CW)) u_lockdet (
    .clk(ref2), .rst_n(rst_seq_n), .en(ld_en), .raw(cnt_ld), .ack(ack_ld), .win(win_ld),
    .locked(ld_locked));

  // ---- FB8 side
  spiloc_fcount #(.CW(CW)) u_fcount_cal (.fb8(FB8), .rst_n(rst_f8_n), .gate(gate_cal), .cnt(cnt_cal));
  spiloc_fcount #(.CW(CW)) u_fcount_ld  (.fb8(FB8), .rst_n(rst_f8_n), .gate(gate_ld),  .cnt(cnt_ld));

  // ---- FB side and the watchdog
  spiloc_lor u_lor (
    .fb(FB), .fb_rst_n(rst_fb_n), .ref_fb(ref_fb_s), .lor_fb(lor_fb), .lost_tgl(lost_tgl),
    .pclk(pclk), .p_rst_n(rst_p_n), .ref_p(ref_p_s), .lor_wd(lor_wd));

  // ---- the lock flag's veto (see the header): cleared at once by LOR, set on REF/2 only with
  // LOR gone two edges and the lock detector off
  assign lor_any = lor_fb | lor_wd;
  spiloc_rst_sync u_x_lor_r2 (.clk(ref2), .arst_n(rst_n && !lor_any), .rst_n(ref_ok));
  always_ff @(posedge ref2 or negedge ref_ok)
    if (!ref_ok)     lock_ok <= 1'b0;
    else if (!ld_en) lock_ok <= 1'b1;

  // ---- outputs
  assign PD       = pd_q;
  assign CLR      = clr_q;
  assign OEN      = seq_oen & oen_allow;
  assign RSTB     = seq_rstb;
  assign EN       = seq_en;
  assign PRESET   = seq_preset;
  assign HOLD     = seq_hold | lor_any;
  assign LOR      = lor_any;
  assign LOCK     = seq_lock & lock_ok & ~lor_any;
  assign CAL_FAIL = seq_calfail;
endmodule
