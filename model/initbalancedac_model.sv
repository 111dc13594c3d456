// InitBalanceDAC real-number model

`timescale 1ns / 1ps

// Voltages are in volts against vss, currents in amperes. A real pin that is a current in the
// circuit (iref, isink, isrc) is a current here, and the electrode voltage at each output comes in
// on its own real input (v_isink, v_isrc), because a real port carries one value.
module initbalancedac_model (
    input  real        avdd,
    input  real        dvdd,
    input  real        vh,
    input  real        vss,
    input  real        iref,
    input  real        vcal,
    input  real        v_isink,
    input  real        v_isrc,
    output real        isink,
    output real        isrc,
    input  logic [7:0] sink_en,
    input  logic [7:0] src_en,
    input  logic       cal_sel,
    input  logic       half_step,
    input  logic [5:0] trim,
    input  logic       cmp_clk,
    output logic       cmp,
    output logic       supply_ok
);

  // Parameters, tt defaults for standalone use; load_parameters() replaces them
  real i_unit = 9.973e-6;   // sink unit current at iref = iref_nominal
  real iref_nominal = 10e-6;
  real e_sink[0:7];         // relative error of each sink branch
  real e_src[0:7];          // relative error of each source branch at trim_fit
  real g_out_sink = 1e-5;   // relative output conductance, 1/V
  real g_out_src = -1e-5;
  real v_ref_out = 2.25;    // output voltage of the branch runs
  real trim_base = 0.92;    // source reference at trim 0, share of the sink reference
  real trim_step = 0.0025;  // source reference step, share of the sink reference
  real e_ref = 0.0;         // source reference error
  real tau_on = 150e-9;
  real tau_off = 10e-9;
  real t_d = 200e-9;        // delay of an on step
  real t_d_off = 100e-9;    // delay of an off step
  real v_os = 0.0;          // comparator offset, input referred
  real r_cal = 2500.0;
  real i_half = 3.19e-6;
  real avdd_min = 2.73;     // supply monitor falling levels
  real dvdd_min = 1.35;
  real vh_min = 4.19;

  // Settling time step, s; an output stops updating once within settle_tolerance of its goal
  real update_step = 10e-9;
  real settle_tolerance = 1e-6;

  initial begin
    for (int k = 0; k < 8; k++) begin
      e_sink[k] = 0.0;
      e_src[k]  = 0.0;
    end
    if ($test$plusargs("initbalancedac_params")) load_parameters();
  end

  // Read "name value" lines (e_sink and e_src take eight values) from +initbalancedac_params=FILE
  task automatic load_parameters;
    string path, name;
    int fd, count;
    real value;
    void'($value$plusargs("initbalancedac_params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "initbalancedac_model: cannot open %s", path);
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name == "e_sink" || name == "e_src") begin
        for (int k = 0; k < 8; k++) begin
          count = $fscanf(fd, "%f", value);
          if (count != 1) $fatal(1, "initbalancedac_model: %s needs eight values", name);
          if (name == "e_sink") e_sink[k] = value;
          else e_src[k] = value;
        end
      end else begin
        count = $fscanf(fd, "%f", value);
        if (count != 1) $fatal(1, "initbalancedac_model: no value for %s", name);
        if (name == "i_unit") i_unit = value;
        else if (name == "iref_nominal") iref_nominal = value;
        else if (name == "g_out_sink") g_out_sink = value;
        else if (name == "g_out_src") g_out_src = value;
        else if (name == "v_ref_out") v_ref_out = value;
        else if (name == "trim_base") trim_base = value;
        else if (name == "trim_step") trim_step = value;
        else if (name == "e_ref") e_ref = value;
        else if (name == "tau_on") tau_on = value;
        else if (name == "tau_off") tau_off = value;
        else if (name == "t_d") t_d = value;
        else if (name == "t_d_off") t_d_off = value;
        else if (name == "v_os") v_os = value;
        else if (name == "r_cal") r_cal = value;
        else if (name == "i_half") i_half = value;
        else if (name == "avdd_min") avdd_min = value;
        else if (name == "dvdd_min") dvdd_min = value;
        else if (name == "vh_min") vh_min = value;
        else $fatal(1, "initbalancedac_model: unknown parameter %s", name);
      end
    end
    $fclose(fd);
  endtask

  // Supply monitor; a missing supply holds every branch off
  always_comb
    supply_ok = (dvdd - vss > dvdd_min) && (avdd - vss > avdd_min) && (vh - vss > vh_min);

  // Unit currents and branch sums, I_k = 2^k * I_unit * (1 + e_k), before the output conductance
  real i_unit_sink, i_unit_src, sink_demand, src_demand;
  always_comb begin
    i_unit_sink = i_unit * iref / iref_nominal;
    i_unit_src  = i_unit_sink * (trim_base + trim_step * trim) * (1.0 + e_ref);
    sink_demand = 0.0;
    src_demand  = 0.0;
    if (supply_ok && !$isunknown(sink_en) && !$isunknown(src_en) && !$isunknown(trim))
      for (int k = 0; k < 8; k++) begin
        if (sink_en[k]) sink_demand += (2.0 ** k) * i_unit_sink * (1.0 + e_sink[k]);
        if (src_en[k]) src_demand += (2.0 ** k) * i_unit_src * (1.0 + e_src[k]);
      end
  end

  // First-order settling of each output
  real sink_level, src_level;
  initbalancedac_settling sink_settling (
      .demand(sink_demand), .t_d(t_d), .t_d_off(t_d_off), .tau_on(tau_on), .tau_off(tau_off),
      .update_step(update_step), .settle_tolerance(settle_tolerance), .level(sink_level)
  );
  initbalancedac_settling src_settling (
      .demand(src_demand), .t_d(t_d), .t_d_off(t_d_off), .tau_on(tau_on), .tau_off(tau_off),
      .update_step(update_step), .settle_tolerance(settle_tolerance), .level(src_level)
  );

  // Output conductance, I = I_branches * (1 + g_out * (V_out - V_ref_out))
  // The calibration paths take it at vcal, because V(cal) depends on their own currents.
  real v_cal, i_cal_sink, i_cal_src;
  always_comb begin
    i_cal_sink = cal_sel ? sink_level * (1.0 + g_out_sink * (vcal - vss - v_ref_out)) : 0.0;
    i_cal_src  = cal_sel ? src_level * (1.0 + g_out_src * (vcal - vss - v_ref_out)) : 0.0;
    isink      = cal_sel ? 0.0 : sink_level * (1.0 + g_out_sink * (v_isink - vss - v_ref_out));
    isrc       = cal_sel ? 0.0 : src_level * (1.0 + g_out_src * (v_isrc - vss - v_ref_out));
  end

  // Calibration node, V(cal) = vcal + (I_src - I_sink - I_half) * R_cal
  always_comb
    v_cal = vcal + (i_cal_src - i_cal_sink - (half_step && supply_ok ? i_half : 0.0)) * r_cal;

  // Comparator, sign(I_src - I_sink - I_half + V_os / R_cal) at each strobe
  initial cmp = 1'b0;
  always @(posedge cmp_clk) cmp <= #1 (v_cal - vcal + v_os > 0.0);

endmodule

// First-order settling after a delay, t_d and tau_on up, t_d_off and tau_off down
module initbalancedac_settling (
    input  real demand,
    input  real t_d,
    input  real t_d_off,
    input  real tau_on,
    input  real tau_off,
    input  real update_step,
    input  real settle_tolerance,
    output real level
);

  real goal = 0.0, from, tau, next = 0.0;
  realtime start, due, last_due = 0;
  bit settling;

  initial level = 0.0;

  // A later change never overtakes an earlier one, although the off delay is shorter.
  always @(demand) begin
    due = $realtime + ((demand > next) ? t_d : t_d_off) * 1e9;
    if (due < last_due) due = last_due;
    goal <= #(due - $realtime) demand;
    last_due = due;
    next = demand;
  end

  always @(goal) begin
    from = level;
    start = $realtime;
    tau = (goal > from) ? tau_on : tau_off;
    settling = 1'b1;
  end

  always begin
    wait (settling);
    #(update_step * 1e9);
    level = goal + (from - goal) * $exp(-($realtime - start) * 1e-9 / tau);
    if ($abs(level - goal) <= settle_tolerance * $abs(goal) + 1e-12) begin
      level = goal;
      settling = 1'b0;
    end
  end

endmodule
