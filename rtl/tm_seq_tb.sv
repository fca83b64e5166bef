// tm_seq around the core model

`timescale 1ns/1ps

// Name the parameter file as a literal, since Icarus 13 can't bind a
// parameter of this module to the model's string parameter.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module tm_seq_tb;

  // Wake limits
  localparam real FASTEST_CLOCK_MHZ = 1.2;
  localparam real SETTLING_NS = 50_000.0;
  localparam int SYNC_STAGES = 2;
  localparam real WAKE_MINIMUM_NS = SETTLING_NS + SYNC_STAGES * 1000.0 / FASTEST_CLOCK_MHZ;
  localparam real VF_TOLERANCE = 0.01;
  localparam real IOUT_TOLERANCE = 0.02;
  localparam real OFF_SHARE = 0.01;

  // Latencies allowed in clk cycles, counted from the last change of sample
  localparam int RELEASE_CYCLES = 6;
  localparam int DROP_CYCLES = 5;
  localparam int OFF_CYCLES = 6;
  localparam int READY_CYCLES = 90;

  localparam real LIMIT_NS = 20e6;
  localparam int SHOWN = 40;

  real clock_mhz = 1.2;
  real period_ns = 0.0;
  real temp_c = 25.0;
  real vdd = 1.2;
  real vss = 0.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sample = 1'b0;
  logic [3:0] en_req = 4'b0000;
  logic pd;
  logic [3:0] en;
  logic ready;
  logic reference_pd = 1'b1;

  real vfp, vfn, iout0, iout1, iout2, iout3;
  real reference_vfp, reference_vfn, reference0, reference1, reference2, reference3;

  int failures = 0;
  int checks = 0;
  logic checking = 1'b0;

  tm_seq dut (.clk, .rst_n, .sample, .en_req, .pd, .en, .ready);

  tm_core #(.PARAMS(`MODEL_PARAMS)) core (
    .vdd, .vss, .temp_c, .pd, .corr_en(1'b1),
    .en0(en[0]), .en1(en[1]), .en2(en[2]), .en3(en[3]),
    .vfp, .vfn, .iout0, .iout1, .iout2, .iout3);

  // Give the final values from a second model that wakes once, with every output on
  tm_core #(.PARAMS(`MODEL_PARAMS)) reference (
    .vdd, .vss, .temp_c, .pd(reference_pd), .corr_en(1'b1),
    .en0(1'b1), .en1(1'b1), .en2(1'b1), .en3(1'b1),
    .vfp(reference_vfp), .vfn(reference_vfn),
    .iout0(reference0), .iout1(reference1), .iout2(reference2), .iout3(reference3));

  initial begin
    wait (period_ns > 0.0);
    forever #(period_ns / 2.0) clk = ~clk;
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real output_current(input int index);
    case (index)
      0: return iout0;
      1: return iout1;
      2: return iout2;
      default: return iout3;
    endcase
  endfunction

  function automatic real final_current(input int index);
    case (index)
      0: return reference0;
      1: return reference1;
      2: return reference2;
      default: return reference3;
    endcase
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    if (failures == SHOWN) $display("further failures are counted, not shown");
  endtask

  // Compare the model with its final values
  real worst_vf_share = 0.0;
  real worst_iout_share = 0.0;

  task automatic check_settled(input string where);
    real vf, vf_final, error;
    vf = vfp - vfn;
    vf_final = reference_vfp - reference_vfn;
    checks++;
    error = magnitude(vf - vf_final) / (VF_TOLERANCE * magnitude(vf_final));
    if (error > worst_vf_share) worst_vf_share = error;
    if (error > 1.0)
      fail($sformatf("%s, vf is %0.4f mV against %0.4f mV final", where, vf * 1e3, vf_final * 1e3));
    for (int index = 0; index < 4; index++)
      if (en[index]) begin
        error = magnitude(output_current(index) - final_current(index)) / (IOUT_TOLERANCE * magnitude(final_current(index)));
        if (error > worst_iout_share) worst_iout_share = error;
        if (error > 1.0)
          fail($sformatf("%s, iout%0d is %0.3f nA against %0.3f nA final", where, index,
            output_current(index) * 1e9, final_current(index) * 1e9));
      end
  endtask

  // Record the edges of the outputs
  real release_time = 0.0;
  real drop_time = 0.0;
  real shortest_wake_ns = 1e12;
  logic [3:0] request_at_rise = 4'b0000;
  int ready_rises = 0;

  always @(posedge sample) request_at_rise = en_req;
  always @(negedge pd) release_time = $realtime;
  always @(en, ready) if (en == 4'b0000 && !ready) drop_time = $realtime;

  always @(posedge pd) if (checking) begin
    checks++;
    if ($realtime - drop_time < period_ns / 2.0)
      fail($sformatf("pd rose %0.3f us after en and ready fell", ($realtime - drop_time) / 1000.0));
  end

  always @(posedge ready) if (checking) begin
    ready_rises++;
    checks++;
    if (pd !== 1'b0) fail("ready rose while pd is high");
    if ($realtime - release_time < shortest_wake_ns) shortest_wake_ns = $realtime - release_time;
    if ($realtime - release_time < WAKE_MINIMUM_NS)
      fail($sformatf("ready rose %0.3f us after the pd release, short of %0.3f us",
        ($realtime - release_time) / 1000.0, WAKE_MINIMUM_NS / 1000.0));
    check_settled("at the rise of ready");
  end

  // Check the sequence once a cycle, between the clk edges
  logic sample_seen = 1'b0;
  int sample_cycles = 0;
  int sample_edges = 0;
  int edges_seen = 0;
  logic last_pd = 1'b1;
  logic [3:0] last_en = 4'b0000;
  logic last_ready = 1'b0;
  logic late_ready_shown = 1'b0;

  // Count sample edges too, since a pulse between two checks can still wake the sequencer
  always @(sample) sample_edges++;

  always @(negedge clk) if (checking) begin
    checks++;
    if (sample_edges == edges_seen) sample_cycles++;
    else begin
      edges_seen = sample_edges;
      sample_seen = sample;
      sample_cycles = 1;
      late_ready_shown = 1'b0;
    end

    if ($isunknown(pd) || $isunknown(en) || $isunknown(ready))
      fail($sformatf("unknown output, pd %b en %b ready %b", pd, en, ready));
    else if (pd) begin
      if (en != 4'b0000 || ready) fail($sformatf("en %b ready %b while pd is high", en, ready));
      if (!last_pd && (last_en != 4'b0000 || last_ready)) fail("pd rose in the cycle that en or ready fell");
      if (sample_seen && sample_cycles >= RELEASE_CYCLES)
        fail($sformatf("pd still high %0d cycles after sample rose", sample_cycles));
    end else begin
      if (last_pd) begin
        if (en !== request_at_rise)
          fail($sformatf("en %b at the pd release, en_req was %b at the rise of sample", en, request_at_rise));
      end else begin
        if (en !== last_en && en !== 4'b0000)
          fail($sformatf("en went from %b to %b while the core runs", last_en, en));
        if (((en == 4'b0000 && last_en != 4'b0000) || (last_ready && !ready)) && sample_seen && sample_cycles >= DROP_CYCLES)
          fail("en or ready fell while sample is high");
      end
      if (!sample_seen && sample_cycles >= DROP_CYCLES && (en != 4'b0000 || ready))
        fail($sformatf("en %b ready %b still high %0d cycles after sample fell", en, ready, sample_cycles));
      if (!sample_seen && sample_cycles >= OFF_CYCLES)
        fail($sformatf("pd still low %0d cycles after sample fell", sample_cycles));
    end

    if (sample_seen && sample_cycles >= READY_CYCLES && !ready && !late_ready_shown) begin
      late_ready_shown = 1'b1;
      fail($sformatf("ready still low %0d cycles after sample rose", sample_cycles));
    end

    if (ready) check_settled("while ready is high");

    // Disabled outputs get one cycle to turn off
    for (int index = 0; index < 4; index++)
      if (!en[index] && !last_en[index] && magnitude(output_current(index)) > OFF_SHARE * magnitude(final_current(index)))
        fail($sformatf("iout%0d is %0.3f nA with its enable low", index, output_current(index) * 1e9));

    last_pd = pd;
    last_en = en;
    last_ready = ready;
  end

  // Drive one sample and check whether ready rose during it
  localparam int ANY = 2;

  task automatic take_sample(input string name, input logic [3:0] request, input real high_ns,
                             input real low_ns, input int expect_ready);
    int rises;
    en_req = request;
    rises = ready_rises;
    sample = 1'b1;
    #(high_ns);
    sample = 1'b0;
    if (expect_ready == 1 && ready_rises == rises) fail($sformatf("%s: ready never rose", name));
    if (expect_ready == 0 && ready_rises != rises) fail($sformatf("%s: ready rose", name));
    #(low_ns);
  endtask

  task automatic check_idle(input string name);
    checks++;
    if (!(pd === 1'b1 && en === 4'b0000 && ready === 1'b0))
      fail($sformatf("%s: not idle after the sample, pd %b en %b ready %b", name, pd, en, ready));
  endtask

  // Run the sequences
  initial begin
    if (!$value$plusargs("clock_mhz=%f", clock_mhz)) fail("no +clock_mhz given");
    if (!$value$plusargs("temp_c=%f", temp_c)) fail("no +temp_c given");
    period_ns = 1000.0 / clock_mhz;
    $display("tm_seq at %0.3f MHz around %s at %0.1f C", clock_mhz, `MODEL_PARAMS, temp_c);

    // Wake the reference model and let it settle before any check reads its
    // values: while it is still waking, its outputs are not final values
    #1000 reference_pd = 1'b0;
    #(300_000.0);

    // Check that the reference has settled to sensible values
    checks++;
    if (!((reference_vfp - reference_vfn) > 5e-3 && (reference_vfp - reference_vfn) < 40e-3))
      fail($sformatf("final vf of %g V is outside 5 to 40 mV", reference_vfp - reference_vfn));
    for (int index = 0; index < 4; index++)
      if (!(final_current(index) > 30e-9 && final_current(index) < 300e-9))
        fail($sformatf("final iout%0d of %g A is outside 30 to 300 nA", index, final_current(index)));
    $display("final vf %0.4f mV, outputs %0.2f %0.2f %0.2f %0.2f nA", (reference_vfp - reference_vfn) * 1e3,
      reference0 * 1e9, reference1 * 1e9, reference2 * 1e9, reference3 * 1e9);

    // Release reset, then check the idle core before the first sample
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    checking = 1'b1;
    #(100_000.0);

    $display("sequence: plain samples");
    take_sample("three outputs", 4'b1011, 400_000.0, 200_000.0, 1);
    take_sample("every output", 4'b1111, 300_000.0, 150_000.0, 1);
    take_sample("no output", 4'b0000, 200_000.0, 150_000.0, 1);
    take_sample("one output", 4'b0100, 200_000.0, 150_000.0, 1);
    check_idle("plain samples");

    $display("sequence: samples shorter than the wake");
    take_sample("sample of 30 us", 4'b0110, 30_000.0, 150_000.0, 0);
    take_sample("sample as long as the settling minimum", 4'b1001, WAKE_MINIMUM_NS, 150_000.0, 0);
    take_sample("sample of two cycles", 4'b1111, 2.0 * period_ns, 150_000.0, 0);
    check_idle("short samples");

    $display("sequence: sample raised again right after its end");
    take_sample("before a dip of 0.3 cycles", 4'b1001, 200_000.0, 0.3 * period_ns, 1);
    take_sample("after a dip of 0.3 cycles", 4'b1001, 200_000.0, 1.5 * period_ns, ANY);
    take_sample("after a dip of 1.5 cycles", 4'b1001, 200_000.0, 3.0 * period_ns, 1);
    take_sample("after a dip of 3 cycles", 4'b1001, 200_000.0, 0.0, 1);
    @(negedge en[0]);
    take_sample("raised as the enables fall", 4'b1001, 200_000.0, 0.0, 1);
    @(posedge pd);
    #1 take_sample("raised as pd rises", 4'b0001, 200_000.0, 150_000.0, 1);
    check_idle("raised again");

    $display("sequence: en_req changing");
    en_req = 4'b0011;
    sample = 1'b1;
    #(20_000.0) en_req = 4'b1100;
    #(100_000.0) en_req = 4'b0101;
    #(100_000.0);
    checks++;
    if (en !== 4'b0011) fail($sformatf("en is %b after en_req changed during the sample, not 0011", en));
    sample = 1'b0;
    #(150_000.0);
    take_sample("the next sample", 4'b0101, 200_000.0, 150_000.0, 1);
    take_sample("changed right before sample", 4'b1110, 200_000.0, 150_000.0, 1);
    check_idle("en_req changing");

    $display("sequence: sample near the clk edge");
    for (int step = 0; step < 7; step++) begin
      real offset;
      offset = step == 0 ? -2.0 : step == 1 ? -0.5 : step == 2 ? -0.001 : step == 3 ? 0.0 :
               step == 4 ? 0.001 : step == 5 ? 0.5 : 2.0;
      @(posedge clk);
      #(period_ns + offset);
      take_sample($sformatf("sample %0.3f ns from a clk edge", offset), 4'b1010, 120.0 * period_ns, 0.0, 1);
      #(150_000.0);
      @(posedge clk);
      #(period_ns + offset);
      take_sample($sformatf("pulse of 0.4 cycles %0.3f ns from a clk edge", offset), 4'b0101, 0.4 * period_ns, 150_000.0, 0);
      @(posedge clk);
      #(period_ns + offset);
      take_sample($sformatf("pulse of 1 cycle %0.3f ns from a clk edge", offset), 4'b0110, period_ns, 150_000.0, 0);
    end
    check_idle("near the clk edge");

    $display("shortest wake %0.3f us, against %0.3f us", shortest_wake_ns / 1000.0, WAKE_MINIMUM_NS / 1000.0);
    $display("largest error while ready is high: vf %0.1f%% and outputs %0.1f%% of their tolerance",
      100.0 * worst_vf_share, 100.0 * worst_iout_share);
    $display("tm_seq_tb finished: %0d failures in %0d checks", failures, checks);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(LIMIT_NS);
    fail("the bench reached its time limit");
    $display("tm_seq_tb finished: %0d failures in %0d checks", failures, checks);
    $finish;
  end

endmodule
