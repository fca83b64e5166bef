// tm_core real-number model

`timescale 1ns/1ps
module tm_core #(parameter string PARAMS = "model/params/tt.txt") (
  input  real  vdd, input real vss, input real temp_c,
  input  logic pd, input logic corr_en,
  input  logic en0, input logic en1, input logic en2, input logic en3,
  output real  vfp, output real vfn,
  output real  iout0, output real iout1, output real iout2, output real iout3);

  localparam real THERMAL_VOLTAGE_PER_K = 8.617333262e-5;
  localparam real KELVIN = 273.15;
  localparam int MAX_POINTS = 64;
  localparam int MAX_WAKE = 8;

  // Time between updates of an output that is still settling, in ns
  localparam real STEP_NS = 20.0;

  // Settled outputs are held once this many time constants have passed
  localparam real SETTLED_TAUS = 20.0;

  // Columns of the law table
  localparam int IBIAS = 0, VF0 = 1, VFN = 2, SLOPE = 3, ETA = 4, IMD2 = 5, ICORR = 6, IOUT = 7;
  localparam int LAW_COLUMNS = 11;

  // Outputs with a wake law, and the figures of a wake row
  localparam int VF = 0, VFN_OUT = 1, OUT0 = 2;
  localparam int OUTPUTS = 6;
  localparam int DEAD = 0, TAU = 1, START = 2;

  // Block laws read from PARAMS
  real vdd_ref, s_vdd, bias_supply;
  int law_points;
  real law_temp [0:MAX_POINTS-1];
  real law [0:MAX_POINTS-1][0:LAW_COLUMNS-1];
  int wake_points [0:OUTPUTS-1];
  real wake_temp [0:OUTPUTS-1][0:MAX_WAKE-1];
  real wake_dead [0:OUTPUTS-1][0:MAX_WAKE-1];
  real wake_tau [0:OUTPUTS-1][0:MAX_WAKE-1];
  real wake_start [0:OUTPUTS-1][0:MAX_WAKE-1];

  // Wake state
  real dead_ns [0:OUTPUTS-1];
  real tau_ns [0:OUTPUTS-1];
  real start_value [0:OUTPUTS-1];
  real settled_value [0:OUTPUTS-1];
  bit loaded = 0;
  bit powered = 0;
  bit enabled [0:3];
  real release_ns = 0.0;
  real enable_ns [0:3];
  bit warned_range = 0;
  event changed;

  function automatic string output_name(int index);
    case (index)
      VF: return "vf";
      VFN_OUT: return "vfn";
      default: return $sformatf("iout%0d", index - OUT0);
    endcase
  endfunction

  function automatic int output_index(string name);
    for (int index = 0; index < OUTPUTS; index++)
      if (output_name(index) == name) return index;
    return -1;
  endfunction

  // Read the parameter file
  task automatic load_parameters();
    int file, count, line_number, index;
    string line, key, name, extra;
    real t, value [0:LAW_COLUMNS-1];
    bit seen_vdd_ref, seen_s_vdd, seen_bias_supply;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "tm_core: cannot open the parameter file %s", PARAMS);
    law_points = 0;
    for (int k = 0; k < OUTPUTS; k++) wake_points[k] = 0;
    seen_vdd_ref = 0;
    seen_s_vdd = 0;
    seen_bias_supply = 0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count <= 0 || key.len() == 0 || key[0] == "#") continue;

      if (key == "vdd_ref" || key == "s_vdd" || key == "bias_supply") begin
        count = $sscanf(line, "%s %g %s", key, value[0], extra);
        if (count != 2) $fatal(1, "tm_core: %s line %0d: %s needs one number", PARAMS, line_number, key);
        if (key == "vdd_ref") begin
          if (seen_vdd_ref) $fatal(1, "tm_core: %s line %0d: vdd_ref given twice", PARAMS, line_number);
          if (!(value[0] > 0.5 && value[0] < 2.0))
            $fatal(1, "tm_core: %s line %0d: vdd_ref %g V is not a supply of this core", PARAMS, line_number, value[0]);
          vdd_ref = value[0];
          seen_vdd_ref = 1;
        end else if (key == "s_vdd") begin
          if (seen_s_vdd) $fatal(1, "tm_core: %s line %0d: s_vdd given twice", PARAMS, line_number);
          s_vdd = value[0];
          seen_s_vdd = 1;
        end else begin
          if (seen_bias_supply) $fatal(1, "tm_core: %s line %0d: bias_supply given twice", PARAMS, line_number);
          bias_supply = value[0];
          seen_bias_supply = 1;
        end
      end else if (key == "law") begin
        count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g %g %g %s", key, t,
                        value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7],
                        value[8], value[9], value[10], extra);
        if (count != 2 + LAW_COLUMNS)
          $fatal(1, "tm_core: %s line %0d: a law row needs a temperature and %0d numbers", PARAMS, line_number, LAW_COLUMNS);
        if (law_points == MAX_POINTS) $fatal(1, "tm_core: %s: more than %0d law rows", PARAMS, MAX_POINTS);
        if (law_points > 0 && !(t > law_temp[law_points - 1]))
          $fatal(1, "tm_core: %s line %0d: law temperatures must rise", PARAMS, line_number);
        if (!(value[IBIAS] > 0.0 && value[ETA] > 0.0 && value[IMD2] > 0.0))
          $fatal(1, "tm_core: %s line %0d: the bias current, eta and the MD2 current must be above zero", PARAMS, line_number);
        law_temp[law_points] = t;
        for (int column = 0; column < LAW_COLUMNS; column++) law[law_points][column] = value[column];
        law_points++;
      end else if (key == "wake") begin
        count = $sscanf(line, "%s %s %g %g %g %g %s", key, name, t, value[0], value[1], value[2], extra);
        if (count != 6) $fatal(1, "tm_core: %s line %0d: a wake row needs an output, a temperature and 3 numbers", PARAMS, line_number);
        index = output_index(name);
        if (index < 0) $fatal(1, "tm_core: %s line %0d: unknown output %s", PARAMS, line_number, name);
        if (wake_points[index] == MAX_WAKE) $fatal(1, "tm_core: %s: more than %0d wake rows for %s", PARAMS, MAX_WAKE, name);
        if (wake_points[index] > 0 && !(t > wake_temp[index][wake_points[index] - 1]))
          $fatal(1, "tm_core: %s line %0d: wake temperatures of %s must rise", PARAMS, line_number, name);
        if (!(value[0] >= 0.0 && value[1] > 0.0))
          $fatal(1, "tm_core: %s line %0d: a dead time must not be negative and a time constant must be above zero", PARAMS, line_number);
        wake_temp[index][wake_points[index]] = t;
        wake_dead[index][wake_points[index]] = value[0];
        wake_tau[index][wake_points[index]] = value[1];
        wake_start[index][wake_points[index]] = value[2];
        wake_points[index]++;
      end else $fatal(1, "tm_core: %s line %0d: unknown line \"%s\"", PARAMS, line_number, key);
    end
    $fclose(file);

    // Check that every law is there
    if (!seen_vdd_ref || !seen_s_vdd || !seen_bias_supply)
      $fatal(1, "tm_core: %s lacks vdd_ref, s_vdd or bias_supply", PARAMS);
    if (law_points < 2) $fatal(1, "tm_core: %s has %0d law rows, at least 2 are needed", PARAMS, law_points);
    for (int k = 0; k < OUTPUTS; k++)
      if (wake_points[k] < 1) $fatal(1, "tm_core: %s has no wake row for %s", PARAMS, output_name(k));
  endtask

  // Find the interval of a temperature, clamped to the table
  function automatic real clamp_temperature(real t, real first, real last);
    if ((t < first - 1e-9 || t > last + 1e-9) && !warned_range) begin
      $display("tm_core: warning: %g C is outside the model's range of %g to %g C, the ends are held", t, first, last);
      warned_range = 1;
    end
    return t < first ? first : (t > last ? last : t);
  endfunction

  function automatic real law_at(int column, real t);
    int i;
    real share;
    t = clamp_temperature(t, law_temp[0], law_temp[law_points - 1]);
    for (i = 0; i < law_points - 2 && t > law_temp[i + 1]; i++) ;
    share = (t - law_temp[i]) / (law_temp[i + 1] - law_temp[i]);
    return law[i][column] + share * (law[i + 1][column] - law[i][column]);
  endfunction

  // Wake figures of one output at a temperature, linear between the rows
  function automatic real wake_figure(int index, int which, int row);
    case (which)
      DEAD: return wake_dead[index][row];
      TAU: return wake_tau[index][row];
      default: return wake_start[index][row];
    endcase
  endfunction

  function automatic real wake_at(int index, int which, real t);
    int i, last;
    real share;
    last = wake_points[index] - 1;
    if (t <= wake_temp[index][0]) return wake_figure(index, which, 0);
    if (t >= wake_temp[index][last]) return wake_figure(index, which, last);
    for (i = 0; t > wake_temp[index][i + 1]; i++) ;
    share = (t - wake_temp[index][i]) / (wake_temp[index][i + 1] - wake_temp[index][i]);
    return wake_figure(index, which, i) + share * (wake_figure(index, which, i + 1) - wake_figure(index, which, i));
  endfunction

  // Static law of the floating voltage
  function automatic real bias_current(real t, real supply);
    return law_at(IBIAS, t) * (1.0 + bias_supply * (supply - vdd_ref));
  endfunction

  function automatic real vf_fvs(real t, real current);
    return law_at(VF0, t) + law_at(SLOPE, t) * $ln(current / law_at(IBIAS, t));
  endfunction

  function automatic real vf_static(real t, real supply, logic corrected);
    real icorr, vt;
    icorr = (corrected === 1'b1) ? law_at(ICORR, t) : 0.0;
    vt = THERMAL_VOLTAGE_PER_K * (t + KELVIN);
    return vf_fvs(t, bias_current(t, supply))
         - law_at(ETA, t) * vt * $ln(1.0 + icorr / law_at(IMD2, t))
         + s_vdd * (supply - vdd_ref);
  endfunction

  function automatic real final_value(int index);
    case (index)
      VF: return vf_static(temp_c, vdd, corr_en);
      VFN_OUT: return law_at(VFN, temp_c);
      default: return law_at(IOUT + index - OUT0, temp_c) * bias_current(temp_c, vdd) / law_at(IBIAS, temp_c);
    endcase
  endfunction

  // Time since an output began to wake, in ns; negative while it is held off
  function automatic real elapsed_ns(int index);
    if (!powered) return -1.0;
    if (index < OUT0) return $realtime - release_ns;
    if (!enabled[index - OUT0]) return -1.0;
    return $realtime - (enable_ns[index - OUT0] > release_ns ? enable_ns[index - OUT0] : release_ns);
  endfunction

  // Take each output's law at the present temperature and supply
  task automatic update_laws();
    for (int index = 0; index < OUTPUTS; index++) begin
      dead_ns[index] = wake_at(index, DEAD, temp_c) * 1e9;
      tau_ns[index] = wake_at(index, TAU, temp_c) * 1e9;
      start_value[index] = wake_at(index, START, temp_c);
      settled_value[index] = final_value(index);
    end
  endtask

  // Dead time, then a first-order approach to the static law
  function automatic real output_value(int index);
    real elapsed;
    elapsed = elapsed_ns(index);
    if (elapsed < 0.0) return (index >= OUT0 && powered) ? 0.0 : start_value[index];
    if (elapsed <= dead_ns[index]) return start_value[index];
    if (elapsed - dead_ns[index] >= SETTLED_TAUS * tau_ns[index]) return settled_value[index];
    return settled_value[index]
         + (start_value[index] - settled_value[index]) * $exp(-(elapsed - dead_ns[index]) / tau_ns[index]);
  endfunction

  function automatic bit settling();
    real elapsed;
    for (int index = 0; index < OUTPUTS; index++) begin
      elapsed = elapsed_ns(index);
      if (elapsed >= 0.0 && elapsed < dead_ns[index] + SETTLED_TAUS * tau_ns[index]) return 1;
    end
    return 0;
  endfunction

  task automatic refresh();
    real vf_value, vfn_value;
    if (!loaded) return;
    vf_value = output_value(VF);
    vfn_value = output_value(VFN_OUT);
    vfn = vss + vfn_value;
    vfp = vss + vfn_value + vf_value;
    iout0 = output_value(OUT0);
    iout1 = output_value(OUT0 + 1);
    iout2 = output_value(OUT0 + 2);
    iout3 = output_value(OUT0 + 3);
  endtask

  // Note the pd release and each enable, then update the outputs
  task automatic follow_pins();
    logic [3:0] enables;
    if (!loaded) return;
    enables = {en3, en2, en1, en0};
    if (pd !== 1'b0) powered = 0;
    else if (!powered) begin
      powered = 1;
      release_ns = $realtime;
    end
    for (int k = 0; k < 4; k++) begin
      if (enables[k] !== 1'b1) enabled[k] = 0;
      else if (!enabled[k]) begin
        enabled[k] = 1;
        enable_ns[k] = $realtime;
      end
    end
    update_laws();
    refresh();
    -> changed;
  endtask

  initial begin
    for (int k = 0; k < 4; k++) begin
      enabled[k] = 0;
      enable_ns[k] = 0.0;
    end
    load_parameters();
    loaded = 1;
    follow_pins();
  end

  always @(pd or corr_en or en0 or en1 or en2 or en3 or temp_c or vdd or vss) follow_pins();

  // Step the outputs while any of them settles
  initial begin
    wait (loaded);
    forever begin
      if (settling()) begin
        #(STEP_NS);
        refresh();
      end else @(changed);
    end
  end

endmodule
