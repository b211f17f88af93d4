// spiloc_lor -- loss of reference (R8). Two detectors, each in its own domain:
//  - on FB (f/32, runs whenever the oscillator runs): REF/2, synchronised into FB, has not
//    changed for NFB FB cycles -> lor_fb (no REF edge in 16 FB cycles, 128 ns). Each rise of
//    lor_fb toggles lost_tgl, which the sequencer receives as one event when REF/2 runs again
//    (u_x_lost), so a gap shorter than the synchroniser still restarts what it spoiled.
//  - on pclk (the watchdog, runs with no oscillator too): REF/16, synchronised into pclk, has not
//    changed for NWD pclk cycles -> lor_wd. At 50 MHz, 64 cycles = 1.28 us, so a cold start with
//    no REF is flagged within 1.4 us (R8: 2 us). REF/16 changes every 64 ns at 125 MHz, slow
//    enough for pclk to see every change.
// Both clear as soon as the reference toggles again.
module spiloc_lor #(
  parameter int NFB = 16,
  parameter int NWD = 64
) (
  input  logic fb,
  input  logic fb_rst_n,
  input  logic ref_fb,                // REF/2 synchronised into FB (u_x_ref_fb)
  output logic lor_fb,
  output logic lost_tgl,
  input  logic pclk,
  input  logic p_rst_n,
  input  logic ref_p,                 // REF/16 synchronised into pclk (u_x_ref_p)
  output logic lor_wd
);
  logic       ref_fb_d, ref_p_d;
  logic [4:0] nfb;
  logic [6:0] nwd;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_fb_d <= 1'b0; nfb <= '0; lor_fb <= 1'b0; lost_tgl <= 1'b0;
    end else begin
      ref_fb_d <= ref_fb;
      if (ref_fb != ref_fb_d) begin
        nfb <= '0; lor_fb <= 1'b0;
      end else if (nfb == 5'(NFB - 1)) begin
        if (!lor_fb) lost_tgl <= ~lost_tgl;
        lor_fb <= 1'b1;
      end else nfb <= nfb + 1'b1;
    end

  always_ff @(posedge pclk or negedge p_rst_n)
    if (!p_rst_n) begin
      ref_p_d <= 1'b0; nwd <= '0; lor_wd <= 1'b0;
    end else begin
      ref_p_d <= ref_p;
      if (ref_p != ref_p_d) begin
        nwd <= '0; lor_wd <= 1'b0;
      end else if (nwd == 7'(NWD - 1)) lor_wd <= 1'b1;
      else nwd <= nwd + 1'b1;
    end
endmodule
