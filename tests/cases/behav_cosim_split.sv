// synthetic cosim top for tests/test_behav.py: two input vectors (d_cosim needs one)
module spiloc_ctrl_cosim (
  input  logic [3:0] din_a,
  input  logic [17:0] din_b,
  output logic [30:0] dout
);
endmodule
