// Controller bench: ankercharge in the feed-forward loop, through reset, enable, a tone and overload.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 200.0;
  localparam real SETTLE = 10.0;       // v is read and d and vid set this long after the rising edge
  localparam real LOOK = 2.0;          // outputs are checked this long after the rising edge
  localparam integer HOLD = 8;
  localparam integer DROP = 3;         // en through two synchronizer stages, then the ready register
  localparam integer OVERLOAD = 32;
  localparam real PI = 3.141592653589793;

  localparam real VCMI = 0.9;
  localparam real VREFP = 1.2;
  localparam real VREFN = 0.6;
  localparam real VREF = VREFP - VREFN;

  localparam real AMPLITUDE = 0.3;     // V, -6 dBFS
  localparam integer TONE_PERIOD = 400;
  localparam integer TONE_CYCLES = 2000;
  localparam real BEYOND = 0.7;        // V, above the reference
  localparam integer BEYOND_CYCLES = 100;
  localparam integer RECOVERY = 200;   // cycles allowed for the loop to leave a run

  real vinp = VCMI;
  real vinn = VCMI;
  real voutp, voutn;
  logic clk = 1'b0;
  logic d = 1'b0;
  logic rst_n;                         // X until 1 ns, so that its first fall is an edge
  logic en = 1'b1;
  logic ready, overload;

  ankercharge dut (
    .vdd(1.8), .vss(0.0), .ibias(10e-6),
    .vinp(vinp), .vinn(vinn), .vrefp(VREFP), .vrefn(VREFN),
    .vcmi(0.5), .vcmo(0.8),
    .clk(clk), .d(d), .rst_n(rst_n), .en(en),
    .voutp(voutp), .voutn(voutn),
    .ready(ready), .overload(overload)
  );

  wire rst = dut.rst;

  // CHECKS
  integer checks = 0;
  integer failures = 0;

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL at %0t: %s (rst %b, ready %b, overload %b)", $realtime, what, rst, ready, overload);
    end
  endtask

  // CLOCK
  // Phase 1 is clk high, and the first rising edge is at 100 ns.
  always #(PERIOD / 2) clk = ~clk;

  // LOOP
  // The ideal second integrator and quantizer. The second integrator is cleared with the first,
  // whenever ready is low.
  real input_level = 0.0;              // normalized to the reference
  real state, second = 0.0;

  always @(posedge clk) begin
    #(SETTLE);
    if (!ready)
      second = 0.0;
    vinp = VCMI + input_level * VREF / 2.0;
    vinn = VCMI - input_level * VREF / 2.0;
    state = (voutp - voutn) / VREF;
    d = (input_level + 2.0 * state + second >= 0.0);
    second = second + 0.5 * state;
  end

  // EQUAL BITS IN A ROW
  // Counted as the controller should: bits sampled at the falling edge while ready is high.
  integer run = 0;
  logic last_bit = 1'b0;

  always @(negedge clk) begin
    if (ready !== 1'b1)
      run = 0;
    else if (run > 0 && d == last_bit)
      run = run + 1;
    else
      run = 1;
    last_bit = d;
  end

  // EVERY CYCLE
  always @(posedge clk) begin
    #(LOOK);
    if (rst_n !== 1'bx) begin
      check(rst === !ready, "rst is not the inverse of ready");
      check(overload === (ready && run >= OVERLOAD), $sformatf("overload after %0d equal bits", run));
    end
  end

  // OUTPUTS MOVE AT RISING EDGES
  // The assertion of rst_n is the one exception.
  realtime last_rise = -1.0;
  realtime last_assertion = -1.0;
  integer rst_rises = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_assertion = $realtime;
  always @(posedge rst) rst_rises = rst_rises + 1;

  always @(rst or ready or overload)
    check($realtime == last_rise || $realtime == last_assertion, "an output moved away from a rising edge");

  // RELEASE
  // rst_n and en are both high from before the next rising edge.
  task automatic check_release(input string name);
    integer count;
    for (count = 1; count <= HOLD; count = count + 1) begin
      @(posedge clk);
      #(LOOK);
      check(rst === (count < HOLD) && ready === (count == HOLD),
            $sformatf("%s: rst and ready after rising edge %0d", name, count));
    end
  endtask

  task automatic check_held(input string name, input integer cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(LOOK);
      check(rst === 1'b1 && ready === 1'b0 && overload === 1'b0, name);
    end
  endtask

  // Input beyond full scale until overload rises, within RECOVERY cycles
  task automatic drive_to_overload(input string what);
    integer count;
    logic rose;
    input_level = BEYOND / VREF;
    rose = 1'b0;
    for (count = 0; count < RECOVERY && !rose; count = count + 1) begin
      @(posedge clk);
      #(LOOK);
      rose = (overload === 1'b1);
    end
    check(rose, what);
  endtask

  // SEQUENCE
  integer cycle;
  integer rises;
  logic rose;
  logic done;

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // power-up
    #1 rst_n = 1'b0;
    check_held("power-up: outputs while rst_n is low", 4);
    #(PERIOD / 2);
    rst_n = 1'b1;
    check_release("power-up");

    // en dropped and raised
    repeat (20) @(posedge clk);
    #(PERIOD * 0.7);
    en = 1'b0;
    repeat (DROP - 1) begin
      @(posedge clk);
      #(LOOK);
      check(rst === 1'b0 && ready === 1'b1, "en low: rst rose before the synchronizer passed it");
    end
    check_held("en low: rst high from the third rising edge", 6);
    #(PERIOD / 4);
    en = 1'b1;
    check_release("en raised");

    // tone at -6 dBFS
    rises = rst_rises;
    for (cycle = 0; cycle < TONE_CYCLES; cycle = cycle + 1) begin
      @(posedge clk);
      #(LOOK);
      input_level = AMPLITUDE / VREF * $sin(2.0 * PI * cycle / TONE_PERIOD);
      check(ready === 1'b1 && overload === 1'b0, "tone: ready high, overload low");
    end
    check(rst_rises == rises, "tone: rst pulsed");

    // input beyond full scale
    input_level = BEYOND / VREF;
    rises = rst_rises;
    rose = 1'b0;
    for (cycle = 0; cycle < BEYOND_CYCLES; cycle = cycle + 1) begin
      @(posedge clk);
      #(LOOK);
      if (overload === 1'b1 && !rose) begin
        rose = 1'b1;
        check(run == OVERLOAD, $sformatf("beyond full scale: overload rose after %0d equal bits", run));
      end
      check(ready === 1'b1, "beyond full scale: ready high");
    end
    check(overload === 1'b1, "beyond full scale: overload high at the end");
    check(run >= BEYOND_CYCLES, $sformatf("beyond full scale: %0d equal bits at the end", run));
    check(rst_rises == rises, "beyond full scale: rst pulsed");

    // back to 0, the first differing bit clears overload
    input_level = 0.0;
    rises = rst_rises;
    done = 1'b0;
    for (cycle = 0; cycle < RECOVERY && !done; cycle = cycle + 1) begin
      @(posedge clk);
      #(LOOK);
      if (run == 1) begin
        done = 1'b1;
        check(overload === 1'b0, "first differing bit: overload still high");
      end else begin
        check(overload === 1'b1, "equal bits after the input fell: overload low");
      end
    end
    check(done, "no differing bit after the input fell");
    check(rst_rises == rises, "recovery: rst pulsed");

    // rst_n asserted in phase 1 during overload
    drive_to_overload("overload did not rise a second time");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(rst === 1'b1 && ready === 1'b0 && overload === 1'b0, "rst_n low: outputs did not follow at once");
    input_level = 0.0;
    check_held("rst_n low: outputs held", 3);
    #(PERIOD * 0.6);
    rst_n = 1'b1;
    check_release("rst_n released again");

    // en dropped during overload
    drive_to_overload("overload did not rise a third time");
    #(PERIOD * 0.3);
    en = 1'b0;
    input_level = 0.0;
    repeat (DROP - 1) begin
      @(posedge clk);
      #(LOOK);
      check(ready === 1'b1, "en low in overload: ready fell before the synchronizer passed en");
    end
    check_held("en low in overload: rst high and overload low from the third rising edge", 4);
    #(PERIOD / 4);
    en = 1'b1;
    check_release("en raised after overload");
    repeat (50) @(posedge clk);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
