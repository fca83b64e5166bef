// tm_seq reset test

`timescale 1ns/1ps

module tm_seq_reset_tb;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real LIMIT_NS = 200_000.0;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n;
  logic sample;
  logic [3:0] en_req;
  logic pd;
  logic [3:0] en;
  logic ready;
  int failures = 0;
  int checks = 0;

  tm_seq dut (.clk, .rst_n, .sample, .en_req, .pd, .en, .ready);

  always #(HALF_PERIOD_NS) if (running) clk = ~clk;

  // Check that every output is known, and in its reset state while reset is asserted
  task automatic check(input string where);
    checks++;
    // Test each output alone because Icarus flags a concatenation of known bits as unknown.
    if ($isunknown(pd) || $isunknown(en) || $isunknown(ready)) begin
      failures++;
      $display("FAIL at %0.3f us (%s): pd %b en %b ready %b", $realtime / 1000.0, where, pd, en, ready);
    end else if (!rst_n && !(pd === 1'b1 && en === 4'b0 && ready === 1'b0)) begin
      failures++;
      $display("FAIL at %0.3f us (%s): in reset pd %b en %b ready %b", $realtime / 1000.0, where, pd, en, ready);
    end
  endtask

  always @(posedge clk) check("rising clk");
  always @(negedge clk) check("falling clk");
  always @(pd, en, ready) if ($realtime > 0) #0 check("output change");

  initial begin
    // Assert reset before clk starts, with the inputs still unknown
    rst_n = 1'b0;
    sample = 1'bx;
    en_req = 4'bx;
    #1 check("reset before clk");
    #5000 check("reset held without clk");
    $display("reset asserted before clk starts: %0d failures so far", failures);

    // Start clk and hold reset for several cycles
    running = 1'b1;
    sample = 1'b0;
    en_req = 4'b0000;
    repeat (6) @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    $display("reset released under clk: %0d failures so far", failures);

    // Wake the sequencer, then assert reset while it runs
    en_req = 4'b0101;
    sample = 1'b1;
    repeat (80) @(posedge clk);
    if (!(pd === 1'b0 && en === 4'b0101 && ready === 1'b1)) begin
      failures++;
      $display("FAIL at %0.3f us: no wake before the second reset (pd %b en %b ready %b)", $realtime / 1000.0, pd, en, ready);
    end
    #200 rst_n = 1'b0;
    #1 check("reset asserted under clk");
    repeat (5) @(posedge clk);
    sample = 1'b0;
    #300 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    $display("reset asserted after clk starts: %0d failures so far", failures);

    $display("tm_seq_reset_tb finished: %0d failures in %0d checks", failures, checks);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(LIMIT_NS);
    $display("FAIL: tm_seq_reset_tb reached its time limit");
    $display("tm_seq_reset_tb finished: %0d failures in %0d checks", failures + 1, checks);
    $finish;
  end

endmodule
