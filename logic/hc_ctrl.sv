`timescale 1ns / 1ps

module hc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        biasok,
  input  logic        quiet,
  input  logic        hitl,
  input  logic        hith,
  output logic        fast,
  output logic        prst,
  output logic        ready,
  output logic [1:0]  status,
  output logic [15:0] count
);

  // sequence timing in 50 ns clock cycles
  localparam logic [8:0] PRST_CYCLES     = 9'd16;
  localparam logic [8:0] SETTLE_CYCLES   = 9'd140;
  localparam logic [5:0] QUIET_CYCLES    = 6'd40;
  localparam logic [4:0] READY_CYCLES    = 5'd20;

  // The hand-back comes 140 cycles after go when quiet has held by then, and
  // each hit late in settling delays it by a few us. The time-out allows for
  // several such hits and still flags a stuck channel.
  localparam logic [8:0] TIMEOUT_CYCLES  = 9'd400;

  // A hit up to 250 ns before the hand-back leaves the quiet window within
  // about half the shaper's peaking time, and the synchroniser adds two
  // cycles, so a quiet drop seen within 0.5 us of the hand-back is taken as
  // such a hit. Later drops come from hits that the slow loop handles.
  localparam logic [4:0] TAKEBACK_CYCLES = 5'd10;

  // biasok comes about 0.3 us after en, so 4 us is ample even for a slow
  // reference start-up
  localparam logic [6:0] BIAS_CYCLES     = 7'd80;

  // Quiet crossings while the baseline slews in, or recovers from a hit, last
  // up to about 110 ns, three cycles once synchronised. Ten cycles of quiet
  // tell a baseline that has arrived from one passing through. Arming waits
  // 100 cycles from go, because the release of the preamplifier moves the
  // baseline again up to 3 us after the prst fall at the slow corners, and a
  // freeze armed before that left the slow loop alone to remove it.
  localparam logic [5:0] ARM_CYCLES      = 6'd10;
  localparam logic [8:0] ARM_START       = 9'd100;

  // synchronisers
  logic [1:0] en_sync;
  logic [1:0] biasok_sync;
  logic [1:0] quiet_sync;
  logic [1:0] hitl_sync;
  logic [1:0] low_sync;
  logic [1:0] high_sync;
  logic       enabled;
  logic       biased;
  logic       go;
  logic       quiet_synced;

  // wake-up sequence
  logic [8:0] wake_timer;
  logic [8:0] wake_next;
  logic [5:0] quiet_timer;
  logic [5:0] quiet_next;
  logic [4:0] ready_timer;
  logic [4:0] ready_next;
  logic [6:0] bias_timer;
  logic [6:0] bias_next;
  logic       settled;
  logic       expired;
  logic       fast_state;
  logic       fast_next;
  logic       freeze_armed;
  logic       freeze_armed_next;
  logic       ready_out_next;

  // status
  logic       timed_out;
  logic       timed_out_next;
  logic       no_bias;
  logic       no_bias_next;

  // hit capture and decision
  logic       low_captured;
  logic       high_captured;
  logic       capture_clear;
  logic       armed;
  logic       ended;
  logic       clear_next;

  assign enabled      = en_sync[1];
  assign biased       = biasok_sync[1];
  assign go           = enabled & biased;
  assign quiet_synced = quiet_sync[1];
  assign status       = {no_bias, timed_out};

  // Once armed, fast follows the raw quiet input through this gate and not
  // through the synchroniser, so the settling mode stops within a gate delay
  // of a pulse leaving the window and resumes when it returns. The path from
  // quiet to fast is asynchronous on purpose and has no timing to meet.
  assign fast = fast_state & (~freeze_armed | quiet);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync     <= 2'b00;
      biasok_sync <= 2'b00;
      quiet_sync  <= 2'b00;
      hitl_sync   <= 2'b00;
    end else begin
      en_sync     <= {en_sync[0], en};
      biasok_sync <= {biasok_sync[0], biasok};
      quiet_sync  <= {quiet_sync[0], quiet};
      hitl_sync   <= {hitl_sync[0], hitl};
    end
  end

  // next timer values
  // The outputs are registered from the next values, so each event lands
  // exactly its cycle count after the event that starts its timer.
  always_comb begin
    if (!go)
      wake_next = 9'd0;
    else if (wake_timer < TIMEOUT_CYCLES)
      wake_next = wake_timer + 9'd1;
    else
      wake_next = wake_timer;

    if (!go || !quiet_synced)
      quiet_next = 6'd0;
    else if (quiet_timer < QUIET_CYCLES)
      quiet_next = quiet_timer + 6'd1;
    else
      quiet_next = quiet_timer;

    if (!go || fast_state)
      ready_next = 5'd0;
    else if (ready_timer < READY_CYCLES)
      ready_next = ready_timer + 5'd1;
    else
      ready_next = ready_timer;

    if (!enabled || biased)
      bias_next = 7'd0;
    else if (bias_timer < BIAS_CYCLES)
      bias_next = bias_timer + 7'd1;
    else
      bias_next = bias_timer;

    settled = wake_next >= SETTLE_CYCLES && quiet_next >= QUIET_CYCLES;
    expired = wake_next >= TIMEOUT_CYCLES;

    // hand-back, time-out and take-back
    // The take-back is refused once the time-out has passed, because a
    // hand-back forced with quiet low would otherwise be taken back at once.
    if (!go)
      fast_next = 1'b1;
    else if (fast_state)
      fast_next = ~settled & ~expired;
    else
      fast_next = ~quiet_synced & ~expired & (ready_timer < TAKEBACK_CYCLES);

    // freeze arming
    freeze_armed_next = go & (freeze_armed | (fast_state & (quiet_next >= ARM_CYCLES) & (wake_next >= ARM_START)));

    ready_out_next = go & (ready_next >= READY_CYCLES);

    // status flags, held until en falls
    timed_out_next = enabled & (timed_out | (go & fast_state & expired & ~settled));
    no_bias_next   = enabled & (no_bias | (bias_next >= BIAS_CYCLES));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_timer   <= 9'd0;
      quiet_timer  <= 6'd0;
      ready_timer  <= 5'd0;
      bias_timer   <= 7'd0;
      prst         <= 1'b1;
      fast_state   <= 1'b1;
      freeze_armed <= 1'b0;
      ready        <= 1'b0;
      timed_out    <= 1'b0;
      no_bias      <= 1'b0;
    end else begin
      wake_timer   <= wake_next;
      quiet_timer  <= quiet_next;
      ready_timer  <= ready_next;
      bias_timer   <= bias_next;
      prst         <= ~(go && wake_next >= PRST_CYCLES);
      fast_state   <= fast_next;
      freeze_armed <= freeze_armed_next;
      ready        <= ready_out_next;
      timed_out    <= timed_out_next;
      no_bias      <= no_bias_next;
    end
  end

  // hit capture
  // Each comparator output clocks its own flop, so a pulse shorter than a
  // clock period is still seen. capture_clear comes straight from a flop to
  // keep the asynchronous clear free of glitches.
  always_ff @(posedge hitl or posedge capture_clear) begin
    if (capture_clear)
      low_captured <= 1'b0;
    else
      low_captured <= 1'b1;
  end

  always_ff @(posedge hith or posedge capture_clear) begin
    if (capture_clear)
      high_captured <= 1'b0;
    else
      high_captured <= 1'b1;
  end

  // window decision
  // A capture arms the decision, and the pulse counts as ended only on a hitl
  // sample taken one cycle after the flag was sampled. The decision itself
  // comes one cycle later still, so a hith that rose just before hitl fell
  // has been synchronised by then. Arming on hith alone also clears a hith
  // captured during a pulse whose hitl rose before ready.
  assign clear_next = ~ready_out_next | ended;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      capture_clear <= 1'b1;
      low_sync      <= 2'b00;
      high_sync     <= 2'b00;
      armed         <= 1'b0;
      ended         <= 1'b0;
      count         <= 16'd0;
    end else begin
      capture_clear <= clear_next;

      if (clear_next) begin
        low_sync  <= 2'b00;
        high_sync <= 2'b00;
        armed     <= 1'b0;
        ended     <= 1'b0;
      end else begin
        low_sync  <= {low_sync[0], low_captured};
        high_sync <= {high_sync[0], high_captured};
        armed     <= armed | low_sync[1] | high_sync[1];
        ended     <= armed & ~hitl_sync[1];
      end

      if (ended && ready && low_sync[1] && !high_sync[1] && count != 16'hffff)
        count <= count + 16'd1;
    end
  end

endmodule
