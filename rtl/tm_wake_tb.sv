// Wake-up of the core model

`timescale 1ns/1ps

// Name the parameter file as a literal, since Icarus 13 can't bind a
// parameter of this module to the model's string parameter.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module tm_wake_tb;

  localparam real RELEASE_NS = 10_000.0;
  localparam real STEP_NS = 100.0;
  localparam int POINTS = 10_000;
  localparam real VF_TOLERANCE = 0.01;
  localparam real IOUT_TOLERANCE = 0.02;

  real vdd = 1.2;
  real vss = 0.0;
  real temp_c = 25.0;
  logic pd = 1'b1;
  real vfp, vfn, iout0, iout1, iout2, iout3;
  real trace [6][POINTS];
  real final_value [6];
  real tolerance [6];
  real settle_ns;
  real late;
  int failures = 0;

  tm_core #(.PARAMS(`MODEL_PARAMS)) core (
    .vdd, .vss, .temp_c, .pd, .corr_en(1'b1),
    .en0(1'b1), .en1(1'b1), .en2(1'b1), .en3(1'b1),
    .vfp, .vfn, .iout0, .iout1, .iout2, .iout3);

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) begin
      failures++;
      $display("FAIL: no +temp_c given, running at %0.1f C", temp_c);
    end
    $display("wake of %s at %0.1f C", `MODEL_PARAMS, temp_c);

    // Release pd and record every output
    #(RELEASE_NS) pd = 1'b0;
    for (int point = 0; point < POINTS; point++) begin
      #(STEP_NS);
      trace[0][point] = vfp - vfn;
      trace[1][point] = iout0;
      trace[2][point] = iout1;
      trace[3][point] = iout2;
      trace[4][point] = iout3;
    end

    // Take the last point as final, after checking that the run has flattened out
    for (int signal = 0; signal < 5; signal++) begin
      final_value[signal] = trace[signal][POINTS-1];
      tolerance[signal] = (signal == 0 ? VF_TOLERANCE : IOUT_TOLERANCE) * (final_value[signal] < 0 ? -final_value[signal] : final_value[signal]);
      late = trace[signal][POINTS-1] - trace[signal][POINTS-1001];
      if ((late < 0 ? -late : late) > 0.1 * tolerance[signal]) begin
        failures++;
        $display("FAIL: output %0d still moves by %g in the last 100 us", signal, late);
      end
    end
    if (!(final_value[0] > 5e-3 && final_value[0] < 40e-3)) begin
      failures++;
      $display("FAIL: final vf of %g V is outside 5 to 40 mV", final_value[0]);
    end
    for (int signal = 1; signal < 5; signal++)
      if (!(final_value[signal] > 30e-9 && final_value[signal] < 300e-9)) begin
        failures++;
        $display("FAIL: final iout%0d of %g A is outside 30 to 300 nA", signal - 1, final_value[signal]);
      end

    // Find the last point outside its tolerance
    settle_ns = 0.0;
    for (int signal = 0; signal < 5; signal++)
      for (int point = 0; point < POINTS; point++) begin
        late = trace[signal][point] - final_value[signal];
        if ((late < 0 ? -late : late) > tolerance[signal] && (point + 1) * STEP_NS > settle_ns)
          settle_ns = (point + 1) * STEP_NS;
      end

    $display("vf %0.4f mV, outputs %0.2f %0.2f %0.2f %0.2f nA", final_value[0] * 1e3,
      final_value[1] * 1e9, final_value[2] * 1e9, final_value[3] * 1e9, final_value[4] * 1e9);
    $display("tm_wake_tb finished: settles in %0.3f us with %0d failures", settle_ns / 1000.0, failures);
    $finish;
  end

endmodule
