`timescale 1ps / 1fs

// parameters from +params, lines "name x value" in SI units
module adc_analog (
  input  logic       clk,
  input  logic       trk,
  input  logic       cmp_en,
  input  logic       pd_a,
  input  logic       bias_off,
  input  logic [9:0] b,
  input  logic [9:0] bn,
  input  real        vinp,
  input  real        vinn,
  input  real        dvinp,
  input  real        dvinn,
  output logic       comp
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int ARMS = 11;
  localparam int POINTS = 256;
  localparam int TRACKING = 0;
  localparam int LEAK_P = 1;
  localparam int LEAK_N = 2;
  localparam real COMP_DELAY = 1000.0;

  // parameters of this corner and sample
  real c_p [ARMS];
  real c_n [ARMS];
  real c_par_p, c_par_n;
  real vref_source, r_ref, i_ref, tau_ref;
  real vcm, temperature;
  real v_os, sigma_c, kick_common, kick_array;
  real table_x [3][POINTS];
  real table_y [3][POINTS];
  int  table_n [3];
  integer seed;

  // derived
  real c_arr_p, c_arr_n, c_tot_p, c_tot_n, c_dac_p, c_dac_n;

  // state of one conversion, each side
  real v_sp, v_sn;
  real v_last_p, v_last_n;
  real q_leak_p, q_leak_n;
  real v_top_p, v_top_n;
  real t_update, t_clock, t_trial;

  // standard normal deviate, Box-Muller on the seeded generator
  function automatic real gauss();
    real u1, u2;
    u1 = (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
    u2 = (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // linear interpolation on a table's even grid, held flat beyond its ends
  function automatic real lookup(input int t, input real x);
    real position, fraction;
    int i;
    position = (x - table_x[t][0]) / (table_x[t][1] - table_x[t][0]);
    if (position <= 0.0) return table_y[t][0];
    if (position >= table_n[t] - 1) return table_y[t][table_n[t] - 1];
    i = int'($floor(position));
    fraction = position - i;
    return table_y[t][i] + (table_y[t][i + 1] - table_y[t][i]) * fraction;
  endfunction

  function automatic real tau_trk(input real v);
    return lookup(TRACKING, v);
  endfunction

  // current leaving a top plate through its switch and the comparator's gate
  function automatic real i_leak(input int side, input real v);
    return lookup(side, v);
  endfunction

  // bottom-plate charge over VREF: the arms that b puts on VREF
  function automatic real c_on_vref(input logic p_side, input logic [9:0] d);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 10; i++)
      if (d[i]) sum = sum + (p_side ? c_p[i] : c_n[i]);
    return sum;
  endfunction

  task automatic load(input string path);
    integer fd, got, index, set_count, arm_p, arm_n;
    string name;
    real x, value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "adc_analog: cannot open %s", path);
    set_count = 0;
    arm_p = 0;
    arm_n = 0;
    for (int t = 0; t < 3; t++) table_n[t] = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f %f\n", name, x, value);
      if (got != 3) $fatal(1, "adc_analog: garbled parameter line near %s", name);
      index = int'(x);
      if (name == "c_p") begin
        c_p[index] = value;
        arm_p = arm_p | (1 << index);
      end else if (name == "c_n") begin
        c_n[index] = value;
        arm_n = arm_n | (1 << index);
      end else if (name == "tau_trk" || name == "leak_p" || name == "leak_n") begin
        index = name == "tau_trk" ? TRACKING : name == "leak_p" ? LEAK_P : LEAK_N;
        if (table_n[index] >= POINTS) $fatal(1, "adc_analog: table %s too long", name);
        if (table_n[index] > 1 && (x - 2.0 * table_x[index][table_n[index] - 1]
                                   + table_x[index][table_n[index] - 2]) ** 2 > 1e-18)
          $fatal(1, "adc_analog: table %s not on an even grid at %g", name, x);
        if (table_n[index] > 0 && x <= table_x[index][table_n[index] - 1])
          $fatal(1, "adc_analog: table %s not rising at %g", name, x);
        table_x[index][table_n[index]] = x;
        table_y[index][table_n[index]] = value;
        table_n[index]++;
      end else begin
        set_count++;
        if (name == "c_par_p") c_par_p = value;
        else if (name == "c_par_n") c_par_n = value;
        else if (name == "vref_source") vref_source = value;
        else if (name == "r_ref") r_ref = value;
        else if (name == "i_ref") i_ref = value;
        else if (name == "tau_ref") tau_ref = value;
        else if (name == "vcm") vcm = value;
        else if (name == "temperature") temperature = value;
        else if (name == "v_os") v_os = value;
        else if (name == "sigma_c") sigma_c = value;
        else if (name == "kick_common") kick_common = value;
        else if (name == "kick_array") kick_array = value;
        else $fatal(1, "adc_analog: unknown parameter %s", name);
      end
    end
    $fclose(fd);
    if (set_count != 12 || arm_p != 2047 || arm_n != 2047)
      $fatal(1, "adc_analog: parameters missing (%0d of 12 scalars, arms %b %b)", set_count, arm_p, arm_n);
    for (int t = 0; t < 3; t++)
      if (table_n[t] < 2) $fatal(1, "adc_analog: table %0d has %0d points", t, table_n[t]);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "adc_analog: no +params");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "adc_analog: no +seed");
    load(path);
    c_arr_p = 0.0;
    c_arr_n = 0.0;
    for (int i = 0; i < ARMS; i++) begin
      c_arr_p = c_arr_p + c_p[i];
      c_arr_n = c_arr_n + c_n[i];
    end
    c_dac_p = c_arr_p - c_p[10];
    c_dac_n = c_arr_n - c_n[10];
    c_tot_p = c_arr_p + c_par_p;
    c_tot_n = c_arr_n + c_par_n;
    comp = 1'b0;
    t_clock = 0.0;
    t_update = 0.0;
    t_trial = 0.0;
  end

  // trial length: one clock period
  always @(posedge clk) begin
    if (t_clock > 0.0) t_trial = ($realtime - t_clock) * 1e-12;
    t_clock = $realtime;
  end

  // sampler: the top plates open when trk falls, every bottom plate holding its input
  always @(negedge trk) begin
    if (pd_a === 1'b0) begin
      v_sp = vinp - tau_trk(vinp) * dvinp + $sqrt(BOLTZMANN * temperature / c_tot_p) * gauss();
      v_sn = vinn - tau_trk(vinn) * dvinn + $sqrt(BOLTZMANN * temperature / c_tot_n) * gauss();
      v_last_p = vcm;
      v_last_n = vcm;
      q_leak_p = 0.0;
      q_leak_n = 0.0;
    end
  end

  // each trial's bottom plates start to move with b
  always @(b or bn) t_update = $realtime;

  // one bit trial, decided on the falling clock edge
  always @(negedge clk) begin
    if (cmp_en === 1'b1 && pd_a === 1'b0) begin
      real vref, v_dac_p, v_dac_n, t_set, n_c, kick;
      vref = vref_source - r_ref * i_ref;

      // charge held on each top plate since sampling
      v_dac_p = vcm + (c_on_vref(1'b1, b) * vref - c_arr_p * v_sp) / c_tot_p;
      v_dac_n = vcm + (c_on_vref(1'b0, bn) * vref - c_arr_n * v_sn) / c_tot_n;

      // unsettled part of this trial's step
      t_set = ($realtime - t_update) * 1e-12;
      v_top_p = v_dac_p - (v_dac_p - v_last_p) * $exp(-t_set / tau_ref);
      v_top_n = v_dac_n - (v_dac_n - v_last_n) * $exp(-t_set / tau_ref);

      // charge leaked in the trials before this one
      v_top_p = v_top_p - q_leak_p / c_tot_p;
      v_top_n = v_top_n - q_leak_n / c_tot_n;

      // kick of the integrating comparator on the floating plates, by the arrays' share on VREF
      kick = kick_common + kick_array * (c_on_vref(1'b1, b) / c_dac_p - c_on_vref(1'b0, bn) / c_dac_n);

      // top_n on the plus input: high keeps the bit; with its bias off the
      // comparator decides nothing
      n_c = sigma_c * gauss();
      if (bias_off !== 1'b0) comp <= #(COMP_DELAY) 1'bx;
      else comp <= #(COMP_DELAY) (v_top_n - v_top_p + kick + v_os + n_c > 0.0);

      q_leak_p = q_leak_p + i_leak(LEAK_P, v_top_p) * t_trial;
      q_leak_n = q_leak_n + i_leak(LEAK_N, v_top_n) * t_trial;
      v_last_p = v_dac_p;
      v_last_n = v_dac_n;
    end
  end

endmodule
