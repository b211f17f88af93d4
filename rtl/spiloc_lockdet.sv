// spiloc_lockdet -- lock detector on REF/2. While en (the sequencer in CLOSE or LOCKED) it counts
// FB8 over back-to-back windows of 32 REF cycles (LEN = 16 REF/2 cycles; 128 counts at N = 32)
// with its own counter. locked rises after NGOOD windows in a row within +-TOL counts of TGT,
// and falls after NBAD bad windows in a row. A window that began while en was low is not used.
// en low clears it (HOLD, search, power-down). The plan's "PFD pulses stay short" has no input
// at the interface (UP/DN stay in the analog top); the count alone decides.
module spiloc_lockdet #(
  parameter int CW = 11,
  parameter int LEN = 16,             // REF/2 cycles a window (32 REF cycles)
  parameter int TGT = 128,            // f/8 counts a window at lock: LEN x 8
  parameter int TOL = 1,              // +-1 count = +-0.8 % of f
  parameter int NGOOD = 4,
  parameter int NBAD = 2
) (
  input  logic          clk,          // REF/2
  input  logic          rst_n,
  input  logic          en,
  input  logic [CW-1:0] raw,          // counter bits of its own spiloc_fcount
  input  logic          ack,          // gate echo (u_x_ack_ld)
  output logic          win,          // window request (u_x_win_ld)
  output logic          locked
);
  logic          busy, done, ok, armed;
  logic [CW-1:0] count;
  logic [2:0]    ngood, nbad;
  logic          good;

  spiloc_fwin #(.CW(CW), .LW(8)) u_win (
    .clk(clk), .rst_n(rst_n), .frz(1'b0), .start(en), .abort(!en),
    .len(8'(LEN)), .raw(raw), .ack(ack), .win(win), .busy(busy), .done(done), .ok(ok),
    .count(count));

  assign good = ok && (count >= CW'(TGT - TOL)) && (count <= CW'(TGT + TOL));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed <= 1'b0; ngood <= '0; nbad <= '0; locked <= 1'b0;
    end else if (!en) begin
      armed <= 1'b0; ngood <= '0; nbad <= '0; locked <= 1'b0;
    end else begin
      if (!busy) armed <= 1'b1;              // the window starting now began under en
      if (done && armed) begin
        if (!locked) begin
          nbad <= '0;
          if (!good)                          ngood <= '0;
          else if (ngood == 3'(NGOOD - 1)) begin locked <= 1'b1; ngood <= '0; end
          else                                ngood <= ngood + 1'b1;
        end else begin
          ngood <= '0;
          if (good)                           nbad <= '0;
          else if (nbad == 3'(NBAD - 1)) begin locked <= 1'b0; nbad <= '0; end
          else                                nbad <= nbad + 1'b1;
        end
      end
    end
endmodule
