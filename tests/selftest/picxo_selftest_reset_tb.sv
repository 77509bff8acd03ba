`timescale 1ns/1ps

// Reset test of picxo_selftest: outputs after reset with inputs open, unknown and driven
module picxo_selftest_reset_tb;

  localparam int RUN_TICKS = (1 << 16) + 64;

  logic rst_n;
  logic tck;
  logic start;
  logic clk_xo;
  logic drive_clocks = 1'b0;

  logic [2:0] open_outputs;
  logic [2:0] unknown_outputs;
  logic [2:0] driven_outputs;
  logic [2:0] unknown_seen = '0;
  int         scenarios    = 0;

  // One instance with its inputs left open, one with them held unknown, and one driven
  // (its clocks make unknown edges until they are started).
  picxo_selftest open_dut (
    .tck(), .rst_n(rst_n), .start(), .clk_xo(),
    .test_mode(open_outputs[2]), .done(open_outputs[1]), .pass(open_outputs[0])
  );

  picxo_selftest unknown_dut (
    .tck(1'bx), .rst_n(rst_n), .start(1'bx), .clk_xo(1'bx),
    .test_mode(unknown_outputs[2]), .done(unknown_outputs[1]), .pass(unknown_outputs[0])
  );

  picxo_selftest driven_dut (
    .tck(tck), .rst_n(rst_n), .start(start), .clk_xo(clk_xo),
    .test_mode(driven_outputs[2]), .done(driven_outputs[1]), .pass(driven_outputs[0])
  );

  // ideal 1 MHz and 16 MHz clocks while driven, unknown edges otherwise
  initial begin
    tck = 1'b0;
    forever #500 tck = drive_clocks ? tck !== 1'b1 : 1'bx;
  end

  initial begin
    clk_xo = 1'b0;
    forever #31.25 clk_xo = drive_clocks ? clk_xo !== 1'b1 : 1'bx;
  end

  task automatic record(string name, logic [2:0] outputs);
    scenarios++;
    for (int i = 0; i < 3; i++)
      if ($isunknown(outputs[i]))
        unknown_seen[i] = 1'b1;
    $display("scenario %-14s test_mode %b, done %b, pass %b", name, outputs[2], outputs[1], outputs[0]);
  endtask

  task automatic wait_done();
    int ticks = 0;
    while (driven_outputs[1] !== 1'b1 && ticks < RUN_TICKS) begin
      @(posedge tck);
      ticks++;
    end
  endtask

  initial begin
    start = 1'bx;

    // reset from power-up with every other input open or unknown
    #100;
    rst_n = 1'b0;
    #3000;
    record("open_inputs", open_outputs);
    record("unknown_inputs", unknown_outputs);
    record("unknown_edges", driven_outputs);

    // reset in the middle of a run
    drive_clocks = 1'b1;
    start = 1'b0;
    #2000;
    rst_n = 1'b1;
    #2000;
    start = 1'b1;
    #5000;
    start = 1'b0;
    #100000;
    if (driven_outputs[2] !== 1'b1) begin
      $display("summary: the run did not start");
      $finish;
    end
    rst_n = 1'b0;
    #3000;
    record("mid_run", driven_outputs);

    // reset after a passing run, with every other input made unknown
    rst_n = 1'b1;
    #2000;
    start = 1'b1;
    #5000;
    start = 1'b0;
    wait_done();
    if (driven_outputs !== 3'b011) begin
      $display("summary: the run before reset did not pass");
      $finish;
    end
    #137;
    drive_clocks = 1'b0;
    start = 1'bx;
    rst_n = 1'b0;
    #3000;
    record("after_pass", driven_outputs);

    $display("summary: %0d unknown outputs in %0d scenarios", $countones(unknown_seen), scenarios);
    $finish;
  end

endmodule
