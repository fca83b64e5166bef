// Stand-in core model with one wake law

`timescale 1ns/1ps

module tm_core #(parameter string PARAMS = "model/params/tt.txt") (
  input  real  vdd, input real vss, input real temp_c,
  input  logic pd, input logic corr_en,
  input  logic en0, input logic en1, input logic en2, input logic en3,
  output real  vfp, output real vfn,
  output real  iout0, output real iout1, output real iout2, output real iout3);

  real dead_ns, tau_ns, vf_final, iout_final, value, release_ns, share;
  int file, count;
  string key;

  // Read "name value" lines
  initial begin
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "tm_core: cannot open %s", PARAMS);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2) begin
        if (key == "dead_ns") dead_ns = value;
        else if (key == "tau_ns") tau_ns = value;
        else if (key == "vf") vf_final = value;
        else if (key == "iout") iout_final = value;
      end
    end
    $fclose(file);
  end

  always @(negedge pd) release_ns = $realtime;

  // Follow a dead time, then one time constant
  always #20 begin
    if (pd !== 1'b0 || $realtime < release_ns + dead_ns) share = 0.0;
    else share = 1.0 - $exp(-($realtime - release_ns - dead_ns) / tau_ns);
    vfn = 0.6;
    vfp = vfn + vf_final * share;
    iout0 = en0 ? iout_final * share : 0.0;
    iout1 = en1 ? iout_final * share : 0.0;
    iout2 = en2 ? iout_final * share : 0.0;
    iout3 = en3 ? iout_final * share : 0.0;
  end

endmodule
