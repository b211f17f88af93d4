// spiloc_sync.sv -- the clock crossings of spiloc_ctrl, in one place.
//
// Domains: REF/2 (ref2, made from REFO inside spiloc_ctrl), FB (f/32), FB8 (f/8), pclk (register
// port, 50 MHz). Every signal that leaves one domain for another passes one of the cells below,
// and spiloc_ctrl instantiates each of them under a u_x_* name (the list is in spiloc_ctrl and in
// rtl/README.md):
//   spiloc_sync2     two-flop synchroniser of a level (single bit)
//   spiloc_rst_sync  reset synchroniser: asynchronous assert, release after two clock edges
//   spiloc_tgl_rx    receiver of a toggle (the source toggles one flop per event): two-flop
//                    synchroniser and an edge detector, one pulse per event
//   spiloc_hs_bus    request/acknowledge handshake for a multi-bit word (configuration, status):
//                    the source holds the word until the acknowledge returns
// The frequency counter's window is the fifth kind: a request (win, REF/2 -> FB8, spiloc_sync2)
// and its echo as acknowledge (gate, FB8 -> REF/2, spiloc_sync2); the count bits are read only
// while both are low, when the counter is stopped (spiloc_fwin).

// This file holds several small modules by design (the crossings in one place): the lint rule
// that a file is named after its module does not apply.
/* verilator lint_off DECLFILENAME */

// Two-flop synchroniser of a level.
module spiloc_sync2 #(
  parameter bit INIT = 1'b0          // value held in reset
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,                    // level from another domain
  output logic q                     // d, two edges of clk later
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= INIT;
      q  <= INIT;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule

// Reset synchroniser: assert at once, release two edges of clk after arst_n rises.
module spiloc_rst_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);
  logic s1;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
endmodule

// Toggle receiver: one pulse of clk for each toggle of tgl in the source domain.
module spiloc_tgl_rx (
  input  logic clk,
  input  logic rst_n,
  input  logic tgl,                  // source's event toggle
  output logic pulse                 // one cycle per event
);
  logic s2, seen;
  spiloc_sync2 u_s (.clk(clk), .rst_n(rst_n), .d(tgl), .q(s2));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) seen <= 1'b0;
    else        seen <= s2;
  assign pulse = s2 ^ seen;
endmodule

// Request/acknowledge handshake for a W-bit word. The source side copies s_d into its holding
// register and toggles req when the word changed and the last transfer is acknowledged; the
// destination copies the held word when it sees req toggle, then acknowledges. The held word
// is stable for two destination edges before it is copied.
module spiloc_hs_bus #(
  parameter int W = 8,
  parameter logic [W-1:0] INIT = '0  // word on both sides after reset
) (
  input  logic         s_clk,
  input  logic         s_rst_n,
  input  logic [W-1:0] s_d,
  input  logic         d_clk,
  input  logic         d_rst_n,
  output logic [W-1:0] d_q
);
  logic [W-1:0] held;
  logic req, req_s, ack, ack_s;

  always_ff @(posedge s_clk or negedge s_rst_n)
    if (!s_rst_n) begin
      held <= INIT;
      req  <= 1'b0;
    end else if (req == ack_s && s_d != held) begin
      held <= s_d;
      req  <= ~req;
    end

  spiloc_sync2 u_req (.clk(d_clk), .rst_n(d_rst_n), .d(req), .q(req_s));
  spiloc_sync2 u_ack (.clk(s_clk), .rst_n(s_rst_n), .d(ack), .q(ack_s));

  always_ff @(posedge d_clk or negedge d_rst_n)
    if (!d_rst_n) begin
      d_q <= INIT;
      ack <= 1'b0;
    end else if (req_s != ack) begin
      d_q <= held;
      ack <= req_s;
    end
endmodule
/* verilator lint_on DECLFILENAME */
