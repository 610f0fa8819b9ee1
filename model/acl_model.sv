// Real-number model of the cold load at 1.4 GHz: Te, Gamma_in, supply current and the window flags.
`timescale 1ns / 1ps

module acl_model #(
  parameter string PARAMS = "acl_model.params"  // one file a corner, written by the model bench's fit
) (
  input  real        ibias_ua,  // bench current into the ibias pin
  input  real        vdd_v,
  input  real        temp_c,
  input  logic [3:0] trim,
  input  logic       cold,      // state select of the core, as the sequencer drives it
  input  logic       pre,
  input  logic       clk_cmp,
  output real        te_k,
  output real        gamma_in,  // magnitude of the port's reflection
  output real        idd_ma,
  output real        rep_ratio, // replica current over I_T, with the gate's settling
  output logic       hi,
  output logic       lo
);

  localparam real KELVIN = 273.15;
  localparam real EDGE_LOW = 0.85;
  localparam real EDGE_HIGH = 1.15;
  localparam real BIAS_PRESENT = 0.3;  // share of the fitted bench current that the window's bias check needs
  localparam int  CODE_TARGET = 8;
  localparam int  PARAM_COUNT = 26;

  // PARAMETERS
  real temp_fit_c, vdd_fit_v, ibias_fit_ua;
  real core_ma, core_per_v;
  real te_cold_k, te_per_x_k, te_per_x2_k, te_per_v_k;
  real gamma_cold, gamma_per_x, gamma_per_x2, gamma_per_v;
  real te_amb_excess_k, gamma_amb;
  real idd_fixed_ma, idd_trim_ma, idd_per_v;
  real idd_amb_ma, idd_amb_trim_ma, idd_amb_per_v;
  real rep_gain, rep_amb;
  real tau_ns, tau_pre_ns, tau_amb_ns;

  // set_param NAME VALUE: the parameter's number from 1, or 0 for an unknown name
  function automatic int set_param(string name, real value);
    set_param = 0;
    if (name == "temp_fit_c") begin temp_fit_c = value; set_param = 1; end
    else if (name == "vdd_fit_v") begin vdd_fit_v = value; set_param = 2; end
    else if (name == "ibias_fit_ua") begin ibias_fit_ua = value; set_param = 3; end
    else if (name == "core_ma") begin core_ma = value; set_param = 4; end
    else if (name == "core_per_v") begin core_per_v = value; set_param = 5; end
    else if (name == "te_cold_k") begin te_cold_k = value; set_param = 6; end
    else if (name == "te_per_x_k") begin te_per_x_k = value; set_param = 7; end
    else if (name == "te_per_x2_k") begin te_per_x2_k = value; set_param = 8; end
    else if (name == "te_per_v_k") begin te_per_v_k = value; set_param = 9; end
    else if (name == "gamma_cold") begin gamma_cold = value; set_param = 10; end
    else if (name == "gamma_per_x") begin gamma_per_x = value; set_param = 11; end
    else if (name == "gamma_per_x2") begin gamma_per_x2 = value; set_param = 12; end
    else if (name == "gamma_per_v") begin gamma_per_v = value; set_param = 13; end
    else if (name == "te_amb_excess_k") begin te_amb_excess_k = value; set_param = 14; end
    else if (name == "gamma_amb") begin gamma_amb = value; set_param = 15; end
    else if (name == "idd_fixed_ma") begin idd_fixed_ma = value; set_param = 16; end
    else if (name == "idd_trim_ma") begin idd_trim_ma = value; set_param = 17; end
    else if (name == "idd_per_v") begin idd_per_v = value; set_param = 18; end
    else if (name == "idd_amb_ma") begin idd_amb_ma = value; set_param = 19; end
    else if (name == "idd_amb_trim_ma") begin idd_amb_trim_ma = value; set_param = 20; end
    else if (name == "idd_amb_per_v") begin idd_amb_per_v = value; set_param = 21; end
    else if (name == "rep_gain") begin rep_gain = value; set_param = 22; end
    else if (name == "rep_amb") begin rep_amb = value; set_param = 23; end
    else if (name == "tau_ns") begin tau_ns = value; set_param = 24; end
    else if (name == "tau_pre_ns") begin tau_pre_ns = value; set_param = 25; end
    else if (name == "tau_amb_ns") begin tau_amb_ns = value; set_param = 26; end
  endfunction

  // A line is "name value" or a comment after '#'. Anything else stops the simulation.
  initial begin : read_params
    int fd, fields, index;
    string line, name, rest;
    real value;
    bit [PARAM_COUNT:1] seen;

    seen = '0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "acl_model: cannot open %s", PARAMS);
    while ($fgets(line, fd) > 0) begin
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      // The third field catches a value with trailing text, such as 0,0162, which %f alone reads as 0.
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields != 2) $fatal(1, "acl_model: %s: cannot read '%s'", PARAMS, line);
      index = set_param(name, value);
      if (index == 0) $fatal(1, "acl_model: %s: unknown parameter %s", PARAMS, name);
      if (seen[index]) $fatal(1, "acl_model: %s: %s given twice", PARAMS, name);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "acl_model: %s lacks %0d of the %0d parameters", PARAMS, PARAM_COUNT - $countones(seen), PARAM_COUNT);
    if (tau_ns <= 0.0 || tau_pre_ns <= 0.0 || tau_amb_ns <= 0.0 || ibias_fit_ua <= 0.0 || core_ma <= 0.0)
      $fatal(1, "acl_model: %s: time constants, bench current and core current must be positive", PARAMS);
  end

  // TRIM LAW
  function automatic real trim_share(logic [3:0] code);
    return 0.8 + 0.4 * code / 15.0;
  endfunction

  // STATIC FIGURES
  // x is the core current's offset from its value at the fit's code 8, supply and bench current. In the
  // ambient state the supply current still follows the trim, and it has a supply slope of its own.
  real bias, dv, thermal, core_now_ma, x;

  always @* begin
    bias = ibias_ua / ibias_fit_ua;
    dv = vdd_v - vdd_fit_v;
    thermal = (temp_c + KELVIN) / (temp_fit_c + KELVIN);
    core_now_ma = core_ma * bias * trim_share(trim) / trim_share(CODE_TARGET) * (1.0 + core_per_v * dv);
    x = core_now_ma / core_ma - 1.0;
    if (cold) begin
      te_k = thermal * (te_cold_k + te_per_x_k * x + te_per_x2_k * x * x + te_per_v_k * dv);
      gamma_in = gamma_cold + gamma_per_x * x + gamma_per_x2 * x * x + gamma_per_v * dv;
      idd_ma = bias * (idd_fixed_ma + idd_trim_ma * trim_share(trim) / trim_share(CODE_TARGET)) * (1.0 + idd_per_v * dv);
    end else begin
      te_k = temp_c + KELVIN + thermal * te_amb_excess_k;
      gamma_in = gamma_amb;
      idd_ma = bias * (idd_amb_ma + idd_amb_trim_ma * (trim_share(trim) / trim_share(CODE_TARGET) - 1.0))
               * (1.0 + idd_amb_per_v * dv);
    end
  end

  // REPLICA AND GATE SETTLING
  // The replica follows the core gate, which settles through Rb with one time constant, or a shorter one
  // while pre shorts Rb, and falls faster when S1 grounds it. The state is moved on at every change of the
  // target or of the time constant. Only a known 1 on cold or pre counts, so an unknown level before the
  // sequencer's reset cannot give a zero time constant.
  real ratio_target, ratio_last, last_change_ns;
  logic pre_held, cold_held;

  function automatic real target_ratio();
    if (ibias_ua <= 0.0) return 0.0;
    return (cold === 1'b1) ? rep_gain * trim_share(trim) / trim_share(CODE_TARGET) : rep_amb;
  endfunction

  function automatic real ratio_at(real time_ns);
    real tau;
    tau = !cold_held ? tau_amb_ns : pre_held ? tau_pre_ns : tau_ns;
    return ratio_target + (ratio_last - ratio_target) * $exp(-(time_ns - last_change_ns) / tau);
  endfunction

  initial begin
    #0;
    pre_held = (pre === 1'b1);
    cold_held = (cold === 1'b1);
    ratio_target = target_ratio();
    ratio_last = ratio_target;
    last_change_ns = $realtime;
    rep_ratio = ratio_last;
    forever begin
      @(cold or pre or trim or ibias_ua);
      ratio_last = ratio_at($realtime);
      last_change_ns = $realtime;
      pre_held = (pre === 1'b1);
      cold_held = (cold === 1'b1);
      ratio_target = target_ratio();
      rep_ratio = ratio_last;
    end
  end

  // WINDOW
  // The comparators decide on the rising clk_cmp edge and their latches hold the result. I_T is the
  // ladder's current, which does not follow the trim. From its sense (4/37.5 of ibias) against its pull-up
  // (1.0 to 2.5 uA), the window's bias check should trip between about 0.19 and 0.47 of the nominal bench
  // current over the corners, and below it holds lo high and hi low.
  real decided;
  logic bias_missing;

  initial begin
    hi = 1'b0;
    lo = 1'b0;
  end

  always @(posedge clk_cmp) begin
    decided = ratio_at($realtime);
    rep_ratio = decided;
    bias_missing = ibias_ua < BIAS_PRESENT * ibias_fit_ua;
    hi <= decided > EDGE_HIGH && !bias_missing;
    lo <= decided < EDGE_LOW || bias_missing;
  end

endmodule
