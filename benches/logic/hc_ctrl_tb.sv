`timescale 1ns / 1ps

module hc_ctrl_tb;

  localparam real PERIOD_NS = 50.0;
  localparam integer SEED = 7411;
  localparam integer RANDOM_HITS = 300;
  localparam integer SATURATION_HITS = 65540;
  localparam integer PHASES = 12;

  // pulse grouping of the scoreboard
  // A hitl rise within MERGE_NS of the previous fall joins that pulse's decision, one
  // after SEPARATE_NS starts a new one. Anything between is left undecided.
  localparam real MERGE_NS = 100.0;
  localparam real SEPARATE_NS = 400.0;
  localparam real READY_GUARD_NS = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic biasok = 1'b0;
  logic hitl;
  logic hith;
  logic quiet;
  logic fast;
  logic prst;
  logic ready;
  logic [1:0] status;
  logic [15:0] count;

  hc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .biasok(biasok), .quiet(quiet), .hitl(hitl), .hith(hith),
    .fast(fast), .prst(prst), .ready(ready), .status(status), .count(count)
  );

  hc_frontend_model model (.en(en), .hitl(hitl), .hith(hith), .quiet(quiet));

  always #25 clk = ~clk;

  integer checks = 0;
  integer failures = 0;
  integer phases_run = 0;
  string phase = "start";

  task automatic check(input bit pass, input string what);
    checks = checks + 1;
    if (!pass) begin
      failures = failures + 1;
      $display("FAIL %0.1f ns %s: %s", $realtime, phase, what);
    end
  endtask

  // edge timing
  // The clock runs from time 0, so rising edge n falls at 50 n - 25 ns. Stimulus moves
  // 0.3 ns off the 1 ns grid, never on a clock edge.
  function automatic integer edge_now();
    return $rtoi(($realtime + 25.0) / PERIOD_NS + 1.0e-6);
  endfunction

  task automatic after_edge(input integer index, input real offset_ns);
    real target;
    target = PERIOD_NS * index - 25.0 + offset_ns;
    if (target < $realtime - 1.0e-3) begin
      check(1'b0, $sformatf("stimulus for edge %0d + %0.1f ns came too late", index, offset_ns));
      return;
    end
    if (target > $realtime)
      #(target - $realtime);
  endtask

  task automatic wait_edges(input integer cycles);
    after_edge(edge_now() + cycles, 10.3);
  endtask

  // observed events, as edge numbers
  localparam integer PRST_FALL = 0;
  localparam integer FAST_FALL = 1;
  localparam integer FAST_RISE = 2;
  localparam integer READY_RISE = 3;
  localparam integer TIMEOUT_RISE = 4;
  localparam integer NOBIAS_RISE = 5;
  localparam integer HANDBACK = 6;
  localparam integer TAKEBACK = 7;
  localparam integer MAX_EVENTS = 16;

  integer events [0:7][0:MAX_EVENTS-1];
  integer event_total [0:7];

  task automatic record(input integer kind);
    if (event_total[kind] < MAX_EVENTS)
      events[kind][event_total[kind]] = edge_now();
    event_total[kind] = event_total[kind] + 1;
  endtask

  function automatic integer event_edge(input integer kind, input integer index);
    return index < event_total[kind] && index < MAX_EVENTS ? events[kind][index] : -1;
  endfunction

  // sequence scoreboard
  // The expected outputs follow the wake-up rules from the samples that the testbench takes of
  // en, biasok and quiet on each rising edge, two edges late as through the synchronisers.
  bit en_1, en_2, bias_1, bias_2, quiet_1, quiet_2;
  bit x_prst, x_fast_state, x_armed, x_ready, x_timed_out, x_no_bias;
  integer since_go, quiet_run, bias_run, handback_edge;
  integer go_edge = -1;

  always @(posedge clk or negedge rst_n) begin : scoreboard
    bit go_before, enabled_before, expired, settled, next_state;
    integer this_edge;
    this_edge = edge_now();
    if (!rst_n) begin
      {en_1, en_2, bias_1, bias_2, quiet_1, quiet_2} = 6'b0;
      x_prst = 1'b1;
      x_fast_state = 1'b1;
      x_armed = 1'b0;
      x_ready = 1'b0;
      x_timed_out = 1'b0;
      x_no_bias = 1'b0;
      since_go = 0;
      quiet_run = 0;
      bias_run = 0;
      handback_edge = -1;
    end else begin
      go_before = en_2 & bias_2;
      enabled_before = en_2;

      bias_run = (enabled_before && !bias_2) ? bias_run + 1 : 0;
      x_no_bias = enabled_before & (x_no_bias | (bias_run >= 80));

      if (!go_before) begin
        since_go = 0;
        quiet_run = 0;
        x_prst = 1'b1;
        x_fast_state = 1'b1;
        x_armed = 1'b0;
        x_ready = 1'b0;
        x_timed_out = enabled_before & x_timed_out;
      end else begin
        since_go = since_go + 1;
        quiet_run = quiet_2 ? quiet_run + 1 : 0;
        expired = since_go >= 400;
        settled = since_go >= 140 && quiet_run >= 40;
        x_prst = since_go < 16;
        x_ready = !x_fast_state && handback_edge >= 0 && this_edge - handback_edge >= 20;
        x_timed_out = enabled_before & (x_timed_out | (x_fast_state & expired & ~settled));
        x_armed = x_armed | (x_fast_state && quiet_run >= 10 && since_go >= 100);
        if (x_fast_state) begin
          next_state = !(settled || expired);
          if (!next_state) begin
            handback_edge = this_edge;
            record(HANDBACK);
          end
        end else begin
          next_state = !quiet_2 && !expired && this_edge - handback_edge <= 10;
          if (next_state)
            record(TAKEBACK);
        end
        x_fast_state = next_state;
      end

      if (en_1 && bias_1 && !(en_2 && bias_2))
        go_edge = this_edge;
      en_2 = en_1;
      en_1 = en;
      bias_2 = bias_1;
      bias_1 = biasok;
      quiet_2 = quiet_1;
      quiet_1 = quiet;
    end
  end

  // output comparison
  integer mismatch_fast, mismatch_prst, mismatch_ready, mismatch_status, mismatch_gate;
  integer first_fast, first_prst, first_ready, first_status, first_gate;
  integer compared;

  function automatic bit expected_fast();
    return x_fast_state & (~x_armed | quiet);
  endfunction

  task automatic clear_comparison();
    {mismatch_fast, mismatch_prst, mismatch_ready, mismatch_status, mismatch_gate} = 0;
    first_fast = -1;
    first_prst = -1;
    first_ready = -1;
    first_status = -1;
    first_gate = -1;
    compared = 0;
  endtask

  logic last_prst, last_fast, last_ready;
  logic [1:0] last_status;

  task automatic clear_events();
    for (integer kind = 0; kind < 8; kind = kind + 1)
      event_total[kind] = 0;
  endtask

  always @(negedge clk) begin
    if (rst_n) begin
      compared = compared + 1;
      if (fast !== expected_fast()) begin
        mismatch_fast = mismatch_fast + 1;
        if (first_fast < 0) first_fast = edge_now();
      end
      if (prst !== x_prst) begin
        mismatch_prst = mismatch_prst + 1;
        if (first_prst < 0) first_prst = edge_now();
      end
      if (ready !== x_ready) begin
        mismatch_ready = mismatch_ready + 1;
        if (first_ready < 0) first_ready = edge_now();
      end
      if (status !== {x_no_bias, x_timed_out}) begin
        mismatch_status = mismatch_status + 1;
        if (first_status < 0) first_status = edge_now();
      end

      if (last_prst === 1'b1 && prst === 1'b0) record(PRST_FALL);
      if (last_fast === 1'b1 && fast === 1'b0) record(FAST_FALL);
      if (last_fast === 1'b0 && fast === 1'b1) record(FAST_RISE);
      if (last_ready === 1'b0 && ready === 1'b1) record(READY_RISE);
      if (last_status[0] === 1'b0 && status[0] === 1'b1) record(TIMEOUT_RISE);
      if (last_status[1] === 1'b0 && status[1] === 1'b1) record(NOBIAS_RISE);
    end
    last_prst = prst;
    last_fast = fast;
    last_ready = ready;
    last_status = status;
  end

  // fast between clock edges, 1 ns after each quiet edge
  always @(quiet) begin
    fork
      begin
        #1;
        if (rst_n && fast !== expected_fast()) begin
          mismatch_gate = mismatch_gate + 1;
          if (first_gate < 0) first_gate = edge_now();
        end
      end
    join_none
  end

  task automatic close_comparison();
    check(compared > 0, "no cycle was compared");
    check(mismatch_fast == 0, $sformatf("fast differs from the scoreboard in %0d cycles, first after edge %0d",
                                        mismatch_fast, first_fast));
    check(mismatch_gate == 0, $sformatf("fast differs 1 ns after %0d quiet edges, first after edge %0d",
                                        mismatch_gate, first_gate));
    check(mismatch_prst == 0, $sformatf("prst differs from the scoreboard in %0d cycles, first after edge %0d",
                                        mismatch_prst, first_prst));
    check(mismatch_ready == 0, $sformatf("ready differs from the scoreboard in %0d cycles, first after edge %0d",
                                         mismatch_ready, first_ready));
    check(mismatch_status == 0, $sformatf("status differs from the scoreboard in %0d cycles, first after edge %0d",
                                          mismatch_status, first_status));
  endtask

  task automatic start_phase(input string name);
    phase = name;
    phases_run = phases_run + 1;
    clear_comparison();
    clear_events();
  endtask

  task automatic end_phase();
    close_comparison();
  endtask

  // event checks against cycle counts after go
  task automatic check_event(input integer kind, input integer index, input integer expected, input string what);
    integer seen;
    seen = event_edge(kind, index);
    if (seen < 0)
      check(1'b0, $sformatf("%s never seen, expected on edge %0d after go (go on edge %0d)", what, expected - go_edge,
                            go_edge));
    else
      check(seen == expected, $sformatf("%s on edge %0d after go, expected %0d (go on edge %0d)", what,
                                        seen - go_edge, expected - go_edge, go_edge));
  endtask

  // hit scoreboard
  real ready_rise_time = -1.0;
  real ready_fall_time = -1.0;
  real last_fall_time = -1.0e9;
  real group_rise_time;
  bit group_open = 1'b0;
  bit group_high;
  bit group_merged;
  bit group_counts;
  bit group_undecided;
  integer expected_count = 0;
  integer window_hits = 0;
  integer high_hits = 0;

  always @(posedge ready) ready_rise_time = $realtime;
  always @(negedge ready) ready_fall_time = $realtime;

  task automatic close_group();
    if (!group_open)
      return;
    group_open = 1'b0;
    if (ready_fall_time > group_rise_time)
      group_undecided = 1'b1;
    if (ready_rise_time > group_rise_time - READY_GUARD_NS && ready_rise_time < group_rise_time + READY_GUARD_NS)
      group_undecided = 1'b1;
    if (group_merged && group_high)
      group_undecided = 1'b1;
    if (group_undecided) begin
      check(1'b0, $sformatf("hit at %0.1f ns can't be decided", group_rise_time));
      return;
    end
    if (!group_counts)
      return;
    if (group_high)
      high_hits = high_hits + 1;
    else begin
      window_hits = window_hits + 1;
      if (expected_count < 65535)
        expected_count = expected_count + 1;
    end
  endtask

  // The model moves hitl and hith in one step, so both are taken in one block, hitl's
  // rise first.
  logic previous_hitl = 1'b0;
  logic previous_hith = 1'b0;

  always @(hitl or hith) begin : hit_groups
    bit too_close;
    if (previous_hitl === 1'b0 && hitl === 1'b1) begin
      if (group_open && $realtime - last_fall_time <= MERGE_NS) begin
        group_merged = 1'b1;
      end else begin
        too_close = group_open && $realtime - last_fall_time < SEPARATE_NS;
        group_undecided = group_undecided | too_close;
        close_group();
        group_open = 1'b1;
        group_rise_time = $realtime;
        group_high = 1'b0;
        group_merged = 1'b0;
        group_undecided = too_close;
        group_counts = ready === 1'b1;
      end
    end

    if (previous_hith === 1'b0 && hith === 1'b1) begin
      if (hitl === 1'b1 && group_open)
        group_high = 1'b1;
      else
        check(1'b0, "hith rose outside a hitl pulse");
    end

    if (previous_hitl === 1'b1 && hitl === 1'b0)
      last_fall_time = $realtime;

    previous_hitl = hitl;
    previous_hith = hith;
  end

  always @(posedge clk)
    if (group_open && hitl === 1'b0 && $realtime - last_fall_time >= SEPARATE_NS)
      close_group();

  // count checks
  integer count_before;

  task automatic settle_hits();
    integer guard;
    guard = 0;
    while ((model.active_hits != 0 || group_open || hitl !== 1'b0) && guard < 2000) begin
      @(posedge clk);
      guard = guard + 1;
    end
    check(guard < 2000, "hits did not settle within 2000 cycles");
    wait_edges(10);
  endtask

  task automatic mark_count();
    count_before = expected_count;
  endtask

  task automatic check_count(input integer added, input string what);
    settle_hits();
    check(expected_count - count_before == added,
          $sformatf("%s: scoreboard added %0d counts, %0d expected", what, expected_count - count_before, added));
    check(count === expected_count[15:0],
          $sformatf("%s: count is %0d, scoreboard %0d", what, count, expected_count));
    count_before = expected_count;
  endtask

  // stimulus
  // #0 lets the hit start, so that settle_hits() sees it as active
  task automatic shaped_hit(input real peak_mv);
    fork
      model.shaped_hit(peak_mv);
    join_none
    #0;
  endtask

  task automatic square_hit(input real height_mv, input real width_ns);
    fork
      model.square_hit(height_mv, width_ns);
    join_none
    #0;
  endtask

  task automatic power_up();
    after_edge(edge_now() + 2, 10.3);
    en = 1'b1;
    biasok = 1'b1;
    after_edge(edge_now() + 2, 10.3);
  endtask

  task automatic power_down();
    after_edge(edge_now() + 2, 10.3);
    en = 1'b0;
    wait_edges(10);
  endtask

  task automatic pulse_reset();
    after_edge(edge_now() + 1, 10.3);
    rst_n = 1'b0;
    after_edge(edge_now() + 2, 20.3);
    rst_n = 1'b1;
    wait_edges(2);
  endtask

  // phases
  task automatic normal_wakeup();
    integer go;
    start_phase("normal wake-up");
    model.set_settling(60.0, 300.0);
    power_up();
    go = go_edge;

    // a dip between edges ahead of arming leaves fast high
    after_edge(go + 50, 10.3);
    square_hit(30.0, 20.0);
    #10;
    check(quiet === 1'b0 && fast === 1'b1, "fast followed quiet before the freeze was armed");

    // once armed, fast follows a 10 ns dip that no edge samples
    after_edge(go + 110, 10.3);
    square_hit(30.0, 10.0);
    #2;
    check(fast === 1'b0, "fast did not fall with quiet once armed");
    #10;
    check(fast === 1'b1, "fast did not return with quiet");

    after_edge(go + 170, 10.3);
    check_event(PRST_FALL, 0, go + 16, "prst fell");
    check_event(FAST_FALL, 0, go + 140, "fast fell for the hand-back");
    check(event_total[FAST_FALL] == 1, $sformatf("fast fell %0d times, once expected", event_total[FAST_FALL]));
    check_event(READY_RISE, 0, go + 160, "ready rose");
    check(status === 2'b00, "status set on a normal wake-up");
    end_phase();
  endtask

  task automatic window_counting();
    start_phase("window counting");
    mark_count();

    shaped_hit(180.0);
    check_count(1, "shaped window hit");
    shaped_hit(90.0);
    check_count(0, "shaped hit under the low threshold");
    shaped_hit(104.0);
    check_count(1, "shaped hit grazing the low threshold");
    shaped_hit(400.0);
    check_count(0, "shaped hit over the high threshold");
    shaped_hit(254.0);
    check_count(0, "shaped hit grazing the high threshold");
    shaped_hit(246.0);
    check_count(1, "shaped hit just under the high threshold");

    square_hit(180.0, 20.0);
    check_count(1, "20 ns window pulse");
    square_hit(180.0, 4.0);
    check_count(1, "4 ns window pulse");
    square_hit(400.0, 20.0);
    check_count(0, "20 ns pulse over the high threshold");

    // hith rising late in a hitl pulse
    square_hit(180.0, 300.0);
    after_edge(edge_now() + 3, 0.3);
    square_hit(100.0, 30.0);
    check_count(0, "hith late in the pulse");

    // hith 20 ns before hitl falls
    square_hit(180.0, 300.0);
    #280;
    square_hit(100.0, 20.0);
    check_count(0, "hith just before hitl fell");

    square_hit(180.0, 300.0);
    #750;
    square_hit(180.0, 300.0);
    check_count(2, "back-to-back pulses 450 ns apart");

    square_hit(180.0, 300.0);
    #330;
    square_hit(180.0, 300.0);
    check_count(1, "pulses 30 ns apart, one decision");

    shaped_hit(180.0);
    #1500;
    shaped_hit(180.0);
    check_count(2, "shaped hits 1.5 us apart");

    shaped_hit(180.0);
    #1500;
    shaped_hit(400.0);
    check_count(1, "shaped window hit, then one over the high threshold");
    end_phase();
  endtask

  task automatic power_down_keeps_count();
    integer kept;
    start_phase("power-down");
    kept = count;
    power_down();
    check(ready === 1'b0 && prst === 1'b1 && fast === 1'b1, "power-down did not return to the start");
    mark_count();
    square_hit(180.0, 20.0);
    #1000;
    shaped_hit(180.0);
    check_count(0, "hits in power-down");
    check(count === kept[15:0], $sformatf("count %0d after power-down, %0d before", count, kept));
    end_phase();
  endtask

  task automatic hold_restart();
    integer go;
    integer handback;
    start_phase("hold restart");
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    go = go_edge;

    after_edge(go + 115, 10.3);
    shaped_hit(60.0);
    after_edge(go + 125, 10.3);
    check(quiet === 1'b0 && fast === 1'b0, "fast not frozen while the hit is out of the window");

    after_edge(go + 150, 0.3);
    check(fast === 1'b1, "hand-back before the quiet hold restarted");
    while (event_total[HANDBACK] < 1 && edge_now() < go + 400)
      @(negedge clk);
    handback = event_edge(HANDBACK, 0);
    after_edge(handback + 1, 10.3);
    check(handback > go + 150 && handback < go + 200,
          $sformatf("hand-back on edge %0d after go, the hold should end 40 cycles after the hit", handback - go));
    check_event(FAST_FALL, 1, handback, "fast fell for the hand-back, after following the hit");

    // hits before ready, one across its edge
    // The first falls between two edges, so no edge samples its quiet drop.
    after_edge(handback + 9, 10.3);
    square_hit(180.0, 20.0);
    after_edge(handback + 19, 10.3);
    square_hit(180.0, 400.0);
    after_edge(handback + 22, 10.3);
    square_hit(200.0, 50.0);
    after_edge(handback + 40, 10.3);
    square_hit(180.0, 100.0);
    check_count(1, "hits before ready and across its edge, then a window hit");
    check_event(READY_RISE, 0, handback + 20, "ready rose");
    check(status === 2'b00, "status set after the restarted hold");
    power_down();
    end_phase();
  endtask

  task automatic timeout();
    integer go;
    start_phase("time-out");
    model.set_settling(40.0, 1.0e12);
    mark_count();
    power_up();
    go = go_edge;
    after_edge(go + 430, 10.3);
    check_event(FAST_FALL, 0, go + 400, "fast fell on the time-out");
    check_event(TIMEOUT_RISE, 0, go + 400, "timed_out set");
    check_event(READY_RISE, 0, go + 420, "ready rose");
    square_hit(150.0, 100.0);
    check_count(1, "window hit after a time-out");
    power_down();
    check(status === 2'b00, "timed_out not cleared by en");
    end_phase();
  endtask

  task automatic no_bias();
    integer enabled;
    integer go;
    start_phase("no bias");
    model.set_settling(60.0, 300.0);
    mark_count();
    after_edge(edge_now() + 2, 10.3);
    en = 1'b1;
    biasok = 1'b0;
    enabled = edge_now() + 2;

    after_edge(enabled + 60, 10.3);
    square_hit(180.0, 100.0);
    after_edge(enabled + 120, 10.3);
    check(event_total[NOBIAS_RISE] > 0 && event_edge(NOBIAS_RISE, 0) == enabled + 80,
          $sformatf("no_bias set on edge %0d after en was synchronised, 80 expected",
                    event_edge(NOBIAS_RISE, 0) - enabled));
    check(prst === 1'b1 && fast === 1'b1 && ready === 1'b0 && event_total[PRST_FALL] == 0 && event_total[FAST_FALL] == 0,
          "the sequence ran without biasok");
    check_count(0, "window hit without biasok");

    biasok = 1'b1;
    after_edge(edge_now() + 3, 10.3);
    go = go_edge;
    after_edge(go + 170, 10.3);
    check_event(FAST_FALL, 0, go + 140, "fast fell after a late biasok");
    check_event(READY_RISE, 0, go + 160, "ready rose after a late biasok");
    check(status === 2'b10, "no_bias not held until en falls");

    // biasok lost while en is high
    biasok = 1'b0;
    wait_edges(4);
    check(ready === 1'b0 && prst === 1'b1 && fast === 1'b1, "losing biasok did not restart the sequence");
    power_down();
    check(status === 2'b00, "no_bias not cleared by en");
    biasok = 1'b1;
    end_phase();
  endtask

  task automatic takeback();
    integer go;
    start_phase("take-back");
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    go = go_edge;

    // quiet low on edge 148 only, seen through the synchroniser on the 10th edge after the hand-back
    after_edge(go + 147, 40.3);
    square_hit(30.0, 20.0);
    // and on edge 199, seen on the 11th edge after the second hand-back
    after_edge(go + 198, 40.3);
    square_hit(30.0, 20.0);

    // a window hit 10 ns after the ready edge
    after_edge(go + 210, 10.3);
    square_hit(180.0, 100.0);

    after_edge(go + 230, 10.3);
    check_event(FAST_FALL, 0, go + 140, "first hand-back");
    check_event(FAST_RISE, 0, go + 150, "take-back");
    check_event(FAST_FALL, 1, go + 190, "second hand-back");
    check(event_total[FAST_RISE] == 1, $sformatf("fast rose %0d times, once expected", event_total[FAST_RISE]));
    check_event(READY_RISE, 0, go + 210, "ready rose");
    check(status === 2'b00, "status set by a take-back");
    check_count(1, "window hit just after ready rose");
    power_down();
    end_phase();
  endtask

  task automatic takeback_hit();
    integer go;
    start_phase("take-back by a hit");
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    go = go_edge;

    after_edge(go + 137, 10.3);
    shaped_hit(140.0);
    after_edge(go + 260, 10.3);
    check_event(HANDBACK, 0, go + 140, "first hand-back in the scoreboard");
    check(event_total[TAKEBACK] == 1 && event_edge(TAKEBACK, 0) - go > 140 && event_edge(TAKEBACK, 0) - go <= 150,
          $sformatf("%0d take-backs in the scoreboard, the first on edge %0d after go", event_total[TAKEBACK],
                    event_edge(TAKEBACK, 0) - go));
    check(event_total[READY_RISE] == 1 && event_edge(READY_RISE, 0) == event_edge(HANDBACK, 1) + 20,
          $sformatf("ready rose on edge %0d, scoreboard hand-back on edge %0d", event_edge(READY_RISE, 0),
                    event_edge(HANDBACK, 1)));
    check_count(0, "hit that caused the take-back");
    power_down();
    end_phase();
  endtask

  task automatic takeback_timeout();
    integer go;
    start_phase("take-back then time-out");
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    go = go_edge;

    after_edge(go + 144, 40.3);
    model.set_baseline(40.0);
    after_edge(go + 430, 10.3);
    check_event(FAST_FALL, 0, go + 140, "hand-back");
    check(event_total[FAST_RISE] == 0, "fast rose with quiet low");
    check_event(TIMEOUT_RISE, 0, go + 400, "timed_out set");
    check_event(READY_RISE, 0, go + 420, "ready rose");
    check(fast === 1'b0, "fast high after the time-out");
    power_down();
    end_phase();
  endtask

  task automatic arming();
    integer go;
    start_phase("arming");
    model.set_settling(40.0, 1.0e12);
    mark_count();
    power_up();
    go = go_edge;

    // 16 cycles of quiet ahead of the prst fall
    after_edge(go, 10.3);
    model.set_baseline(0.0);
    after_edge(go + 16, 10.3);
    model.set_baseline(40.0);

    // 40 cycles of quiet before the arming start, then a dip that fast must not follow
    after_edge(go + 20, 10.3);
    model.set_baseline(0.0);
    after_edge(go + 70, 10.3);
    square_hit(30.0, 10.0);
    #2;
    check(fast === 1'b1, "freeze armed before 100 cycles");
    after_edge(go + 75, 10.3);
    model.set_baseline(40.0);

    // quiet from edge 95 on arms the freeze on edge 106
    after_edge(go + 94, 10.3);
    model.set_baseline(0.0);
    after_edge(go + 105, 10.3);
    square_hit(30.0, 20.0);
    #2;
    check(fast === 1'b1, "freeze armed after 9 cycles of quiet");
    after_edge(go + 106, 10.3);
    square_hit(30.0, 20.0);
    #2;
    check(fast === 1'b0, "freeze not armed after 10 cycles of quiet");

    after_edge(go + 170, 10.3);
    check_event(PRST_FALL, 0, go + 16, "prst fell");
    check_event(FAST_FALL, 0, go + 106, "fast followed the dip on the arming edge");
    check_event(FAST_FALL, 1, go + 140, "hand-back");
    check_event(READY_RISE, 0, go + 160, "ready rose");
    power_down();
    end_phase();
  endtask

  task automatic random_stream();
    integer seed;
    integer kind;
    real height;
    real width;
    real gap;
    integer under_low;
    start_phase("random stream");
    pulse_reset();
    check(count === 16'd0, $sformatf("count %0d after rst_n", count));
    expected_count = 0;
    {window_hits, high_hits} = 0;
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    after_edge(go_edge + 170, 10.3);

    seed = SEED;
    under_low = 0;
    for (integer hit = 0; hit < RANDOM_HITS; hit = hit + 1) begin
      kind = $unsigned($random(seed)) % 4;
      height = 20.0 + ($unsigned($random(seed)) % 4300) / 10.0;
      if (height <= 100.0)
        under_low = under_low + 1;
      if (kind == 0) begin
        width = 1 + $unsigned($random(seed)) % 400;
        gap = width + SEPARATE_NS + 20 + $unsigned($random(seed)) % 2000;
        square_hit(height, width);
      end else begin
        gap = model.shaped_length_ns() + $unsigned($random(seed)) % 1500;
        shaped_hit(height);
      end
      #(gap);
      if (hit % 50 == 49) begin
        settle_hits();
        check(count === expected_count[15:0],
              $sformatf("count %0d after %0d random hits, scoreboard %0d", count, hit + 1, expected_count));
      end
    end
    settle_hits();
    check(count === expected_count[15:0],
          $sformatf("count %0d after the random stream, scoreboard %0d", count, expected_count));
    check(window_hits > 20 && high_hits > 20 && under_low > 20,
          $sformatf("random stream too one-sided: %0d window hits, %0d over, %0d under", window_hits, high_hits,
                    under_low));
    $display("random stream: %0d window hits, %0d over the high threshold, %0d under the low threshold",
             window_hits, high_hits, under_low);
    power_down();
    end_phase();
  endtask

  task automatic saturation();
    integer previous;
    integer drops;
    start_phase("saturation");
    pulse_reset();
    check(count === 16'd0, $sformatf("count %0d after rst_n", count));
    expected_count = 0;
    model.set_settling(60.0, 300.0);
    mark_count();
    power_up();
    after_edge(go_edge + 170, 10.3);

    previous = 0;
    drops = 0;
    for (integer hit = 1; hit <= SATURATION_HITS; hit = hit + 1) begin
      square_hit(180.0, 20.0);
      after_edge(edge_now() + 10, 10.3);
      if (count < previous)
        drops = drops + 1;
      previous = count;
      if (hit == 65534 || hit == 65535 || hit == SATURATION_HITS) begin
        settle_hits();
        check(count === expected_count[15:0] && expected_count == (hit < 65535 ? hit : 65535),
              $sformatf("count %0d after %0d hits, scoreboard %0d", count, hit, expected_count));
      end
    end
    check(drops == 0, $sformatf("count fell %0d times while counting", drops));
    check(count === 16'hffff, $sformatf("count %0d, not saturated", count));

    power_down();
    check(count === 16'hffff, "saturated count lost in power-down");
    pulse_reset();
    check(count === 16'd0, $sformatf("count %0d after rst_n", count));
    end_phase();
  endtask

  // a stuck simulation still reports
  initial begin
    #100_000_000;
    check(1'b0, "watchdog, the bench did not finish");
    $display("hc_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    clear_comparison();
    after_edge(1, 10.3);
    rst_n = 1'b1;
    wait_edges(4);

    normal_wakeup();
    window_counting();
    power_down_keeps_count();
    hold_restart();
    timeout();
    no_bias();
    takeback();
    takeback_hit();
    takeback_timeout();
    arming();
    random_stream();
    saturation();

    phase = "end";
    check(phases_run == PHASES, $sformatf("%0d phases ran, %0d expected", phases_run, PHASES));
    $display("hc_ctrl_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
