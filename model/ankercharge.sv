// ankercharge for chip simulations: the controller's RTL around the integrator model.
`timescale 1ns / 1ps

module ankercharge (
  input  real  vdd,
  input  real  vss,
  input  real  ibias,
  input  real  vinp,
  input  real  vinn,
  input  real  vrefp,
  input  real  vrefn,
  input  real  vcmi,
  input  real  vcmo,
  input  logic clk,
  input  logic d,
  input  logic rst_n,
  input  logic en,
  output real  voutp,
  output real  voutn,
  output logic ready,
  output logic overload
);

  logic rst;

  ankercharge_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .d(d),
    .rst(rst), .ready(ready), .overload(overload)
  );

  ankercharge_model core (
    .vdd(vdd), .vss(vss), .ibias(ibias),
    .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
    .vcmi(vcmi), .vcmo(vcmo),
    .clk(clk), .d(d), .rst(rst),
    .voutp(voutp), .voutn(voutn)
  );

endmodule
