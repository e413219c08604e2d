// Reset test of ankercharge_ctrl: no output is unknown from the assertion of rst_n on.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 200.0;
  localparam real LOOK = 5.0;          // gate models settle some unit delays after an edge
  localparam real BIT_DELAY = 20.0;    // d moves this long after the rising edge, as from the loop

  logic clk = 1'b0;
  logic rst_n;                         // X until 1 ns, so that its first fall is an edge
  logic en = 1'b1;
  logic d = 1'b0;
  logic rst, ready, overload;

  ankercharge_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .d(d),
    .rst(rst), .ready(ready), .overload(overload)
  );

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  // SAMPLES
  integer samples = 0;
  integer unknown = 0;
  logic watching = 1'b0;

  // Icarus returns 1 from $isunknown on any concatenation, so the reduction XOR is used.
  task automatic sample;
    samples = samples + 1;
    if (^{rst, ready, overload} === 1'bx) begin
      unknown = unknown + 1;
      $display("unknown at %0t: rst %b, ready %b, overload %b", $realtime, rst, ready, overload);
    end
  endtask

  always @(clk) begin
    #(LOOK);
    if (watching)
      sample;
  end

  // BITS
  task automatic bits(input integer cycles, input logic toggling);
    repeat (cycles) begin
      @(posedge clk);
      #(BIT_DELAY);
      d = toggling ? !d : 1'b1;
    end
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 12);

    // first assertion
    #1 rst_n = 1'b0;
    watching = 1'b1;
    #(LOOK);
    sample;
    bits(3, 1'b1);

    // release, then toggling and equal bits
    #(PERIOD / 2);
    rst_n = 1'b1;
    bits(16, 1'b1);
    bits(40, 1'b0);
    bits(8, 1'b1);

    // second assertion, between edges
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(LOOK);
    sample;
    bits(4, 1'b1);

    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
