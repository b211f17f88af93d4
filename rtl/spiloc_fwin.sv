// spiloc_fwin -- the REF/2 side of one frequency count: opens the window (win) for len REF/2
// cycles (2 len REF cycles), waits for the FB8 side's echo of the gate (ack) to fall, then
// takes the count as the difference of the counter's reading after and before the window.
// The counter (spiloc_fcount) stands still while its gate is closed, so both readings are of
// a stopped counter: win and ack are the request and acknowledge of that crossing.
// If the echo does not fall within ACK_TO cycles (FB8 stopped with the gate open), the window
// ends with ok = 0 and count 0. abort closes a window at once and drops its result.
module spiloc_fwin #(
  parameter int CW = 11,
  parameter int LW = 8,               // width of len
  parameter int ACK_TO = 16           // REF/2 cycles allowed for the echo to fall
) (
  input  logic          clk,          // REF/2
  input  logic          rst_n,
  input  logic          frz,          // 1 = every flop held (HOLD)
  input  logic          start,        // open a window (taken only when idle)
  input  logic          abort,        // close the window, no result
  input  logic [LW-1:0] len,          // window in REF/2 cycles
  input  logic [CW-1:0] raw,          // counter bits (read only while stopped)
  input  logic          ack,          // gate echo from FB8, synchronised (u_x_ack_*)
  output logic          win,          // window request to FB8 (u_x_win_*)
  output logic          busy,
  output logic          done,         // one cycle: count and ok valid
  output logic          ok,
  output logic [CW-1:0] count
);
  localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, DRAIN = 2'd2;
  logic [1:0]    st;
  logic [LW-1:0] t;
  logic [CW-1:0] base;
  logic          drop;

  assign busy = (st != IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; t <= '0; base <= '0; win <= 1'b0; drop <= 1'b0;
      done <= 1'b0; ok <= 1'b0; count <= '0;
    end else if (!frz) begin
      done <= 1'b0;
      if (abort && st != IDLE) begin
        win <= 1'b0; drop <= 1'b1; t <= LW'(ACK_TO); st <= DRAIN;
      end else begin
        case (st)
          IDLE: if (start) begin
            base <= raw; win <= 1'b1; drop <= 1'b0; t <= len - 1'b1; st <= OPEN;
          end
          OPEN: if (t == '0) begin
            win <= 1'b0; t <= LW'(ACK_TO); st <= DRAIN;
          end else t <= t - 1'b1;
          default: begin                         // DRAIN
            if (!ack || t == '0) begin
              st <= IDLE;
              if (!drop) begin
                done  <= 1'b1;
                ok    <= !ack;
                count <= ack ? '0 : raw - base;
              end
            end else t <= t - 1'b1;
          end
        endcase
      end
    end
endmodule
