`timescale 1ns/1ps

// Start-up from rest with the production crystal, normal and test mode side by side, on
// the model's default parameters or a corner's (CORNER_PARAMETERS, from the model bench).
// Writes both gate amplitudes every 10 us to startup.dat.
`ifndef CORNER_PARAMETERS
`define CORNER_PARAMETERS
`endif

module startup;
  localparam integer SAMPLES = 4000;
  localparam real SAMPLE_NS = 10_000.0;

  logic supply_on = 1'b0;
  logic normal_clk, test_clk;
  real normal_amp, normal_diff, normal_idd;
  real test_amp, test_diff, test_idd;

  picxo_model #(`CORNER_PARAMETERS) normal (
    .supply_on(supply_on), .test(1'b0), .clk(normal_clk),
    .xg_amp(normal_amp), .amp_diff(normal_diff), .idd(normal_idd)
  );

  picxo_model #(`CORNER_PARAMETERS) test_mode (
    .supply_on(supply_on), .test(1'b1), .clk(test_clk),
    .xg_amp(test_amp), .amp_diff(test_diff), .idd(test_idd)
  );

  // first clk edge of each copy, in ns from power-up
  real normal_clock_ns = -1.0;
  real test_clock_ns = -1.0;
  always @(posedge normal_clk) if (normal_clock_ns < 0.0) normal_clock_ns = $realtime;
  always @(posedge test_clk) if (test_clock_ns < 0.0) test_clock_ns = $realtime;

  real normal_record [0:SAMPLES];
  real test_record [0:SAMPLES];

  // A copy that has no clock, or never reaches a level, by the end reports the simulated
  // span, which fails any bound shorter than it.
  localparam real SPAN_MS = SAMPLES * SAMPLE_NS * 1.0e-6;

  function automatic real clock_ms(input real first_ns, input string name);
    if (first_ns >= 0.0) return first_ns * 1.0e-6;
    $display("startup: no %s clock within %.0f ms", name, SPAN_MS);
    return SPAN_MS;
  endfunction

  function automatic real crossing_ms(input real level, input integer which, input string name);
    integer k;
    if (level >= 1.0e-3)
      for (k = 0; k <= SAMPLES; k++)
        if ((which == 0 ? normal_record[k] : test_record[k]) >= level)
          return k * SAMPLE_NS * 1.0e-6;
    $display("startup: %s amplitude never reaches %.1f mV", name, 1.0e3 * level);
    return SPAN_MS;
  endfunction

  integer data, k;
  initial begin
    data = $fopen("startup.dat", "w");
    $fdisplay(data, "# time_ms normal_amp_mv test_amp_mv");
    supply_on = 1'b1;
    for (k = 0; k <= SAMPLES; k++) begin
      normal_record[k] = normal_amp;
      test_record[k] = test_amp;
      $fdisplay(data, "%.3f %.4f %.4f", k * SAMPLE_NS * 1.0e-6, 1.0e3 * normal_amp, 1.0e3 * test_amp);
      #(SAMPLE_NS);
    end
    $fclose(data);

    $display("normal_clock_ms = %.3f", clock_ms(normal_clock_ns, "normal-mode"));
    $display("normal_80mv_ms = %.3f", crossing_ms(80.0e-3, 0, "normal-mode"));
    $display("normal_90pct_ms = %.3f", crossing_ms(0.9 * normal_record[SAMPLES], 0, "normal-mode"));
    $display("normal_amp_mv = %.2f", 1.0e3 * normal_record[SAMPLES]);
    $display("test_clock_ms = %.3f", clock_ms(test_clock_ns, "test-mode"));
    $display("test_80mv_ms = %.3f", crossing_ms(80.0e-3, 1, "test-mode"));
    $display("test_90pct_ms = %.3f", crossing_ms(0.9 * test_record[SAMPLES], 1, "test-mode"));
    $display("test_amp_mv = %.2f", 1.0e3 * test_record[SAMPLES]);
    $finish;
  end
endmodule
