// InitBalanceDAC control

`timescale 1ns / 1ps

module initbalancedac_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       supply_ok,
    input  logic [7:0] code,
    input  logic       sink_on,
    input  logic       src_on,
    input  logic       cmp,
    output logic [7:0] sink_en,
    output logic [7:0] src_en,
    output logic       cal_sel,
    output logic       half_step,
    output logic [5:0] trim,
    output logic       cmp_clk,
    output logic       done
);

  localparam int StartCycles = 8;
  localparam int StepCycles = 6;
  localparam int VerifyCycles = 4;
  localparam logic [5:0] TrimMid = 6'd32;

  typedef enum logic [1:0] {
    Start,
    Search,
    Verify,
    Done
  } phase_t;

  logic       reset_n;
  logic [1:0] reset_sync;
  logic       running;
  phase_t     phase;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [5:0] trim_reg;

  // Reset synchroniser; a supply dropout resets the control like rst_n
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = rst_n & supply_ok;
  assign running = reset_sync[1];

  // Sequencer and successive approximation
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= Start;
      count     <= '0;
      bit_index <= 3'd5;
      trim_reg  <= TrimMid;
      cmp_clk   <= 1'b0;
      half_step <= 1'b0;
    end else if (running) begin
      case (phase)
        Start: begin
          if (count == StartCycles - 1) begin
            phase     <= Search;
            count     <= '0;
            half_step <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        Search: begin
          cmp_clk <= (count == StepCycles - 2);
          if (count == StepCycles - 1) begin
            count <= '0;
            // A high comparator output means the source is larger, so the trial bit is cleared
            trim_reg[bit_index] <= ~cmp;
            if (bit_index == 3'd0) begin
              phase     <= Verify;
              half_step <= 1'b0;
            end else begin
              bit_index <= bit_index - 1'b1;
              trim_reg[bit_index-1'b1] <= 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        Verify: begin
          if (count == VerifyCycles - 1) begin
            phase <= Done;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // Outputs; after done the pulse pins gate the code without a register
  always_comb begin
    done    = (phase == Done);
    cal_sel = running & (phase != Done);
    trim    = trim_reg;
    if (!running) begin
      sink_en = '0;
      src_en  = '0;
    end else if (phase == Done) begin
      sink_en = sink_on ? code : 8'h00;
      src_en  = src_on ? code : 8'h00;
    end else begin
      sink_en = 8'hff;
      src_en  = 8'hff;
    end
  end

endmodule
