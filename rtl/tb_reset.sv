`timescale 1ns/1ps

module tb_reset;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       comp;
  logic [7:0] mask;
  logic [6:0] code;
  logic       charge, comp_clk_n, busy, done, saturated;
  logic [7:0] hold;

  calibration dut (.*);

  function automatic int unknown_bits();
    automatic logic [19:0] outputs = {code, charge, comp_clk_n, hold, busy, done, saturated};
    automatic int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  integer unknown = 0;
  integer clocked;

  // comp and mask stay unknown throughout, since reset must not depend on them
  initial begin
    #5 rst_n = 1'b0;

    // clock held high, so the gate latch is opaque and only the asynchronous path clears the state
    #10;
    unknown += unknown_bits();
    if (unknown != 0) $display("unknown with the clock stopped: %0d", unknown);

    // clock running with reset held
    repeat (10) begin
      #10 clk = 1'b0;
      #10 clk = 1'b1;
    end
    clocked = unknown_bits();
    if (clocked != 0) $display("unknown with the clock running: %0d", clocked);
    unknown += clocked;

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
