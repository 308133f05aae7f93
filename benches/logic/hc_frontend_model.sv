`timescale 1ns / 1ps

// AOUT is held in mV about the baseline's equilibrium. Every process that moves it
// calls evaluate(), so the comparators and the quiet window react at once.
module hc_frontend_model #(
  parameter real THRESHOLD_LOW_MV  = 100.0,
  parameter real THRESHOLD_HIGH_MV = 250.0,
  parameter real HYSTERESIS_MV     = 8.0,
  parameter real WINDOW_MV         = 15.0,
  parameter real SHAPER_TAU_NS     = 173.0
) (
  input  logic en,
  output logic hitl,
  output logic hith,
  output logic quiet
);

  real pulse_mv;
  real baseline_mv;
  real aout_mv;
  real settle_start_mv;
  real settle_tau_ns;
  integer settle_generation;
  integer active_hits = 0;

  initial begin
    hitl = 1'b0;
    hith = 1'b0;
    quiet = 1'b0;
    pulse_mv = 0.0;
    baseline_mv = 0.0;
    settle_start_mv = 60.0;
    settle_tau_ns = 300.0;
    settle_generation = 0;
    evaluate();
  end

  task automatic evaluate();
    aout_mv = baseline_mv + pulse_mv;

    if (!hitl && aout_mv > THRESHOLD_LOW_MV)
      hitl = 1'b1;
    else if (hitl && aout_mv < THRESHOLD_LOW_MV - HYSTERESIS_MV)
      hitl = 1'b0;

    if (!hith && aout_mv > THRESHOLD_HIGH_MV)
      hith = 1'b1;
    else if (hith && aout_mv < THRESHOLD_HIGH_MV - HYSTERESIS_MV)
      hith = 1'b0;

    quiet = aout_mv < WINDOW_MV && aout_mv > -WINDOW_MV;
  endtask

  // baseline
  task automatic set_settling(input real start_mv, input real tau_ns);
    settle_start_mv = start_mv;
    settle_tau_ns = tau_ns;
  endtask

  task automatic set_baseline(input real level_mv);
    settle_generation = settle_generation + 1;
    baseline_mv = level_mv;
    evaluate();
  endtask

  // exponential approach to the equilibrium from each en rise, in 10 ns steps
  task automatic settle();
    integer generation;
    real elapsed_ns;
    settle_generation = settle_generation + 1;
    generation = settle_generation;
    elapsed_ns = 0.0;
    baseline_mv = settle_start_mv;
    evaluate();
    while (generation == settle_generation && baseline_mv != 0.0) begin
      #10;
      if (generation != settle_generation)
        return;
      elapsed_ns = elapsed_ns + 10.0;
      baseline_mv = settle_start_mv * $exp(-elapsed_ns / settle_tau_ns);
      if (baseline_mv < 0.01 && baseline_mv > -0.01)
        baseline_mv = 0.0;
      evaluate();
    end
  endtask

  always @(en) begin
    if (en === 1'b1)
      fork
        settle();
      join_none
    else
      set_baseline(settle_start_mv);
  end

  // hits
  // A CR-RC3 pulse peaks at three time constants and is followed for 16, where it has
  // fallen below 0.1 % of its peak. It is added to whatever is already on AOUT.
  task automatic shaped_hit(input real peak_mv);
    real shape_mv;
    real previous_mv;
    real x;
    active_hits = active_hits + 1;
    previous_mv = 0.0;
    for (integer step = 1; step <= $rtoi(16.0 * SHAPER_TAU_NS); step = step + 1) begin
      #1;
      x = step / SHAPER_TAU_NS;
      shape_mv = peak_mv * x * x * x * $exp(3.0 - x) / 27.0;
      pulse_mv = pulse_mv + shape_mv - previous_mv;
      previous_mv = shape_mv;
      evaluate();
    end
    pulse_mv = pulse_mv - previous_mv;
    evaluate();
    active_hits = active_hits - 1;
  endtask

  task automatic square_hit(input real height_mv, input real width_ns);
    active_hits = active_hits + 1;
    pulse_mv = pulse_mv + height_mv;
    evaluate();
    #(width_ns);
    pulse_mv = pulse_mv - height_mv;
    evaluate();
    active_hits = active_hits - 1;
  endtask

  function automatic real shaped_length_ns();
    return 16.0 * SHAPER_TAU_NS;
  endfunction

endmodule
