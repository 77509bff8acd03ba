`timescale 1ns/1ps

// Test-mode Rneg at which picxo_selftest's wait screens, over a grid of weak model parts
module picxo_screen_tb;

  localparam int  PARTS      = 37;
  localparam real FIRST_I0_A = 4.8e-6;
  localparam real STEP_I0_A  = 0.05e-6;
  localparam int  RING_TICKS = 50000;
  localparam int  RUN_TICKS  = (1 << 16) + 64;

  // The screen is also given at two fixed thresholds, to show how it moves with the
  // slicer's threshold.
  localparam int  THRESHOLDS = 3;
  localparam real FIXED_V [2] = '{10.0e-3, 30.0e-3};

  logic tck       = 1'b0;
  logic rst_n     = 1'b0;
  logic start     = 1'b0;
  logic supply_on = 1'b0;
  logic clk_xo;
  logic test_mode;
  logic done;
  logic pass;

  real part_amp    [PARTS];
  real rneg_test   [PARTS];
  real rneg_normal [PARTS];
  real edge_amp    [PARTS];
  real close_amp   [PARTS];

  always #500 tck = ~tck;

  // reference part for the clock, grid parts on the same test pin
  picxo_model reference_part (
    .supply_on(supply_on), .test(test_mode), .clk(clk_xo), .xg_amp(), .amp_diff(), .idd()
  );

  for (genvar k = 0; k < PARTS; k++) begin : grid
    localparam real I0_A = FIRST_I0_A + k * STEP_I0_A;

    picxo_model #(.I0_A(I0_A)) part (
      .supply_on(supply_on), .test(test_mode), .clk(), .xg_amp(part_amp[k]), .amp_diff(), .idd()
    );

    initial begin
      real re, im;
      part.core_impedance(part.TEST_RATIO * I0_A / part.N_UT_TEST_V, re, im);
      rneg_test[k] = -re;
      part.core_impedance(I0_A / part.N_UT_V, re, im);
      rneg_normal[k] = -re;
    end
  end

  picxo_selftest dut (
    .tck(tck), .rst_n(rst_n), .start(start), .clk_xo(clk_xo),
    .test_mode(test_mode), .done(done), .pass(pass)
  );

  // amplitudes at the test edge and at the window's close
  always @(posedge test_mode)
    foreach (edge_amp[k])
      edge_amp[k] = part_amp[k];

  always @(negedge dut.window_en)
    foreach (close_amp[k])
      close_amp[k] = part_amp[k];

  // Test and normal Rneg where the amplitude crosses the threshold, interpolated in log
  // amplitude between neighbours. The amplitudes must be positive, rise strictly and
  // bracket the crossing, or nothing is found.
  task automatic screen(input real amplitude [PARTS], input real test [PARTS],
                        input real normal [PARTS], input real threshold_v,
                        output bit found, output real test_ohm, output real normal_ohm);
    real share;

    found = 1'b0;
    if (!(amplitude[0] > 0.0))
      return;
    for (int k = 1; k < PARTS; k++)
      if (!(amplitude[k] > amplitude[k - 1]))
        return;
    if (!(amplitude[0] < threshold_v && amplitude[PARTS - 1] >= threshold_v))
      return;

    for (int k = 1; k < PARTS; k++)
      if (amplitude[k] >= threshold_v) begin
        share = $ln(threshold_v / amplitude[k - 1]) / $ln(amplitude[k] / amplitude[k - 1]);
        test_ohm = test[k - 1] + share * (test[k] - test[k - 1]);
        normal_ohm = normal[k - 1] + share * (normal[k] - normal[k - 1]);
        found = 1'b1;
        return;
      end
  endtask

  // Known answers for the screen: amplitudes of 1 mV e^((R - 50) / 2) over R = 45 to 63
  // ohm cross 3.62 mV at 52.573 ohm exactly, normal Rneg being 2.5 R. Falling, garbled or
  // unbracketed grids must give nothing.
  task automatic check_screen(output int failures);
    real rising [PARTS], falling [PARTS], garbled [PARTS], test [PARTS], normal [PARTS];
    real expected_ohm, test_ohm, normal_ohm;
    bit  found;

    for (int k = 0; k < PARTS; k++) begin
      test[k]    = 45.0 + 0.5 * k;
      normal[k]  = 2.5 * test[k];
      rising[k]  = 1.0e-3 * $exp((test[k] - 50.0) / 2.0);
      falling[k] = 1.0e-3 * $exp((50.0 - test[k]) / 2.0);
      garbled[k] = rising[k];
    end
    garbled[PARTS / 2] = 0.0;
    expected_ohm = 50.0 + 2.0 * $ln(3.62);
    failures = 0;

    screen(rising, test, normal, 3.62e-3, found, test_ohm, normal_ohm);
    if (!found || (test_ohm - expected_ohm) ** 2 > 1.0e-12 || (normal_ohm - 2.5 * expected_ohm) ** 2 > 1.0e-12)
      failures++;
    $display("screen check rising   expected found=1 at %.3f and %.3f ohm | observed found=%b at %.3f and %.3f ohm",
             expected_ohm, 2.5 * expected_ohm, found, test_ohm, normal_ohm);

    screen(falling, test, normal, 3.62e-3, found, test_ohm, normal_ohm);
    failures += int'(found);
    $display("screen check falling  expected found=0 | observed found=%b", found);

    screen(garbled, test, normal, 3.62e-3, found, test_ohm, normal_ohm);
    failures += int'(found);
    $display("screen check garbled  expected found=0 | observed found=%b", found);

    screen(rising, test, normal, 1.0, found, test_ohm, normal_ohm);
    failures += int'(found);
    $display("screen check above    expected found=0 | observed found=%b", found);

    screen(rising, test, normal, 1.0e-6, found, test_ohm, normal_ohm);
    failures += int'(found);
    $display("screen check below    expected found=0 | observed found=%b", found);
  endtask

  initial begin
    int    ticks;
    int    failures;
    bit    found;
    real   test_ohm, normal_ohm, threshold_v;
    string verdict;

    check_screen(failures);

    // power-up, reset, ringing in normal mode
    #2000;
    supply_on = 1'b1;
    #1000;
    rst_n = 1'b1;
    repeat (RING_TICKS) @(posedge tck);

    // one run
    @(negedge tck);
    start = 1'b1;
    repeat (4) @(negedge tck);
    start = 1'b0;
    ticks = 0;
    while (done !== 1'b1 && ticks < RUN_TICKS) begin
      @(posedge tck);
      ticks++;
    end

    for (int k = 0; k < PARTS; k++)
      $display("part I0 %.3f uA | Rneg %.2f ohm in test mode, %.1f ohm in normal mode | %.4g mV at the test edge, %.4g mV at the window's close",
               1.0e6 * (FIRST_I0_A + k * STEP_I0_A), rneg_test[k], rneg_normal[k],
               1.0e3 * edge_amp[k], 1.0e3 * close_amp[k]);

    // The reference part must pass, but the screen still stands if it does not.
    verdict = "match";
    if (done !== 1'b1 || pass !== 1'b1) begin
      verdict = "MISMATCH";
      failures++;
    end
    $display("reference run expected pass=1 done=1 | observed pass=%b done=%b | %s", pass, done, verdict);

    for (int index = 0; index < THRESHOLDS; index++) begin
      threshold_v = index == 0 ? reference_part.SLICER_THRESHOLD_V : FIXED_V[index - 1];
      screen(close_amp, rneg_test, rneg_normal, threshold_v, found, test_ohm, normal_ohm);
      if (!found) begin
        $display("summary: no screen at %.2f mV, the grid does not bracket it", 1.0e3 * threshold_v);
        $finish;
      end
      $display("screen at %.2f mV: Rneg %.2f ohm in test mode, %.1f ohm in normal mode, Rm %.1f ohm",
               1.0e3 * threshold_v, test_ohm, normal_ohm, reference_part.RM_OHM);
      if (index == 0) begin
        $display("screen_rneg_test_ohm = %.2f", test_ohm);
        $display("screen_rneg_normal_ohm = %.1f", normal_ohm);
      end
    end
    $display("summary: %0d failed checks, screen found after %0d tck", failures, ticks);
    $finish;
  end

endmodule
