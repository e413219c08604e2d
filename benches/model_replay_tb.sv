// Replays a recorded input, bit and reset release into ankercharge_model.
`timescale 1ns / 1ps

module model_replay_tb;

  localparam real PERIOD = 200.0;   // ns, 5 MHz
  localparam int MAX_CYCLES = 4096;

  real vinp = 0.9;
  real vinn = 0.9;
  real voutp, voutn;
  logic clk = 1'b1;
  logic d = 1'b0;
  logic rst = 1'b1;

  real vid [0:MAX_CYCLES-1];
  logic bits [0:MAX_CYCLES-1];
  int cycles = 0;
  int release_cycle;
  logic loaded = 1'b0;

  ankercharge_model dut (
    .vdd(1.8), .vss(0.0), .ibias(10e-6),
    .vinp(vinp), .vinn(vinn), .vrefp(1.2), .vrefn(0.6), .vcmi(0.5), .vcmo(0.8),
    .clk(clk), .d(d), .rst(rst), .voutp(voutp), .voutn(voutn)
  );
`include "model_parameters.svh"

  // STIMULUS FILE
  // one line per cycle from cycle 0: the cycle, its differential input and its bit
  initial begin
    int file, cycle, bit_value, count;
    real level;
    if (!$value$plusargs("release=%d", release_cycle))
      $fatal(1, "no +release given");
    file = $fopen("stimulus.dat", "r");
    if (file == 0)
      $fatal(1, "cannot open stimulus.dat");
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %f %d\n", cycle, level, bit_value);
      if (count != 3 || cycle != cycles || cycles >= MAX_CYCLES || bit_value > 1 || bit_value < 0)
        $fatal(1, "stimulus.dat line %0d is not 'cycle input bit'", cycles + 1);
      vid[cycles] = level;
      bits[cycles] = bit_value[0];
      cycles = cycles + 1;
    end
    $fclose(file);
    if (cycles <= release_cycle + 1)
      $fatal(1, "stimulus.dat holds %0d cycles", cycles);
    loaded = 1'b1;
  end

  // CLOCK, INPUT, BIT AND RESET
  // As in the transistor bench: the input changes 20 ns into the previous phase 2, the bit
  // 20 ns into phase 1, rst falls 10 ns into phase 1 of the release cycle, and the output is
  // recorded 1 ns before phase 1 ends.
  initial begin
    int file;
    wait (loaded);
    file = $fopen("model_record.dat", "w");
    $fdisplay(file, "cycle vout");
    vinp = 0.9 + vid[0] / 2.0;
    vinn = 0.9 - vid[0] / 2.0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      #20 d = bits[cycle];
      #79 $fdisplay(file, "%0d %.9e", cycle, voutp - voutn);
      #1 clk = 1'b0;
      #20 if (cycle + 1 < cycles) begin
        vinp = 0.9 + vid[cycle + 1] / 2.0;
        vinn = 0.9 - vid[cycle + 1] / 2.0;
      end
      #80 clk = 1'b1;
    end
    $fclose(file);
    $display("cycles = %0d", cycles);
    $finish;
  end

  initial begin
    wait (loaded);
    #(release_cycle * PERIOD + 10.0) rst = 1'b0;
  end

endmodule
