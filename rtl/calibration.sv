`timescale 1ns/1ps

module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic [7:0] mask,
  output logic [6:0] code,
  output logic       charge,
  output logic       comp_clk_n,
  output logic [7:0] hold,
  output logic       busy,
  output logic       done,
  output logic       saturated
);

  // reset synchroniser
  logic [1:0] sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // successive approximation, one bit every ten cycles
  logic       searching;
  logic [3:0] phase;
  logic [2:0] bit_index;
  logic       enable;
  logic [6:0] result;

  assign result = {code[6:1], comp};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      searching <= 1'b0;
      phase     <= '0;
      bit_index <= 3'd6;
      code      <= '0;
      charge    <= 1'b0;
      enable    <= 1'b0;
      busy      <= 1'b1;
      done      <= 1'b0;
      saturated <= 1'b0;
    end else if (busy) begin
      if (!searching) begin
        searching <= 1'b1;
        code[6]   <= 1'b1;
      end else begin
        // charge rises on the edge that starts phase 3 and falls on the one that starts phase 4.
        // The strobe five edges after that release starts phase 9, and the edge that ends phase 9 reads it.
        phase  <= (phase == 4'd9) ? 4'd0 : phase + 4'd1;
        charge <= (phase == 4'd2);

        // one strobe a bit: idle strobes would kick the replica anode during its ramp, which no pixel sees
        enable <= (phase == 4'd7);

        if (phase == 4'd9) begin
          code[bit_index] <= comp;
          if (bit_index == 3'd0) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            saturated <= (result == 7'd0) || (result == 7'd127);
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end
      end
    end

  // comparator clock gate
  logic clk_gated;

`ifdef SYNTHESIS
  // the kit's integrated gate carries its own enable checks, which a latch and a separate gate would lose in the timer
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(clk_gated));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign clk_gated = clk & enable_latched;
`endif

  // reset_n stops the strobe at once, even with clk high
  assign comp_clk_n = ~(clk_gated & reset_n);

  assign hold = mask | {8{busy}};

endmodule
