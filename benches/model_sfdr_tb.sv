// Second-order feed-forward modulator around the integrator model, for the sfdr figure.
`timescale 1ns / 1ps

module model_sfdr_tb #(
  parameter integer CYCLES = 65536,
  parameter integer TONE_BIN = 73
);

  localparam real PERIOD = 200.0;
  localparam real SETTLE = 10.0;       // v is read and vid set this long after the rising edge
  localparam integer RESET_CYCLES = 2;
  localparam real AMPLITUDE = 0.3;     // -6 dBFS against the 0.6 V reference
  localparam real PI = 3.141592653589793;

  localparam real VCMI = 0.9;          // input common mode
  localparam real VREFP = 1.2;
  localparam real VREFN = 0.6;
  localparam real VREF = VREFP - VREFN;

  real vinp = VCMI;
  real vinn = VCMI;
  real voutp, voutn;
  logic clk = 1'b0;
  logic d = 1'b0;
  logic rst = 1'b1;

  ankercharge_model dut (
    .vdd(1.8), .vss(0.0), .ibias(10e-6),
    .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefn(VREFN),
    .vcmi(0.5), .vcmo(0.8),
    .clk(clk), .d(d), .rst(rst),
    .voutp(voutp), .voutn(voutn)
  );

`include "model_parameters.svh"

  // CLOCK
  // A cycle starts at the rising edge, phase 1 is clk high.
  always begin
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
    #(PERIOD / 2);
  end

  // LOOP
  integer bits;
  integer cycle;
  real input_level, state, second;

  initial begin
    bits = $fopen("sfdr_bits.dat", "w");
    if (bits == 0)
      $fatal(1, "cannot open sfdr_bits.dat");
    second = 0.0;

    #(RESET_CYCLES * PERIOD + SETTLE);
    rst = 1'b0;

    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      input_level = AMPLITUDE / VREF * $sin(2.0 * PI * TONE_BIN * cycle / CYCLES);
      vinp = VCMI + input_level * VREF / 2.0;
      vinn = VCMI - input_level * VREF / 2.0;

      // quantizer and ideal second integrator
      state = (voutp - voutn) / VREF;
      d = (input_level + 2.0 * state + second >= 0.0);
      second = second + 0.5 * state;
      $fdisplay(bits, "%0d", d);

      #(PERIOD);
    end

    $fclose(bits);
    $display("cycles = %0d", cycle);
    $finish;
  end

endmodule
