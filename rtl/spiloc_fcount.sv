// spiloc_fcount -- gated ripple counter on FB8 (f/8, 450 to 590 MHz), the FB8 domain of the
// frequency count (R5). Its first stage toggles on FB8 while the window's gate is open; each
// further stage toggles on the falling edge of the one before, so only the first flop runs at
// FB8's rate. The counter is never cleared in use: the REF/2 side (spiloc_fwin) reads it before
// and after a window, while the gate is closed and the count stands still, and takes the
// difference. One count is f/8 over the window; 512 counts in 128 REF cycles at N = 32.
module spiloc_fcount #(
  parameter int CW = 11              // 2048 > 16 x 4.7 GHz / 100 MHz = 752 counts a window
) (
  input  logic          fb8,         // f/8 from spiloc_div_cmos
  input  logic          rst_n,       // FB8 domain reset (released on FB8)
  input  logic          gate,        // window, already synchronised into FB8 (u_x_win_*)
  output logic [CW-1:0] cnt          // free count, stable while gate is low
);
  logic q0;
  always_ff @(posedge fb8 or negedge rst_n)
    if (!rst_n)    q0 <= 1'b0;
    else if (gate) q0 <= ~q0;
  assign cnt[0] = q0;

  for (genvar i = 1; i < CW; i++) begin : g_rip
    logic q;
    always_ff @(negedge cnt[i-1] or negedge rst_n)
      if (!rst_n) q <= 1'b0;
      else        q <= ~q;
    assign cnt[i] = q;
  end
endmodule
