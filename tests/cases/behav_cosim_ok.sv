// synthetic cosim top for tests/test_behav.py: one input and one output vector
module spiloc_ctrl_cosim (
  input  logic [21:0] din,   // rst_n pclk PSEL ...
  output logic [30:0] dout
);
endmodule
