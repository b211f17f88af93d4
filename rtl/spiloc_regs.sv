// spiloc_regs -- register port (APB-style, on pclk, 50 MHz) and the power-down control, which
// acts from pclk alone and never waits on REF/2 (R8).
//
// Map (PADDR[3:0]; unmapped reads 0, writes ignored):
//   0 CTRL    rw  [0] PD  [1] HOLD  [2] START (write 1: rerun the calibration; reads 0)  [3] MANUAL
//                 (HOLD, START and MANUAL as written; MANUAL in force: CAL[0])
//   1 STATUS  ro  [0] LOCK (the pin)  [1] LOR  [2] CAL_FAIL  [3] OE (the output enable as it stands)
//                 [6:4] STATE (0 OFF 1 WAKE 2 AMP_TRIM 3 BAND_SEARCH 4 CLOSE 5 LOCKED 6 HOLD 7 CAL_FAIL)
//                 [7] PWRDN (analog powered down)
//   2 BAND    w: [3:0] override (used with MANUAL); r: the band code in use (shadow)
//   3 AMP     w: [4:0] override (used with MANUAL); r: the amplitude code in use (shadow)
//   4 ICP     rw  [1:0] pump current code as written, Icp = 100 uA x (1 + ICP); reset 1 (200 uA);
//                 the pump's code in force is CAL[2:1]
//   5 REACH   rw  [3:0] reach of a band in counts at VPRE (S/2, about 6 of 7.8 MHz); reset 6
//   6 CNT_L   ro  last calibration count [7:0];  7 CNT_H ro [2:0] = count [10:8]
//   8 DIAG    ro  [0] OSC_DEAD (the oscillator did not start in WAKE; CAL_FAIL is set too)
//   9 REACH_EDGE rw [3:0] reach beyond band 0 or band 15, in counts; reset 4 (REACH less the
//                 lock detector's blind spot; spiloc_seq)
//  10 CAL     ro  the calibration's configuration in force and START's outcome:
//                 [0] MANUAL in force  [2:1] ICP in force (the ICP pins)
//                 [4] START_PENDING (a START written, not yet taken or refused by the sequencer)
//                 [5] START_REFUSED (the last START the sequencer decided was refused: written in
//                 OFF, or in HOLD with HOLD still set; 0 when it was taken)
//  11 BAND_W  ro  [3:0] the BAND override as written (taken at the next calibration in MANUAL)
//  12 AMP_W   ro  [4:0] the AMP override as written (the same)
// MANUAL, the BAND and AMP overrides and ICP are taken when a calibration starts and held until
// the next one (spiloc_seq; review M3, M8): a write meanwhile is read back at 0, 4, 11 and 12 at
// once and comes into force (10, 2, 3 and the pins) only with the next calibration.
// There is no writable output enable (R9): OE is status only.
//
// START is an event toggle (start_tgl) carried in the configuration word (u_x_cfg), not by a
// crossing of its own: a handshake moves the whole word at once, so a START reaches the
// sequencer together with, or after, every register written before it (a START written after
// CTRL.MANUAL or the override codes acts with them). HOLD travels in the same word, so a CTRL
// write with both is one decision of the sequencer (START first, then HOLD at LOCKED: spiloc_seq).
// A START written while the last one has not yet been decided (st_start, the sequencer side's
// copy of the toggle, through u_x_stat) joins it: two toggles before one transfer would cancel,
// and no START is lost. The sequencer decides each START on the edge it arrives: taken, or
// refused with START_REFUSED set (st_refused travels with st_start, so the two agree).

