// spiloc_ctrl_cosim -- spiloc_ctrl for ngspice's d_cosim (Verilator, `ngspice vlnggen`), with ONE
// input vector and ONE output vector: vlnggen lists a top's ports in Verilator's order, not the
// source's, so single vectors keep the bit order fixed. d_cosim takes each vector's bits MSB
// first, in the order of the node list of the A instance.
//
// din[21:0], MSB first:
//   21 rst_n  20 pclk  19 PSEL  18 PENABLE  17 PWRITE  16:13 PADDR[3:0]  12:5 PWDATA[7:0]
//    4 REFO    3 FB     2 FB8    1 RISING    0 GATED
// dout[30:0], MSB first:
//   30 PD  29 RSTB  28 EN  27 HOLD  26 PRESET  25:24 ICP[1:0]  23:19 AMP[4:0]  18:15 BAND[3:0]
//   14 OEN  13 CLR  12 DETCLK  11 SAMPLE  10 LOCK  9 LOR  8 CAL_FAIL  7:0 PRDATA[7:0]
//
// Build (in a run folder; the RTL files follow the wrapper):
//   ngspice vlnggen -- --top-module spiloc_ctrl_cosim tb/spiloc_ctrl_cosim.sv rtl/*.sv
// The RTL has no delays, so no --timing. vlnggen names the library after a *.v source; with
// *.sv sources only it writes a file named ".so" (the caller renames it).
module spiloc_ctrl_cosim (
  input  logic [21:0] din,
  output logic [30:0] dout
);
  spiloc_ctrl u_ctrl (
    .rst_n  (din[21]),
    .pclk   (din[20]),
    .PSEL   (din[19]),
    .PENABLE(din[18]),
    .PWRITE (din[17]),
    .PADDR  (din[16:13]),
    .PWDATA (din[12:5]),
    .REFO   (din[4]),
    .FB     (din[3]),
    .FB8    (din[2]),
    .RISING (din[1]),
    .GATED  (din[0]),
    .PD     (dout[30]),
    .RSTB   (dout[29]),
    .EN     (dout[28]),
    .HOLD   (dout[27]),
    .PRESET (dout[26]),
    .ICP    (dout[25:24]),
    .AMP    (dout[23:19]),
    .BAND   (dout[18:15]),
    .OEN    (dout[14]),
    .CLR    (dout[13]),
    .DETCLK (dout[12]),
    .SAMPLE (dout[11]),
    .LOCK   (dout[10]),
    .LOR    (dout[9]),
    .CAL_FAIL(dout[8]),
    .PRDATA (dout[7:0])
  );
endmodule
