// tm_core model sweeps

`timescale 1ns/1ps
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module tm_core_sweep;
  localparam real FIRST_C = 0.0;
  localparam real STEP_C = 2.5;
  localparam int TEMPERATURES = 29;
  localparam real RELEASE_NS = 5000.0;
  localparam real SAMPLE_NS = 50.0;
  localparam int SAMPLES = 3101;
  localparam real RAIL_FIRST = 1.1;
  localparam real RAIL_STEP = 0.02;
  localparam int RAIL_POINTS = 12;

  real vdd = 1.2, vss = 0.0, temp_c = 25.0;
  logic pd = 1'b1, corr_en = 1'b1;
  logic en0 = 1'b0, en1 = 1'b0, en2 = 1'b0, en3 = 1'b0;
  real vfp, vfn, iout0, iout1, iout2, iout3;
  string static_path, wake_path, rail_path;
  real rail_temp_c;
  real wake_temps [0:1];
  int file, corrector;
  real supply;

  tm_core #(.PARAMS(`MODEL_PARAMS)) core (
    .vdd(vdd), .vss(vss), .temp_c(temp_c), .pd(pd), .corr_en(corr_en),
    .en0(en0), .en1(en1), .en2(en2), .en3(en3),
    .vfp(vfp), .vfn(vfn), .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3));

  task automatic set_enables(logic level);
    en0 = level;
    en1 = level;
    en2 = level;
    en3 = level;
  endtask

  // Write the header of one plot in ngspice's ASCII raw format
  task automatic raw_header(string plotname, string scale, string scale_type, int points, bit wake);
    $fdisplay(file, "Title: tm_core model at %g V, corr_en %b", vdd, corr_en);
    $fdisplay(file, "Date: none");
    $fdisplay(file, "Plotname: %s", plotname);
    $fdisplay(file, "Flags: real");
    $fdisplay(file, "No. Variables: %0d", wake ? 7 : 2);
    $fdisplay(file, "No. Points: %0d", points);
    $fdisplay(file, "Variables:");
    $fdisplay(file, "\t0\t%s\t%s", scale, scale_type);
    $fdisplay(file, "\t1\tvf\tvoltage");
    if (wake) begin
      $fdisplay(file, "\t2\tvfn\tvoltage");
      $fdisplay(file, "\t3\tiout0\tcurrent");
      $fdisplay(file, "\t4\tiout1\tcurrent");
      $fdisplay(file, "\t5\tiout2\tcurrent");
      $fdisplay(file, "\t6\tiout3\tcurrent");
    end
    $fdisplay(file, "Values:");
  endtask

  initial begin
    if (!$value$plusargs("vdd=%g", vdd)) $fatal(1, "tm_core_sweep: give +vdd=VOLTS");
    if (!$value$plusargs("static=%s", static_path)) $fatal(1, "tm_core_sweep: give +static=FILE");
    if (!$value$plusargs("wake=%s", wake_path)) $fatal(1, "tm_core_sweep: give +wake=FILE");
    if ($value$plusargs("corr_en=%d", corrector)) corr_en = (corrector != 0);
    wake_temps[0] = 0.0;
    wake_temps[1] = 70.0;

    // Settle the core, then sweep the temperature
    #(1000.0);
    pd = 1'b0;
    set_enables(1'b1);
    #(2.0e6);
    file = $fopen(static_path, "w");
    if (file == 0) $fatal(1, "tm_core_sweep: cannot write %s", static_path);
    raw_header("DC transfer characteristic", "temp-sweep", "notype", TEMPERATURES, 0);
    for (int i = 0; i < TEMPERATURES; i++) begin
      temp_c = FIRST_C + i * STEP_C;
      #(1.0);
      $fdisplay(file, " %0d\t%.12e\n\t%.12e\n", i, temp_c, vfp - vfn);
    end
    $fclose(file);
    $display("tm_core_sweep: wrote the temperature sweep at %g V to %s", vdd, static_path);

    // Sweep the rail at one temperature
    if ($value$plusargs("rail=%s", rail_path)) begin
      if (!$value$plusargs("temp=%g", rail_temp_c)) $fatal(1, "tm_core_sweep: give +temp=C with +rail");
      file = $fopen(rail_path, "w");
      if (file == 0) $fatal(1, "tm_core_sweep: cannot write %s", rail_path);
      temp_c = rail_temp_c;
      supply = vdd;
      raw_header("DC transfer characteristic", "v-sweep", "voltage", RAIL_POINTS, 0);
      for (int i = 0; i < RAIL_POINTS; i++) begin
        vdd = RAIL_FIRST + i * RAIL_STEP;
        #(1.0);
        $fdisplay(file, " %0d\t%.12e\n\t%.12e\n", i, vdd, vfp - vfn);
      end
      $fclose(file);
      vdd = supply;
      $display("tm_core_sweep: wrote the rail sweep at %g C to %s", rail_temp_c, rail_path);
    end

    // Release pd and the enables together at each end of the range
    file = $fopen(wake_path, "w");
    if (file == 0) $fatal(1, "tm_core_sweep: cannot write %s", wake_path);
    foreach (wake_temps[k]) begin
      pd = 1'b1;
      set_enables(1'b0);
      temp_c = wake_temps[k];
      #(20000.0);
      raw_header("Transient Analysis", "time", "time", SAMPLES, 1);
      fork
        begin
          #(RELEASE_NS);
          pd = 1'b0;
          set_enables(1'b1);
        end
        for (int i = 0; i < SAMPLES; i++) begin
          $fdisplay(file, " %0d\t%.12e\n\t%.12e\n\t%.12e\n\t%.12e\n\t%.12e\n\t%.12e\n\t%.12e\n",
                    i, i * SAMPLE_NS * 1e-9, vfp - vfn, vfn - vss, iout0, iout1, iout2, iout3);
          #(SAMPLE_NS);
        end
      join
    end
    $fclose(file);
    $display("tm_core_sweep: wrote the wake at 0 and 70 C to %s", wake_path);
    $finish;
  end
endmodule
