`timescale 1ns / 1ps

module hc_ctrl_reset_tb;

  localparam integer SEED = 5133;

  // rst_n is low from the start, and every other input is unknown
  logic clk;
  logic rst_n = 1'b0;
  logic en;
  logic biasok;
  logic quiet;
  logic hitl;
  logic hith;
  logic fast;
  logic prst;
  logic ready;
  logic [1:0] status;
  logic [15:0] count;

  hc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .biasok(biasok), .quiet(quiet), .hitl(hitl), .hith(hith),
    .fast(fast), .prst(prst), .ready(ready), .status(status), .count(count)
  );

  integer checks = 0;
  integer unknown_bits = 0;
  integer wrong_values = 0;
  integer seed = SEED;
  bit clock_running = 1'b0;

  always begin
    wait (clock_running);
    #25 clk = 1'b1;
    #25 clk = 1'b0;
  end

  // Icarus returns 1 for $isunknown of a concatenation, so each bit is tested alone.
  task automatic check_bit(input logic value, input logic expected, input string name, input string when);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_bits = unknown_bits + 1;
      $display("FAIL %0.1f ns %s: %s is %b", $realtime, when, name, value);
    end else if (value !== expected) begin
      wrong_values = wrong_values + 1;
      $display("FAIL %0.1f ns %s: %s is %b, reset value %b", $realtime, when, name, value, expected);
    end
  endtask

  task automatic check_reset_values(input string when);
    checks = checks + 1;
    check_bit(fast, 1'b1, "fast", when);
    check_bit(prst, 1'b1, "prst", when);
    check_bit(ready, 1'b0, "ready", when);
    for (integer i = 0; i < 2; i = i + 1)
      check_bit(status[i], 1'b0, $sformatf("status[%0d]", i), when);
    for (integer i = 0; i < 16; i = i + 1)
      check_bit(count[i], 1'b0, $sformatf("count[%0d]", i), when);
  endtask

  task automatic random_inputs();
    en = $random(seed);
    biasok = $random(seed);
    quiet = $random(seed);
    hitl = $random(seed);
    hith = $random(seed);
  endtask

  task automatic unknown_inputs();
    en = 1'bx;
    biasok = 1'bx;
    quiet = 1'bx;
    hitl = 1'bx;
    hith = 1'bx;
  endtask

  task automatic cycles(input integer number);
    repeat (number) @(posedge clk);
    #10.3;
  endtask

  // a window hit of 100 ns
  task automatic window_hit();
    hitl = 1'b1;
    #100;
    hitl = 1'b0;
    #500;
  endtask

  // wake-up to ready with three hits counted, or with the status bit given set
  task automatic run_up(input integer mode);
    en = 1'b1;
    biasok = mode != 2;
    quiet = mode != 1;
    hitl = 1'b0;
    hith = 1'b0;
    cycles(mode == 1 ? 440 : 200);
    if (mode == 0)
      repeat (3) window_hit();
  endtask

  task automatic check_active(input integer mode, input string when);
    checks = checks + 1;
    case (mode)
      0: if (!(ready === 1'b1 && count === 16'd3)) begin
           wrong_values = wrong_values + 1;
           $display("FAIL %0.1f ns %s: ready %b count %0d before the reset, 1 and 3 expected", $realtime, when,
                    ready, count);
         end
      1: if (status !== 2'b01) begin
           wrong_values = wrong_values + 1;
           $display("FAIL %0.1f ns %s: status %b before the reset, 01 expected", $realtime, when, status);
         end
      2: if (status !== 2'b10) begin
           wrong_values = wrong_values + 1;
           $display("FAIL %0.1f ns %s: status %b before the reset, 10 expected", $realtime, when, status);
         end
    endcase
  endtask

  initial begin
    // start in reset, clock and inputs unknown
    #10.3;
    clk = 1'b0;
    clock_running = 1'b1;
    cycles(1);
    check_reset_values("first edge in reset, inputs unknown");
    cycles(3);
    check_reset_values("four edges in reset, inputs unknown");

    for (integer i = 0; i < 8; i = i + 1) begin
      random_inputs();
      cycles(1);
      check_reset_values($sformatf("in reset, random inputs %0d", i));
    end

    // release with en low
    en = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    for (integer i = 0; i < 8; i = i + 1) begin
      biasok = $random(seed);
      quiet = $random(seed);
      hitl = $random(seed);
      hith = $random(seed);
      cycles(1);
      check_reset_values($sformatf("released, en low, random inputs %0d", i));
    end

    // reset from a counting, a timed-out and a no-bias state
    for (integer mode = 0; mode < 3; mode = mode + 1) begin
      run_up(mode);
      check_active(mode, $sformatf("run %0d", mode));

      // asserted between edges with the inputs unknown
      unknown_inputs();
      #7.1;
      rst_n = 1'b0;
      #1;
      check_reset_values($sformatf("run %0d, 1 ns after rst_n fell, inputs unknown", mode));
      cycles(3);
      check_reset_values($sformatf("run %0d, three edges later, inputs unknown", mode));
      random_inputs();
      cycles(2);
      check_reset_values($sformatf("run %0d, two edges later, random inputs", mode));
      en = 1'b0;
      cycles(1);
      rst_n = 1'b1;
      cycles(2);
      check_reset_values($sformatf("run %0d, released with en low", mode));
    end

    // reset with the clock unknown
    run_up(0);
    clock_running = 1'b0;
    #60;
    clk = 1'bx;
    unknown_inputs();
    #5.3;
    rst_n = 1'b0;
    #1;
    check_reset_values("clock unknown, 1 ns after rst_n fell");
    #200;
    check_reset_values("clock unknown, 200 ns in reset");

    $display("hc_ctrl_reset_tb: %0d checks, %0d unknown output bits, %0d wrong values", checks, unknown_bits,
             wrong_values);
    $finish;
  end

endmodule
