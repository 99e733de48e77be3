// Real-number model of the zanscr modulator, advanced one clock at each rising CLK edge.
module zanscr_model (
  input  logic       clk,
  input  logic       rst,
  input  logic [4:0] trim,
  input  real        iin,        // electrode current over the coming clock, A
  output logic       dout,
  output real        v1,
  output real        v2,
  output real        v3
);

  localparam int STEPS = 128;    // sub-steps a clock, the second half in phi2
  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETER SET
  real table_[string];

  function automatic real parameter_(string name);
    if (!table_.exists(name)) $fatal(1, "zanscr_model: %s is not in the parameter file", name);
    return table_[name];
  endfunction

  real period, vcm;
  real c_i, c_in, r_el, v_el;
  real gain1, omega1, v1_low, v1_high;
  real r2, c2, r3, c3, knee;
  real gain2_db, gain2_low_db, gain2_high_db, v2_low, v2_high, v2_low_20db, v2_high_20db;
  real gain3_db, gain3_low_db, gain3_high_db, v3_low, v3_high, v3_low_20db, v3_high_20db;
  real dac2_inject, dac2_pull, dac3_inject, dac3_pull;
  real offset, tau, sigma_charge, sigma_current;
  real sigma_decision, sigma_vg2, sigma_vg3;
  real q_one, q_zero;
  int code_read;                 // the code whose charges are loaded, -1 for none
  logic noise_on;
  longint unsigned seed;
  real share[STEPS / 2];         // part of DAC1's charge in each phi2 sub-step

  // One 'name value' a line. Blank lines and lines that begin with '#' are skipped.
  initial begin
    string path, line, name, rest;
    real value;
    int fd, number, flag;
    longint seed_value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "zanscr_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "zanscr_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2 || $sscanf(line, "%s %f %s", name, value, rest) == 3
          || value != value)
        $fatal(1, "zanscr_model: %s line %0d is not 'name value'", path, number);
      table_[name] = value;
    end
    $fclose(fd);
    if (number == 0) $fatal(1, "zanscr_model: %s is empty", path);

    period = parameter_("period");
    vcm = parameter_("vcm");
    c_i = parameter_("c_i");
    c_in = parameter_("c_el") + parameter_("c_iin");
    r_el = parameter_("r_el");
    v_el = parameter_("v_el");
    gain1 = $pow(10.0, parameter_("ota1_gain_db") / 20.0);
    omega1 = 2.0 * 3.141592653589793 * parameter_("ota1_ugb_hz");
    v1_low = parameter_("v1_low");
    v1_high = parameter_("v1_high");
    r2 = parameter_("r2");
    c2 = parameter_("c2");
    r3 = parameter_("r3");
    c3 = parameter_("c3");
    knee = parameter_("gain_swing");
    gain2_db = parameter_("int2_gain_db");
    gain2_low_db = parameter_("int2_gain_low_db");
    gain2_high_db = parameter_("int2_gain_high_db");
    v2_low = parameter_("v2_low");
    v2_high = parameter_("v2_high");
    v2_low_20db = parameter_("v2_low_20db");
    v2_high_20db = parameter_("v2_high_20db");
    gain3_db = parameter_("int3_gain_db");
    gain3_low_db = parameter_("int3_gain_low_db");
    gain3_high_db = parameter_("int3_gain_high_db");
    v3_low = parameter_("v3_low");
    v3_high = parameter_("v3_high");
    v3_low_20db = parameter_("v3_low_20db");
    v3_high_20db = parameter_("v3_high_20db");
    dac2_inject = parameter_("dac2_inject");
    dac2_pull = parameter_("dac2_pull");
    dac3_inject = parameter_("dac3_inject");
    dac3_pull = parameter_("dac3_pull");
    offset = parameter_("comparator_offset");
    tau = parameter_("r_settle") * parameter_("c_r");

    // kT/C of phi1 and phi2 on C_R each clock, and the white input current held for a clock
    sigma_charge = $sqrt(2.0 * BOLTZMANN * (parameter_("temp") + 273.15) * parameter_("c_r"));
    sigma_current = parameter_("noise_density") / $sqrt(2.0 * period);

    // the comparator's noise as an offset drawn at each decision, and white currents into VG2 and VG3
    sigma_decision = parameter_("comparator_noise");
    sigma_vg2 = parameter_("int2_noise_density") / $sqrt(2.0 * period);
    sigma_vg3 = parameter_("int3_noise_density") / $sqrt(2.0 * period);

    for (int k = 0; k < STEPS / 2; k++)
      share[k] = ($exp(-k * period / STEPS / tau) - $exp(-(k + 1) * period / STEPS / tau))
                 / (1.0 - $exp(-period / 2.0 / tau));

    if (!$value$plusargs("noise=%d", flag)) flag = 0;
    noise_on = flag != 0;
    if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
    seed = seed_value;
    code_read = -1;
  end

  // NOISE
  function automatic real uniform();
    longint unsigned z;
    seed += 64'h9E3779B97F4A7C15;
    z = seed;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) * (2.0 ** -53);
  endfunction

  // The two draws are separate statements, because C++ leaves the order of a product's operands open.
  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  // OTA-RC STAGES
  function automatic real clamp(real value, real low, real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  // Gain against the output's swing on one side, linear in dB between the measured points: the gain
  // at the common mode and at the knee, then 20 dB and 0 dB where the sweep found them.
  function automatic real swing_gain(real out, real gain_db, real knee_db, real out_20db, real out_0db);
    real swing[4], db[4], held, at, result;

    swing[0] = 0.0;
    db[0] = gain_db;
    swing[1] = knee;
    db[1] = knee_db;
    swing[2] = out_20db > vcm ? out_20db - vcm : vcm - out_20db;
    db[2] = 20.0;
    swing[3] = out_0db > vcm ? out_0db - vcm : vcm - out_0db;
    db[3] = 0.0;
    for (int i = 1; i < 4; i++)
      for (int j = i; j > 0 && swing[j] < swing[j - 1]; j--) begin
        held = swing[j];
        swing[j] = swing[j - 1];
        swing[j - 1] = held;
        held = db[j];
        db[j] = db[j - 1];
        db[j - 1] = held;
      end

    at = out > vcm ? out - vcm : vcm - out;
    result = 0.0;
    for (int i = 0; i < 3; i++)
      if (at >= swing[i] && at <= swing[i + 1] && swing[i + 1] > swing[i])
        result = db[i] + (db[i + 1] - db[i]) * (at - swing[i]) / (swing[i + 1] - swing[i]);
    return $pow(10.0, (result > 0.0 ? result : 0.0) / 20.0);
  endfunction

  function automatic real gain2_at(real out);
    return out >= vcm ? swing_gain(out, gain2_db, gain2_high_db, v2_high_20db, v2_high)
                      : swing_gain(out, gain2_db, gain2_low_db, v2_low_20db, v2_low);
  endfunction

  function automatic real gain3_at(real out);
    return out >= vcm ? swing_gain(out, gain3_db, gain3_high_db, v3_high_20db, v3_high)
                      : swing_gain(out, gain3_db, gain3_low_db, v3_low_20db, v3_low);
  endfunction

  // Output of an integrator whose capacitor holds vc, with the OTA's gain: out - vcm = vc A / (1 + A).
  function automatic real rc_output(real vc, real gain, real low, real high);
    return clamp(vcm + vc * gain / (1.0 + gain), low, high);
  endfunction

  // LOOP EQUATIONS
  real vg1, vc2, vc3;            // IIN, and the voltage across C2 and C3 (output less virtual ground)
  real gain2, gain3;
  real v1_min, v1_max, v2_min, v2_max, v3_min, v3_max;

  task automatic slopes(input real vg, input real out1, input real cap2, input real cap3,
                        input real i_source, input real i_dac1, input real i_dac2, input real i_dac3,
                        output real dvg, output real dv1, output real dcap2, output real dcap3);
    real out2, out3;

    // OTA1 with one pole, held at its output limits
    dv1 = -omega1 * (vg - vcm) - omega1 / gain1 * (out1 - vcm);
    if ((out1 >= v1_high && dv1 > 0.0) || (out1 <= v1_low && dv1 < 0.0)) dv1 = 0.0;

    // IIN: C_in dVG/dt + C_I d(VG - V1)/dt = I_in - (VG - 0.9 V)/R_el - I_dac1
    dvg = (i_source - (vg - v_el) / r_el - i_dac1 + c_i * dv1) / (c_in + c_i);

    // integrators 2 and 3: C dVc/dt = -(input current through R + DAC current)
    out2 = rc_output(cap2, gain2, v2_low, v2_high);
    out3 = rc_output(cap3, gain3, v3_low, v3_high);
    dcap2 = -((out1 - (out2 - cap2)) / r2 + i_dac2) / c2;
    dcap3 = -((out2 - (out3 - cap3)) / r3 + i_dac3) / c3;
  endtask

  // Heun step over dt with the sources held
  task automatic advance(input real dt, input real i_source, input real i_dac1, input real i_dac2,
                         input real i_dac3);
    real dvg_a, dv1_a, dc2_a, dc3_a, dvg_b, dv1_b, dc2_b, dc3_b;

    slopes(vg1, v1, vc2, vc3, i_source, i_dac1, i_dac2, i_dac3, dvg_a, dv1_a, dc2_a, dc3_a);
    slopes(vg1 + dt * dvg_a, clamp(v1 + dt * dv1_a, v1_low, v1_high), vc2 + dt * dc2_a, vc3 + dt * dc3_a,
           i_source, i_dac1, i_dac2, i_dac3, dvg_b, dv1_b, dc2_b, dc3_b);
    vg1 += dt * (dvg_a + dvg_b) / 2.0;
    v1 = clamp(v1 + dt * (dv1_a + dv1_b) / 2.0, v1_low, v1_high);
    vc2 += dt * (dc2_a + dc2_b) / 2.0;
    vc3 += dt * (dc3_a + dc3_b) / 2.0;
    v2 = rc_output(vc2, gain2, v2_low, v2_high);
    v3 = rc_output(vc3, gain3, v3_low, v3_high);
    gain2 = gain2_at(v2);
    gain3 = gain3_at(v3);

    if (v1 < v1_min) v1_min = v1;
    if (v1 > v1_max) v1_max = v1;
    if (v2 < v2_min) v2_min = v2;
    if (v2 > v2_max) v2_max = v2;
    if (v3 < v3_min) v3_min = v3;
    if (v3 > v3_max) v3_max = v3;
  endtask

  // ONE CLOCK
  always @(posedge clk) begin
    logic bit_;
    real dt, charge, i_source, i_dac1, i_dac2, i_dac3, threshold, i_vg2, i_vg3;

    if (int'(trim) != code_read) begin
      q_one = parameter_($sformatf("q_one_%0d", trim));
      q_zero = parameter_($sformatf("q_zero_%0d", trim));
      code_read = int'(trim);
    end

    // quantizer decides at the rising edge
    threshold = vcm + offset;
    if (noise_on) threshold += sigma_decision * gaussian();
    bit_ = v3 < threshold;
    dout <= bit_;

    if (rst) begin
      vg1 = vcm;
      v1 = vcm;
      vc2 = 0.0;
      vc3 = 0.0;
      v2 = vcm;
      v3 = vcm;
      gain2 = $pow(10.0, gain2_db / 20.0);
      gain3 = $pow(10.0, gain3_db / 20.0);
      v1_min = vcm;
      v1_max = vcm;
      v2_min = vcm;
      v2_max = vcm;
      v3_min = vcm;
      v3_max = vcm;
    end else begin
      dt = period / STEPS;
      charge = bit_ ? q_one : q_zero;
      i_source = iin;
      i_vg2 = 0.0;
      i_vg3 = 0.0;
      if (noise_on) begin
        charge += sigma_charge * gaussian();
        i_source += sigma_current * gaussian();
        i_vg2 = sigma_vg2 * gaussian();
        i_vg3 = sigma_vg3 * gaussian();
      end

      // phi1, then phi2 with every DAC: DAC1 takes its charge as an R_R C_R pulse from the first
      // virtual ground, DAC2 injects into VG2 and DAC3 pulls from VG3 when the bit is 1
      for (int k = 0; k < STEPS; k++) begin
        if (k < STEPS / 2) begin
          i_dac1 = 0.0;
          i_dac2 = 0.0;
          i_dac3 = 0.0;
        end else begin
          i_dac1 = charge * share[k - STEPS / 2] / dt;
          i_dac2 = bit_ ? dac2_inject : -dac2_pull;
          i_dac3 = bit_ ? -dac3_pull : dac3_inject;
        end
        advance(dt, i_source, i_dac1, i_dac2 + i_vg2, i_dac3 + i_vg3);
      end
    end
  end

  // STATE EXTREMES
  final begin
    $display("v1_min = %.6f", v1_min);
    $display("v1_max = %.6f", v1_max);
    $display("v2_min = %.6f", v2_min);
    $display("v2_max = %.6f", v2_max);
    $display("v3_min = %.6f", v3_min);
    $display("v3_max = %.6f", v3_max);
  end

endmodule
