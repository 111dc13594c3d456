// Control wrapped for d_cosim

`timescale 1ns / 1ps

// Ports are packed into one input and one output vector, because d_cosim maps them bit by bit
module control_cosim (
    input  logic [13:0] inputs,
    output logic [25:0] outputs
);

  initbalancedac_control control (
      .clk      (inputs[0]),
      .rst_n    (inputs[1]),
      .supply_ok(inputs[2]),
      .sink_on  (inputs[3]),
      .src_on   (inputs[4]),
      .cmp      (inputs[5]),
      .code     (inputs[13:6]),
      .sink_en  (outputs[7:0]),
      .src_en   (outputs[15:8]),
      .cal_sel  (outputs[16]),
      .half_step(outputs[17]),
      .trim     (outputs[23:18]),
      .cmp_clk  (outputs[24]),
      .done     (outputs[25])
  );

endmodule
