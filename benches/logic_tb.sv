// InitBalanceDAC logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime ClockPeriod = 1000.0;
  localparam realtime EdgeOffset = 370.0;
  localparam realtime CheckDelay = 5.0;
  localparam realtime DoneLimit = 50.0 * ClockPeriod;
  localparam real VElectrode = 2.25;
  localparam real MismatchLow = -7.15e-2;
  localparam real MismatchHigh = 8.65e-2;
  localparam real MismatchStep = 0.05e-2;
  localparam real OffsetBudget = 15e-3;
  localparam real ResidualMargin = 1e-4;
  localparam real CurrentTolerance = 1e-4;
  localparam real OffCurrent = 1e-9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] code = 8'h00;
  logic       sink_on = 1'b0;
  logic       src_on = 1'b0;
  logic       cmp;
  logic       supply_ok;
  logic [7:0] sink_en, src_en;
  logic       cal_sel, half_step, cmp_clk, done;
  logic [5:0] trim;

  real avdd = 0.0;
  real dvdd = 0.0;
  real vh = 0.0;
  real vss = 0.0;
  real iref = 0.0;
  real vcal = 0.0;
  real v_isink = 0.0;
  real v_isrc = 0.0;
  real isink, isrc;

  int failures = 0;
  realtime done_time = 0.0;

  initbalancedac_control dut_control (.*);

  initbalancedac_model dut_model (.*);

  always #(ClockPeriod / 2.0) clk = ~clk;

  always @(posedge done) done_time = $realtime;

  // Count and print one failed check
  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // Wait for a point off the clock edges
  task automatic to_edge_offset;
    @(posedge clk);
    #(EdgeOffset);
  endtask

  // Set I_src/I_sink - 1 at the calibration node at trim 32, output conductance included
  task automatic set_mismatch(input real mismatch);
    real dv;
    dv = vcal - vss - dut_model.v_ref_out;
    dut_model.e_ref = (1.0 + mismatch) * (1.0 + dut_model.g_out_sink * dv)
        / (1.0 + dut_model.g_out_src * dv) - 1.0;
  endtask

  function automatic real unit_sink;
    return dut_model.i_unit * iref / dut_model.iref_nominal;
  endfunction

  function automatic real full_scale;
    return 255.0 * unit_sink();
  endfunction

  function automatic real trim_ratio(input logic [5:0] trim_code);
    return dut_model.trim_base + dut_model.trim_step * trim_code;
  endfunction

  // Residual bound: rounding of the half step against one trim step, offset, margin
  function automatic real residual_bound(input logic [5:0] trim_code, input real offset);
    real h, s, rounding;
    h = dut_model.i_half / full_scale();
    s = dut_model.trim_step / trim_ratio(trim_code);
    rounding = (h > s - h) ? h : s - h;
    return rounding + ((offset < 0.0) ? -offset : offset) / (dut_model.r_cal * full_scale())
        + ResidualMargin;
  endfunction

  // Expected settled outputs at a code, unit errors zero
  function automatic real expected_sink(input logic [7:0] code_value);
    return code_value * unit_sink()
        * (1.0 + dut_model.g_out_sink * (v_isink - vss - dut_model.v_ref_out));
  endfunction

  function automatic real expected_src(input logic [7:0] code_value);
    return code_value * unit_sink() * trim_ratio(trim) * (1.0 + dut_model.e_ref)
        * (1.0 + dut_model.g_out_src * (v_isrc - vss - dut_model.v_ref_out));
  endfunction

  function automatic bit near(input real value, input real goal);
    real error;
    error = value - goal;
    if (error < 0.0) error = -error;
    return error <= CurrentTolerance * ((goal < 0.0) ? -goal : goal) + OffCurrent;
  endfunction

  // Follow one calibration from the release of reset or supply_ok to done
  task automatic follow_calibration(input realtime release_time, output bit finished,
                                    output realtime took, output bit sampled, output real residual,
                                    output logic [5:0] final_trim, output bit rounded,
                                    output bit half_off);
    finished = 1'b0;
    took = 0.0;
    sampled = 1'b0;
    residual = 0.0;
    rounded = 1'b0;
    half_off = 1'b0;

    // Sample at each falling clock edge, so the last sample is read late in verify
    repeat (60) begin
      @(negedge clk);
      if (done) begin
        finished = 1'b1;
        break;
      end
      if (half_step) rounded = 1'b1;
      if (cal_sel && dut_model.i_cal_sink > 0.0) begin
        residual = (dut_model.i_cal_src - dut_model.i_cal_sink) / dut_model.i_cal_sink;
        half_off = !half_step;
        sampled = 1'b1;
      end
    end

    final_trim = trim;
    if (finished) took = done_time - release_time;
  endtask

  // Reset, release off the clock edge, and follow the calibration
  task automatic calibrate(input real mismatch, input real offset, output bit finished,
                           output realtime took, output bit sampled, output real residual,
                           output logic [5:0] final_trim, output bit rounded, output bit half_off);
    realtime release_time;
    to_edge_offset();
    rst_n = 1'b0;
    set_mismatch(mismatch);
    dut_model.v_os = offset;
    repeat (2) @(posedge clk);
    #(EdgeOffset);
    rst_n = 1'b1;
    release_time = $realtime;
    follow_calibration(release_time, finished, took, sampled, residual, final_trim, rounded,
                       half_off);
  endtask

  // Check one finished calibration inside the trim range; returns the failed checks as text
  function automatic string judge_calibration(input bit finished, input realtime took,
                                              input bit sampled, input real residual,
                                              input logic [5:0] final_trim, input bit rounded,
                                              input bit half_off, input real offset);
    string problems;
    real bound;
    problems = "";
    if (!finished) begin
      failures++;
      problems = {problems, " no done within 60 us"};
    end else if (took > DoneLimit) begin
      failures++;
      problems = {problems, $sformatf(" done %.2f us after release", took / 1000.0)};
    end
    if (!rounded) begin
      failures++;
      problems = {problems, " no half step in the search"};
    end
    if (sampled && !half_off) begin
      failures++;
      problems = {problems, " half step still on late in verify"};
    end
    if (!sampled) begin
      failures++;
      problems = {problems, " no calibration currents before done"};
    end else begin
      bound = residual_bound(final_trim, offset);
      if (residual > bound || residual < -bound) begin
        failures++;
        problems = {problems, $sformatf(" residual %+.4f%% beyond %.4f%% at trim %0d",
                                        residual * 100.0, bound * 100.0, final_trim)};
      end
    end
    return problems;
  endfunction

  // Follow the calibration that starts now, with the model's current mismatch and no offset
  task automatic check_recalibration(input string label);
    bit finished, sampled, rounded, half_off;
    realtime took;
    real residual;
    logic [5:0] final_trim;
    string problems;
    follow_calibration($realtime, finished, took, sampled, residual, final_trim, rounded, half_off);
    problems = judge_calibration(finished, took, sampled, residual, final_trim, rounded, half_off, 0.0);
    if (problems != "") $display("FAIL calibration after %s:%s", label, problems);
  endtask

  // Check that the enables follow the pins and the code
  task automatic check_gating(input string where);
    logic [7:0] sink_goal, src_goal;
    sink_goal = sink_on ? code : 8'h00;
    src_goal  = src_on ? code : 8'h00;
    if (sink_en !== sink_goal || src_en !== src_goal)
      fail($sformatf("gating %s: code %0d, sink_on %b src_on %b, sink_en %0d src_en %0d",
                     where, code, sink_on, src_on, sink_en, src_en));
  endtask

  // Check the settled output currents against the pins
  task automatic check_outputs(input string where);
    real sink_goal, src_goal;
    sink_goal = sink_on ? expected_sink(code) : 0.0;
    src_goal  = src_on ? expected_src(code) : 0.0;
    if (!near(isink, sink_goal) || !near(isrc, src_goal))
      fail($sformatf("output %s: code %0d, isink %.6e A (goal %.6e), isrc %.6e A (goal %.6e)",
                     where, code, isink, sink_goal, isrc, src_goal));
  endtask

  // Drive one pin high for a few clock cycles, checking after each edge
  task automatic pulse(input bit sink_side, input logic [7:0] code_value, input string name);
    code = code_value;
    to_edge_offset();
    if (sink_side) sink_on = 1'b1;
    else src_on = 1'b1;
    #(CheckDelay);
    check_gating({name, " after the on edge"});
    repeat (3) begin
      @(posedge clk);
      #(CheckDelay);
      check_gating({name, " at a clock edge"});
    end
    check_outputs({name, " settled"});
    #(EdgeOffset - CheckDelay);
    if (sink_side) sink_on = 1'b0;
    else src_on = 1'b0;
    #(CheckDelay);
    check_gating({name, " after the off edge"});
    #(ClockPeriod);
    check_gating({name, " 1 us after the off edge"});
    check_outputs({name, " 1 us after the off edge"});
  endtask

  // Check that every branch, path and flag is off
  task automatic check_all_off(input string where);
    if (sink_en !== 8'h00 || src_en !== 8'h00 || cal_sel !== 1'b0 || half_step !== 1'b0
        || done !== 1'b0)
      fail($sformatf("%s: sink_en %0d src_en %0d cal_sel %b half_step %b done %b", where, sink_en,
                     src_en, cal_sel, half_step, done));
  endtask

  initial begin
    bit finished, sampled, rounded, half_off;
    realtime took;
    real residual, mismatch, offset;
    logic [5:0] final_trim;
    real offsets[3];
    real beyond_low[3];
    real beyond_high[3];
    string problems;
    int cases, group_start, steps;

    // Power up after time 0, with every supply rising from 0 V
    #100;
    avdd = 3.3;
    dvdd = 1.8;
    vh = 5.0;
    iref = 10e-6;
    vcal = 2.5;
    v_isink = VElectrode;
    v_isrc = VElectrode;
    #100;
    if (supply_ok !== 1'b1) fail("power-up: supply_ok not high with every supply valid");

    offsets = '{0.0, OffsetBudget, -OffsetBudget};
    beyond_low = '{-7.7e-2, -9e-2, -12e-2};
    beyond_high = '{9.2e-2, 10e-2, 14e-2};

    // Calibration across the trim range
    group_start = failures;
    cases = 0;
    steps = $rtoi((MismatchHigh - MismatchLow) / MismatchStep + 0.5);
    for (int step = 0; step <= steps; step++) begin
      mismatch = MismatchLow + step * MismatchStep;
      foreach (offsets[k]) begin
        offset = offsets[k];
        calibrate(mismatch, offset, finished, took, sampled, residual, final_trim, rounded,
                  half_off);
        problems = judge_calibration(finished, took, sampled, residual, final_trim, rounded,
                                     half_off, offset);
        if (problems != "")
          $display("FAIL calibration at mismatch %+.2f%%, offset %+.0f mV:%s", mismatch * 100.0,
                   offset * 1e3, problems);
        cases++;
      end
    end
    $display("calibration sweep: %0d cases, %0d failed checks", cases, failures - group_start);

    // Rail codes beyond either end of the range
    group_start = failures;
    cases = 0;
    for (int side = 0; side < 2; side++)
      for (int index = 0; index < 3; index++)
        foreach (offsets[k]) begin
          mismatch = side ? beyond_high[index] : beyond_low[index];
          offset = offsets[k];
          calibrate(mismatch, offset, finished, took, sampled, residual, final_trim, rounded,
                    half_off);
          if (!finished || took > DoneLimit)
            fail($sformatf("beyond the range at mismatch %+.2f%%, offset %+.0f mV: no done in time",
                           mismatch * 100.0, offset * 1e3));
          if (final_trim !== (side ? 6'd0 : 6'd63))
            fail($sformatf("beyond the range at mismatch %+.2f%%, offset %+.0f mV: trim %0d",
                           mismatch * 100.0, offset * 1e3, final_trim));
          cases++;
        end
    $display("beyond the trim range: %0d cases, %0d failed checks", cases, failures - group_start);

    // Pulse gating after done
    group_start = failures;
    calibrate(0.0, 0.0, finished, took, sampled, residual, final_trim, rounded, half_off);
    if (!finished) fail("pulse gating: calibration did not finish");
    check_gating("after done");
    for (int index = 0; index < 4; index++) begin
      logic [7:0] code_value;
      code_value = (index == 0) ? 8'd255 : (index == 1) ? 8'd128 : (index == 2) ? 8'd1 : 8'd0;
      pulse(1'b1, code_value, $sformatf("sink pulse at code %0d", code_value));
      pulse(1'b0, code_value, $sformatf("source pulse at code %0d", code_value));
    end

    // Change the code between two pulses
    pulse(1'b1, 8'd170, "sink pulse at code 170");
    pulse(1'b1, 8'd85, "sink pulse at code 85 after 170");
    pulse(1'b0, 8'd85, "source pulse at code 85");
    pulse(1'b0, 8'd170, "source pulse at code 170 after 85");

    // Swap the pins with no gap
    code = 8'd255;
    to_edge_offset();
    sink_on = 1'b1;
    #(CheckDelay);
    check_gating("no-gap pair after the sink on edge");
    #(3.0 * ClockPeriod);
    check_outputs("no-gap pair, sink settled");
    sink_on = 1'b0;
    src_on  = 1'b1;
    #(CheckDelay);
    check_gating("no-gap pair after the swap");
    #(3.0 * ClockPeriod);
    check_gating("no-gap pair, source phase");
    check_outputs("no-gap pair, source settled");
    src_on = 1'b0;
    #(CheckDelay);
    check_gating("no-gap pair after the source off edge");
    #(ClockPeriod);
    check_outputs("no-gap pair 1 us after the end");
    $display("pulse gating: %0d failed checks", failures - group_start);

    // Reset during the search
    group_start = failures;
    code = 8'd255;
    to_edge_offset();
    rst_n = 1'b0;
    set_mismatch(3e-2);
    dut_model.v_os = 0.0;
    repeat (2) @(posedge clk);
    #(EdgeOffset);
    rst_n = 1'b1;
    #(25.0 * ClockPeriod);
    if (!half_step) fail("reset during the search: the search was not running 25 us after release");
    rst_n = 1'b0;
    #(CheckDelay);
    check_all_off("reset during the search, just after rst_n fell");
    repeat (4) begin
      @(posedge clk);
      #(CheckDelay);
      check_all_off("reset during the search, at a clock edge");
      @(negedge clk);
      #(CheckDelay);
      check_all_off("reset during the search, at a falling clock edge");
    end
    to_edge_offset();
    rst_n = 1'b1;
    check_recalibration("the reset");
    $display("reset during the search: %0d failed checks", failures - group_start);

    // Supply dropout during a sink pulse
    group_start = failures;
    code = 8'd255;
    to_edge_offset();
    sink_on = 1'b1;
    #(3.0 * ClockPeriod);
    check_outputs("before the dropout");
    avdd = dut_model.avdd_min - 0.2;
    #(ClockPeriod);
    if (supply_ok !== 1'b0) fail("dropout: supply_ok still high with avdd below its minimum");
    if (isink > OffCurrent || isrc > OffCurrent)
      fail($sformatf("dropout: isink %.3e A, isrc %.3e A 1 us after avdd fell", isink, isrc));
    repeat (4) begin
      @(posedge clk);
      #(CheckDelay);
      if (sink_en !== 8'h00 || src_en !== 8'h00 || done !== 1'b0)
        fail($sformatf("dropout: sink_en %0d src_en %0d done %b at a clock edge", sink_en, src_en,
                       done));
    end
    if (isink > OffCurrent || isrc > OffCurrent)
      fail($sformatf("dropout: isink %.3e A, isrc %.3e A late in the dropout", isink, isrc));
    #(EdgeOffset);
    sink_on = 1'b0;
    #(ClockPeriod);
    avdd = 3.3;
    check_recalibration("the dropout");
    pulse(1'b1, 8'd255, "sink pulse after the dropout");
    $display("supply dropout: %0d failed checks", failures - group_start);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
