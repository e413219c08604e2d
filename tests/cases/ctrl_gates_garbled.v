module ankercharge_ctrl(clk, rst_n, en, d, rst, ready, overload);
  input clk
  output rst;
endmodule
