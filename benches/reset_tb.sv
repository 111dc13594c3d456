// InitBalanceDAC reset test

`timescale 1ns / 1ps

module reset_tb;

  logic       clk;
  logic       rst_n;
  logic       supply_ok;
  logic [7:0] code;
  logic       sink_on;
  logic       src_on;
  logic       cmp;
  logic [7:0] sink_en, src_en;
  logic       cal_sel, half_step, cmp_clk, done;
  logic [5:0] trim;

  initbalancedac_control dut_control (.*);

  logic [25:0] outputs;
  logic [25:0] unknown;

  assign outputs = {done, cmp_clk, trim, half_step, cal_sel, src_en, sink_en};

  // Mark every output bit that is X or Z now
  task automatic sample(input string where);
    int count;
    count = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) begin
        unknown[k] = 1'b1;
        count++;
      end
    $display("%s: %0d output bits unknown", where, count);
  endtask

  initial begin
    unknown = '0;

    // Drive every input unknown
    clk = 1'bx;
    rst_n = 1'bx;
    supply_ok = 1'bx;
    code = 'x;
    sink_on = 1'bx;
    src_on = 1'bx;
    cmp = 1'bx;
    #100;

    // Assert reset with the clock still unknown
    rst_n = 1'b0;
    #100;
    sample("reset asserted");

    // Pass edges of an unknown clock
    repeat (3) begin
      #250 clk = 1'b1;
      #250 clk = 1'bx;
      #250 clk = 1'b0;
      #250 clk = 1'bx;
    end
    sample("after unknown clock edges");

    // Pass edges of a real clock, inputs still unknown
    repeat (4) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
    sample("after real clock edges");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
