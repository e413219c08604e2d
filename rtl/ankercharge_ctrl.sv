// Reset and enable sequencing of the integrator, with an overload flag from the modulator bit.
module ankercharge_ctrl #(
  parameter int HOLD = 8,       // rising edges from rst_n and en both high to the release of rst
  parameter int OVERLOAD = 32   // equal bits in a row that raise overload
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic d,
  output logic rst,
  output logic ready,
  output logic overload
);

  localparam int HOLD_WIDTH = $clog2(HOLD);
  localparam int RUN_WIDTH = $clog2(OVERLOAD + 1);

  // ENABLE SYNCHRONIZER
  // Both stages count within the hold, so the counter starts on the third edge.
  logic [1:0] enable_sync;
  logic [HOLD_WIDTH-1:0] hold_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= '0;
      hold_count <= '0;
      ready <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], en};
      if (!enable_sync[1]) begin
        hold_count <= '0;
        ready <= 1'b0;
      end else if (!ready) begin
        if (hold_count == HOLD_WIDTH'(HOLD - 3))
          ready <= 1'b1;
        else
          hold_count <= hold_count + 1'b1;
      end
    end
  end

  assign rst = !ready;

  // BIT SAMPLE
  // Taken on the falling edge, where the core's bit latch closes.
  logic bit_sample;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      bit_sample <= 1'b0;
    else
      bit_sample <= d;
  end

  // OVERLOAD
  // A flag only: long runs of one bit are valid near full scale, so it never resets the integrator.
  logic last_bit;
  logic [RUN_WIDTH-1:0] run_length;  // equal bits in a row, 0 before the first one after reset
  logic [RUN_WIDTH-1:0] next_run;

  always_comb begin
    if (run_length != '0 && bit_sample == last_bit)
      next_run = (run_length == RUN_WIDTH'(OVERLOAD)) ? run_length : run_length + 1'b1;
    else
      next_run = RUN_WIDTH'(1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bit <= 1'b0;
      run_length <= '0;
      overload <= 1'b0;
    end else if (!ready || !enable_sync[1]) begin
      last_bit <= 1'b0;
      run_length <= '0;
      overload <= 1'b0;
    end else begin
      last_bit <= bit_sample;
      run_length <= next_run;
      overload <= (next_run == RUN_WIDTH'(OVERLOAD));
    end
  end

endmodule
