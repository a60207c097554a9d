`timescale 1ns/1ps

module tb_calibration;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic [7:0] mask = 8'h00;
  logic [6:0] code;
  logic       charge, comp_clk_n, busy, done, saturated;
  logic [7:0] hold;

  calibration dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  integer failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("error at %0.1f ns: %s", $realtime, message);
  endtask

  // comparator and replica model, with a 100 ns ramp at code target + 0.5
  real     target = 0.0;
  realtime release_time = -1.0e6;
  realtime decision_elapsed = 0.0;

  function automatic real ramp_ns(input int value);
    return 100.0 * (9.8 + 0.32 * (target + 0.5)) / (9.8 + 0.32 * value);
  endfunction

  always @(negedge charge) release_time = $realtime;

  realtime strobe_time;
  logic    above;

  always @(negedge comp_clk_n) begin
    strobe_time = $realtime - release_time;
    above = strobe_time < ramp_ns(code);
    #1;
    comp = above;
    decision_elapsed = strobe_time;
  end

  // monitors
  logic    running = 1'b0;
  integer  charge_pulses = 0;
  integer  decisions = 0;
  realtime charge_rise = 0.0;

  always @(posedge charge) charge_rise = $realtime;

  always @(negedge charge)
    if (running) begin
      charge_pulses++;
      if ($realtime - charge_rise != PERIOD)
        fail($sformatf("charge pulse lasted %0.3f ns", $realtime - charge_rise));
    end

  logic [6:0] old_code;
  logic       old_done;
  realtime    elapsed, since_release;

  always @(posedge clk) begin
    old_code = code;
    old_done = done;
    elapsed = decision_elapsed;
    since_release = $realtime - release_time;
    #1;
    if (running && (code !== old_code || done !== old_done)) begin
      decisions++;
      if (decisions > 1) begin
        if (elapsed != 5 * PERIOD)
          fail($sformatf("decision strobed %0.3f ns after release", elapsed));
        if (since_release != 6 * PERIOD)
          fail($sformatf("decision read %0.3f ns after release", since_release));
      end
    end
  end

  always @(negedge comp_clk_n)
    if (comp_clk_n === 1'b0 && (done === 1'b1 || rst_n === 1'b0))
      fail("comparator clocked while stopped");

  realtime strobe_start = 0.0;

  always @(negedge comp_clk_n) strobe_start = $realtime;

  always @(posedge comp_clk_n)
    if (running && $realtime - strobe_start != PERIOD / 2)
      fail($sformatf("comparator clock low for %0.3f ns", $realtime - strobe_start));

  always @(negedge clk)
    if (rst_n !== 1'bx && hold !== (mask | {8{busy}}))
      fail($sformatf("hold %b with mask %b busy %b", hold, mask, busy));

  always @(mask) begin
    #0.1;
    if (hold !== (mask | {8{busy}}))
      fail($sformatf("hold %b after mask change to %b", hold, mask));
  end

  // one calibration from reset release to done
  task automatic calibrate(input real target_code, input logic change_mask);
    automatic int expected = (target_code < 0.0) ? 0 : (target_code > 127.0) ? 127 : int'(target_code);
    automatic int cycles = 0;
    automatic logic [6:0] final_code;

    target = target_code;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (busy !== 1'b1 || done !== 1'b0 || comp_clk_n !== 1'b1 || charge !== 1'b0)
      fail("outputs wrong in reset");

    charge_pulses = 0;
    decisions = 0;
    running = 1'b1;
    rst_n = 1'b1;

    fork
      begin
        while (done !== 1'b1 && cycles < 200) begin
          @(posedge clk);
          cycles++;
          #0.5;
        end
      end
      if (change_mask) begin
        #(23 * PERIOD) mask = 8'b1010_0101;
        #(21 * PERIOD) mask = 8'b0000_0001;
      end
    join

    if (cycles != 73) fail($sformatf("target %0.1f: done after %0d cycles", target_code, cycles));
    if (charge_pulses != 7) fail($sformatf("target %0.1f: %0d charge pulses", target_code, charge_pulses));

    repeat (10) @(posedge clk);
    #1;
    if (change_mask) mask = 8'b1100_0000;
    running = 1'b0;
    if (decisions != 8) fail($sformatf("target %0.1f: %0d code updates", target_code, decisions));
    final_code = code;
    if (final_code !== expected[6:0])
      fail($sformatf("target %0.1f: code %0d, expected %0d", target_code, final_code, expected));
    if (done !== 1'b1 || busy !== 1'b0)
      fail($sformatf("target %0.1f: done %b busy %b", target_code, done, busy));
    if (saturated !== (expected == 0 || expected == 127))
      fail($sformatf("target %0.1f: saturated %b", target_code, saturated));
    if (comp_clk_n !== 1'b1 || charge !== 1'b0)
      fail("comparator clock or charge active after done");
    #(PERIOD);
    mask = 8'h00;
  endtask

  initial begin
    calibrate(25.0, 1'b0);
    calibrate(79.0, 1'b0);
    calibrate(0.0, 1'b0);
    calibrate(-1.0, 1'b0);
    calibrate(127.0, 1'b0);
    calibrate(126.0, 1'b0);
    calibrate(150.0, 1'b0);
    calibrate(1.0, 1'b0);
    calibrate(64.0, 1'b0);
    calibrate(63.0, 1'b0);
    calibrate(42.0, 1'b1);

    // reset asserted mid-search clears at once, without a clock edge
    target = 90.0;
    rst_n = 1'b0;
    #(3 * PERIOD + 1) rst_n = 1'b1;
    #(30 * PERIOD + 7) rst_n = 1'b0;
    #0.1;
    if (busy !== 1'b1 || done !== 1'b0 || code !== 7'd0 || charge !== 1'b0 || comp_clk_n !== 1'b1)
      fail("asynchronous reset mid-search");
    calibrate(90.0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
