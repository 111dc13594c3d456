// Model full scale at the compared conditions

`timescale 1ns / 1ps

module model_compare_tb;

  real avdd, dvdd, vh, vss, iref, vcal, v_isink, v_isrc, isink, isrc;
  logic [7:0] sink_en, src_en;
  logic cal_sel, half_step, cmp_clk, cmp, supply_ok;
  logic [5:0] trim;

  initbalancedac_model dut (.*);

  // Print the current of one array after it has settled
  task automatic report(input string name, input real current);
    $display("model %s %.9e", name, current);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", avdd) || !$value$plusargs("dvdd=%f", dvdd) || !$value$plusargs("vh=%f", vh))
      $fatal(1, "model_compare_tb: +vdd, +dvdd and +vh are needed");
    vss = 0.0;
    iref = 10e-6;
    vcal = 2.5;
    cal_sel = 1'b0;
    half_step = 1'b0;
    cmp_clk = 1'b0;
    trim = 6'd32;
    sink_en = 8'h00;
    src_en = 8'h00;
    v_isink = 2.5;
    v_isrc = 2.5;
    #1000;

    // sink full scale at three output levels
    sink_en = 8'hff;
    v_isink = 0.8;
    #20000 report("0v8", isink);
    v_isink = 2.5;
    #1 report("2v5", isink);
    v_isink = 4.5;
    #1 report("4v5", isink);
    sink_en = 8'h00;

    // source full scale at three trim codes
    src_en = 8'hff;
    trim = 6'd0;
    #20000 report("trim0", isrc);
    trim = 6'd32;
    #20000 report("trim32", isrc);
    trim = 6'd63;
    #20000 report("trim63", isrc);
    $finish;
  end

endmodule