// Power control (pclk): P_GATE -> P_DOWN -> P_UP -> P_RUN.
//   P_RUN   the sequencer runs; OEN is the sequencer's.
//   P_GATE  entered when PD is written or at reset: OEN forced low at once (retimed by the
//           buffer on the oscillator clock, which runs without REF); wait for GATED
//           (synchronised, u_x_gated), or PD_TO cycles with the oscillator stopped.
//   P_DOWN  CLR raised (only now, with GATED high: G2), PD pin high, sequencer held in OFF.
//   P_UP    PD cleared: analog on, sequencer runs (WAKE); CLR held until the sequencer asks to
//           release it (clr_rel, once the oscillator runs), then P_RUN. The sequencer raises OEN
//           only after it sees CLR low (u_x_clr).
// Reset enters P_GATE with PD high: the sequencer's OEN falls with the reset, and CLR is raised
// once GATED is seen (or after PD_TO with the oscillator stopped: at power-up).
module spiloc_regs #(
  parameter int CW = 11,
  parameter int PD_TO = 16            // pclk cycles: 320 ns at 50 MHz
) (
  input  logic        pclk,
  input  logic        rst_n,          // pclk domain reset (u_x_rst_p)
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  pwdata,         // bits 7:5 have no register
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  prdata,
  // status from REF/2 through the handshake u_x_stat
  input  logic [2:0]  st_state,
  input  logic        st_calfail,
  input  logic        st_dead,
  input  logic [3:0]  st_band,
  input  logic [4:0]  st_amp,
  input  logic [CW-1:0] st_count,
  input  logic        st_start,       // START toggle as decided on REF/2 (u_x_stat)
  input  logic        st_refused,     // the last START decided was refused (u_x_stat)
  input  logic        st_manual,      // MANUAL in force (u_x_stat)
  input  logic [1:0]  st_icp,         // ICP in force (u_x_stat)
  // synchronised levels
  input  logic        gated_s,        // buffer's GATED (u_x_gated)
  input  logic        clr_rel_s,      // sequencer asks to release CLR (u_x_clr_rel)
  input  logic        oen_s,          // the OEN pin (u_x_oen)
  input  logic        lor_fb_s,       // lor_fb (u_x_lor)
  input  logic        lor_wd,         // watchdog, already on pclk
  input  logic        lock_s,         // the LOCK pin (u_x_lock)
  // to the analog and the sequencer
  output logic        pd,             // PD pin
  output logic        clr,            // CLR pin
  output logic        oen_allow,      // OEN = sequencer's OEN and this
  output logic        run,            // 0 = sequencer held in OFF (asynchronous, u_x_rst_seq)
  output logic [21:0] cfg             // {start_tgl, hold, icp, reach_edge, reach, amp_ovr, band_ovr,
                                      //  manual}, to u_x_cfg
);
  localparam logic [1:0] P_GATE = 2'd0, P_DOWN = 2'd1, P_UP = 2'd2, P_RUN = 2'd3;

  logic [1:0] pst;
  logic [4:0] tmo;
  logic       c_pd, c_manual, start_tgl;
  logic [3:0] band_ovr, reach, reach_edge;
  logic [4:0] amp_ovr;
  logic [1:0] icp;
  logic       wr, hold_q;

  assign wr  = psel && penable && pwrite;
  assign cfg = {start_tgl, hold_q, icp, reach_edge, reach, amp_ovr, band_ovr, c_manual};

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      c_pd <= 1'b0; hold_q <= 1'b0; c_manual <= 1'b0; start_tgl <= 1'b0;
      band_ovr <= 4'd8; amp_ovr <= 5'd0; icp <= 2'd1; reach <= 4'd6; reach_edge <= 4'd4;
    end else if (wr) begin
      case (paddr)
        4'd0: begin
          c_pd <= pwdata[0]; hold_q <= pwdata[1]; c_manual <= pwdata[3];
          if (pwdata[2] && start_tgl == st_start) start_tgl <= ~start_tgl;  // else joins the one in flight
        end
        4'd2: band_ovr <= pwdata[3:0];
        4'd3: amp_ovr  <= pwdata[4:0];
        4'd4: icp      <= pwdata[1:0];
        4'd5: reach    <= pwdata[3:0];
        4'd9: reach_edge <= pwdata[3:0];
        default: ;
      endcase
    end

  always_comb begin
    prdata = 8'h00;
    if (psel)
      case (paddr)
        4'd0: prdata = {4'b0, c_manual, 1'b0, hold_q, c_pd};
        4'd1: prdata = {pst == P_DOWN, st_state, oen_s, st_calfail, lor_fb_s | lor_wd,
                        lock_s & ~(lor_fb_s | lor_wd)};
        4'd2: prdata = {4'b0, st_band};
        4'd3: prdata = {3'b0, st_amp};
        4'd4: prdata = {6'b0, icp};
        4'd5: prdata = {4'b0, reach};
        4'd6: prdata = st_count[7:0];
        4'd7: prdata = {5'b0, st_count[CW-1:8]};
        4'd8: prdata = {7'b0, st_dead};
        4'd9: prdata = {4'b0, reach_edge};
        4'd10: prdata = {2'b0, st_refused, start_tgl != st_start, 1'b0, st_icp, st_manual};
        4'd11: prdata = {4'b0, band_ovr};
        4'd12: prdata = {3'b0, amp_ovr};
        default: prdata = 8'h00;
      endcase
  end

  // power control
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      pst <= P_GATE; tmo <= '0; pd <= 1'b1; clr <= 1'b0; oen_allow <= 1'b0; run <= 1'b0;
    end else begin
      case (pst)
        P_GATE: begin
          oen_allow <= 1'b0; run <= 1'b0;
          if (gated_s || tmo == 5'(PD_TO - 1)) begin
            pst <= P_DOWN; pd <= 1'b1; clr <= 1'b1;
          end else tmo <= tmo + 1'b1;
        end
        P_DOWN: if (!c_pd) begin
          pst <= P_UP; pd <= 1'b0; run <= 1'b1;
        end
        P_UP: if (c_pd) begin
          pst <= P_GATE; tmo <= '0; run <= 1'b0;
        end else if (clr_rel_s) begin
          pst <= P_RUN; clr <= 1'b0; oen_allow <= 1'b1;
        end
        default: if (c_pd) begin                 // P_RUN
          pst <= P_GATE; tmo <= '0; oen_allow <= 1'b0; run <= 1'b0;
        end
      endcase
    end
endmodule
