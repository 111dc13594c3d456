// Model and control, calibration and a 1 ms train of biphasic pulses

`timescale 1ns / 1ps

module model_train_tb;

  real avdd = 3.3, dvdd = 1.8, vh = 5.0, vss = 0.0, iref = 10e-6, vcal = 2.5;
  real v_isink, v_isrc, isink, isrc;
  logic clk = 1'b0, rst_n = 1'b0, sink_on = 1'b0, src_on = 1'b0;
  logic [7:0] code = 8'd255;
  logic [7:0] sink_en, src_en;
  logic [5:0] trim;
  logic cal_sel, half_step, cmp_clk, cmp, supply_ok, done;

  initbalancedac_control control (.*);

  initbalancedac_model model (.*);

  always #500 clk = ~clk;

  // Electrode: 400 Ohm into 1 uF in parallel with 1 MOhm, returned to 2.25 V
  localparam real Rseries = 400.0, Cdl = 1e-6, Rct = 1e6, Vreturn = 2.25, Step = 100e-9;
  real v_cdl = Vreturn, i_electrode;
  // The pin voltage is updated once a step, because the currents depend on it.
  initial begin
    v_isink = Vreturn;
    v_isrc = Vreturn;
  end
  always #(Step * 1e9) begin
    i_electrode = isrc - isink;
    v_cdl += Step * (i_electrode - (v_cdl - Vreturn) / Rct) / Cdl;
    v_isink = v_cdl + i_electrode * Rseries;
    v_isrc = v_isink;
  end

  // Charge of each phase; the model's currents are constant between their events
  real q_sink = 0.0, q_src = 0.0, worst_pct = 0.0, last_sink = 0.0, last_src = 0.0;
  realtime sink_time = 0, src_time = 0;
  always @(isink) begin
    q_sink += last_sink * ($realtime - sink_time) * 1e-9;
    last_sink = isink;
    sink_time = $realtime;
  end
  always @(isrc) begin
    q_src += last_src * ($realtime - src_time) * 1e-9;
    last_src = isrc;
    src_time = $realtime;
  end

  initial begin
    #1000 rst_n = 1'b1;
    wait (done);
    $display("calibrated to trim %0d at %.1f us", trim, $realtime / 1000.0);

    // Cathodic 60 us, gap 10 us, anodic 60 us, every 200 us
    repeat (5) begin
      #370;
      q_sink = 0.0;
      q_src = 0.0;
      sink_on = 1'b1;
      #60000 sink_on = 1'b0;
      #10000 src_on = 1'b1;
      #60000 src_on = 1'b0;
      #5000;
      if ($abs(q_src - q_sink) / q_sink * 100.0 > worst_pct) worst_pct = $abs(q_src - q_sink) / q_sink * 100.0;
      #(200000 - 135370);
    end
    $display("pulses = 5, worst balance %.4f %%, V(Cdl) at end %.4f V", worst_pct, v_cdl);
    $finish;
  end

endmodule
