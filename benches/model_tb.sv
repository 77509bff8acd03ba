`timescale 1ns/1ps

// The model at one corner's parameters, twice: with the Q 1,000 crystal at the kick's own
// frequency for the comparison with the transistors, and with the production crystal for
// the Leeson estimate. The model bench gives CORNER_PARAMETERS and KICK_HZ.
`ifndef CORNER_PARAMETERS
`define CORNER_PARAMETERS
`endif

module model_tb #(
  parameter real KICK_HZ = 16.38e6
);

  logic supply_on = 1'b0;
  logic test = 1'b0;
  logic kick_clk, part_clk;
  real kick_amp, kick_diff, kick_idd;
  real part_amp, part_diff, part_idd;
  real kick_before, part_before;
  integer kick_edges = 0;

  picxo_model #(`CORNER_PARAMETERS, .FREQ_HZ(KICK_HZ), .Q(1.0e3)) kick (
    .supply_on(supply_on), .test(test), .clk(kick_clk),
    .xg_amp(kick_amp), .amp_diff(kick_diff), .idd(kick_idd)
  );

  picxo_model #(`CORNER_PARAMETERS, .FREQ_HZ(16.0e6), .Q(50.0e3)) part (
    .supply_on(supply_on), .test(test), .clk(part_clk),
    .xg_amp(part_amp), .amp_diff(part_diff), .idd(part_idd)
  );

  always @(posedge kick_clk) kick_edges++;

  initial begin
    #1000 supply_on = 1'b1;

    // the Q 1,000 copy settles within 0.5 ms, the Q 50,000 one within 12 ms
    #899_000 kick_before = kick_amp;
    #100_000;
    $display("model_amp_mv = %.4f", 1.0e3 * kick_amp);
    $display("model_drift_pct = %.5f", 100.0 * (kick_amp / kick_before - 1.0));
    $display("model_det_mv = %.4f", 1.0e3 * kick_diff);
    $display("model_idd_ua = %.4f", 1.0e6 * kick_idd);
    $display("rneg_model_ohm = %.3f", kick.rneg_small_ohm);
    kick_edges = 0;
    #10_000 $display("model_cycles_10us = %0d", kick_edges);

    #12_990_000 part_before = part_amp;
    #1_000_000;
    $display("part_amp_mv = %.4f", 1.0e3 * part_amp);
    $display("part_drift_pct = %.5f", 100.0 * (part_amp / part_before - 1.0));
    $display("loss_ohm = %.3f", part.loss_ohm);
    $display("loaded_q = %.1f", part.loaded_q);
    $display("crystal_power_uw = %.5f", 1.0e6 * part.crystal_power_w);
    $display("thermal_floor_dbc = %.3f", part.thermal_floor_dbc);
    $display("leeson_1k_dbc = %.3f", part.leeson_1k_dbc);
    $finish;
  end
endmodule
