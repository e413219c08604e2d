// Real-number model of ankercharge_core, one update per transfer.
`timescale 1ns / 1ps

module ankercharge_model #(
`include "ankercharge_model_defaults.svh"
) (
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
  input  logic rst,
  output real  voutp,
  output real  voutn
);

  real v = 0.0;           // differential output, the integrator state
  real vid_held;          // taken at the end of phase 1
  real vref_held;
  real sign_held;
  logic rst_held = 1'b1;
  realtime phase2_start;

  // OTA GAIN CURVE
  function automatic real gain(input real out);
    real level_db;
    level_db = GAIN_DB_C0 + out * (GAIN_DB_C1 + out * (GAIN_DB_C2 + out * (GAIN_DB_C3
             + out * (GAIN_DB_C4 + out * (GAIN_DB_C5 + out * GAIN_DB_C6)))));
    return 10.0 ** (level_db / 20.0);
  endfunction

  // UNSETTLED PART OF A STEP
  // Slewing at SLEW until the remaining error is SLEW*TAU, then a single pole for the rest of phase 2.
  function automatic real unsettled(input real step, input real window);
    real size, slewing, linear;
    size = step < 0.0 ? -step : step;
    if (size == 0.0)
      return 0.0;
    linear = size < SLEW * TAU ? size : SLEW * TAU;
    slewing = (size - linear) / SLEW;
    if (slewing >= window)
      return step / size * (size - SLEW * window);
    return step / size * linear * $exp(-(window - slewing) / TAU);
  endfunction

  function automatic real clip(input real out);
    if (out > CLIP_HIGH)
      return CLIP_HIGH;
    if (out < CLIP_LOW)
      return CLIP_LOW;
    return out;
  endfunction

  // PHASE 1 ENDS
  always @(negedge clk) begin
    vid_held = vinp - vinn;
    vref_held = vrefp - vrefn;
    sign_held = d ? 1.0 : -1.0;
    rst_held = rst;
    phase2_start = $realtime;
  end

  // PHASE 2 ENDS
  always @(posedge clk or posedge rst) begin
    real step;
    if (rst || rst_held) begin
      v = 0.0;
    end else begin
      step = K * (vid_held - sign_held * vref_held) - R * v / gain(v) + VOS;
      v = clip(v + step - unsettled(step, ($realtime - phase2_start) * 1e-9));
    end
  end

  assign voutp = vcmo + v / 2.0;
  assign voutn = vcmo - v / 2.0;

endmodule
