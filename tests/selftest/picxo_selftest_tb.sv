`timescale 1ns/1ps

// Self-checking testbench of picxo_selftest around the PICXO model
module picxo_selftest_tb;

  localparam int SETTLE_TICKS = 1 << 14;
  localparam int START_TICKS  = 8;
  localparam int RUN_TICKS    = SETTLE_TICKS + 64;
  localparam int COUNT_FULL   = 511;

  // parts
  localparam int GOOD   = 0;
  localparam int WEAK   = 1;
  localparam int FAST   = 2;
  localparam int SLOW   = 3;
  localparam int DOUBLE = 4;

  // A weak core sustains at its own I0 but not at 0.4 of it: at 3.5 uA the model's
  // small-signal Rneg is 94 ohm, at 1.4 uA 30 ohm against Rm 60 ohm, so its 102 mV
  // falls to about 0.02 mV over the 2^14 tck wait, far below the slicer's threshold.
  // The part at twice the frequency gets four times the current, because gm_crit
  // grows with the square of frequency and the counter must see it ring.
  localparam real WEAK_I0_A   = 3.5e-6;
  localparam real DOUBLE_I0_A = 4.0 * 14.35e-6;

  logic       tck        = 1'b0;
  logic       rst_n;
  logic       start      = 1'b0;
  logic       clock_gate = 1'b1;
  logic [4:0] supply_on  = '0;
  logic [4:0] part_clk;
  int         selected   = GOOD;

  real amp_good, amp_weak, amp_fast, amp_slow, amp_double;

  logic clk_xo;
  logic test_mode;
  logic done;
  logic pass;

  int  failures     = 0;
  int  cases        = 0;
  int  window_count = -1;
  real window_amp   = 0.0;

  always #500 tck = ~tck;

  // clock gate between the model and the logic
  assign clk_xo = part_clk[selected] & clock_gate;

  picxo_model good_part (
    .supply_on(supply_on[GOOD]), .test(test_mode && selected == GOOD), .clk(part_clk[GOOD]),
    .xg_amp(amp_good), .amp_diff(), .idd()
  );

  picxo_model #(.I0_A(WEAK_I0_A)) weak_part (
    .supply_on(supply_on[WEAK]), .test(test_mode && selected == WEAK), .clk(part_clk[WEAK]),
    .xg_amp(amp_weak), .amp_diff(), .idd()
  );

  picxo_model #(.FREQ_HZ(16.0e6 * 1.02)) fast_part (
    .supply_on(supply_on[FAST]), .test(test_mode && selected == FAST), .clk(part_clk[FAST]),
    .xg_amp(amp_fast), .amp_diff(), .idd()
  );

  picxo_model #(.FREQ_HZ(16.0e6 * 0.98)) slow_part (
    .supply_on(supply_on[SLOW]), .test(test_mode && selected == SLOW), .clk(part_clk[SLOW]),
    .xg_amp(amp_slow), .amp_diff(), .idd()
  );

  picxo_model #(.FREQ_HZ(32.0e6), .I0_A(DOUBLE_I0_A)) double_part (
    .supply_on(supply_on[DOUBLE]), .test(test_mode && selected == DOUBLE), .clk(part_clk[DOUBLE]),
    .xg_amp(amp_double), .amp_diff(), .idd()
  );

  picxo_selftest dut (
    .tck(tck), .rst_n(rst_n), .start(start), .clk_xo(clk_xo),
    .test_mode(test_mode), .done(done), .pass(pass)
  );

  function automatic real selected_amp();
    case (selected)
      GOOD:    return amp_good;
      WEAK:    return amp_weak;
      FAST:    return amp_fast;
      SLOW:    return amp_slow;
      default: return amp_double;
    endcase
  endfunction

  // count and amplitude for the report lines
  always @(posedge tck)
    if (dut.state == 2'd3)
      window_count = int'(dut.count);

  always @(posedge dut.window_en)
    window_amp = selected_amp();

  // Gate only while the selected clock is low, so no runt edge reaches clk_xo.
  task automatic set_gate(input logic on);
    int guard = 0;
    while (part_clk[selected] !== 1'b0 && guard < 1000) begin
      #1;
      guard++;
    end
    clock_gate = on;
  endtask

  task automatic pulse_start();
    @(negedge tck);
    start = 1'b1;
    repeat (4) @(negedge tck);
    start = 1'b0;
  endtask

  // One run from start to done, every wait bounded in tck cycles. stop_at > 0 stops the
  // clock that many tck cycles after test_mode rises.
  task automatic run_test(input int stop_at, output int timeouts);
    int ticks;

    timeouts     = 0;
    window_count = -1;
    window_amp   = 0.0;
    pulse_start();

    ticks = 0;
    while (test_mode !== 1'b1 && ticks < START_TICKS) begin
      @(posedge tck);
      ticks++;
    end
    if (test_mode !== 1'b1)
      timeouts++;

    ticks = 0;
    while (done !== 1'b1 && ticks < RUN_TICKS) begin
      @(posedge tck);
      ticks++;
      if (ticks == stop_at)
        set_gate(1'b0);
    end
    if (done !== 1'b1)
      timeouts++;

    @(posedge tck);
  endtask

  function automatic string outputs();
    return $sformatf("pass=%b done=%b test_mode=%b", pass, done, test_mode);
  endfunction

  function automatic void check(string name, string expected, string observed, int timeouts);
    bit    matched = expected == observed && timeouts == 0;
    string counted = "none";
    string verdict = "match";

    if (!matched)
      verdict = "MISMATCH";
    if (timeouts > 0)
      verdict = $sformatf("%s, %0d timeouts", verdict, timeouts);
    if (window_count >= 0)
      counted = $sformatf("%0d", window_count);
    cases++;
    failures += int'(expected != observed) + timeouts;
    $display("case %-16s expected %s | observed %s | %s | count %s, amplitude %.1f mV at the window",
             name, expected, observed, verdict, counted, 1.0e3 * window_amp);
  endfunction

  task automatic expect_run(string name, int part, logic passes);
    int timeouts;

    selected = part;
    run_test(0, timeouts);
    check(name, $sformatf("pass=%b done=1 test_mode=0", passes), outputs(), timeouts);
  endtask

  initial begin
    int    timeouts;
    int    more;
    string observed;

    // power-up and reset, asserted with an edge for the asynchronous clears
    #10;
    rst_n = 1'b0;
    #2000;
    supply_on[GOOD] = 1'b1;
    supply_on[WEAK] = 1'b1;
    #1000;
    rst_n = 1'b1;

    // good part from a crystal at rest, then already ringing
    expect_run("from_rest", GOOD, 1'b1);
    expect_run("ringing", GOOD, 1'b1);

    // clock stopped in the middle of the window
    run_test(SETTLE_TICKS + 8, timeouts);
    check("stop_mid_window", "pass=0 done=1 test_mode=0", outputs(), timeouts);
    set_gate(1'b1);

    // clock stopped after a passing run
    run_test(0, timeouts);
    observed = outputs();
    set_gate(1'b0);
    run_test(0, more);
    check("stop_after_pass", "pass=1 done=1 test_mode=0, then pass=0 done=1 test_mode=0",
          {observed, ", then ", outputs()}, timeouts + more);
    set_gate(1'b1);

    // reset in the middle of a run, then a run that passes
    pulse_start();
    repeat (5000) @(posedge tck);
    #137;
    rst_n = 1'b0;
    repeat (3) @(negedge tck);
    observed = $sformatf("in reset test_mode=%b done=%b pass=%b", test_mode, done, pass);
    rst_n = 1'b1;
    run_test(0, timeouts);
    check("reset_mid_run", "in reset test_mode=0 done=0 pass=0, then pass=1 done=1 test_mode=0",
          {observed, ", then ", outputs()}, timeouts);

    // no clock since reset
    set_gate(1'b0);
    @(negedge tck);
    rst_n = 1'b0;
    repeat (3) @(negedge tck);
    rst_n = 1'b1;
    expect_run("no_clock", GOOD, 1'b0);
    set_gate(1'b1);
    supply_on[GOOD] = 1'b0;

    // weak core, ringing in normal mode since power-up
    supply_on[FAST] = 1'b1;
    expect_run("weak_core", WEAK, 1'b0);
    supply_on[WEAK] = 1'b0;

    // frequency off by 2%, and doubled
    supply_on[SLOW] = 1'b1;
    expect_run("fast_2pct", FAST, 1'b0);
    supply_on[FAST] = 1'b0;

    supply_on[DOUBLE] = 1'b1;
    expect_run("slow_2pct", SLOW, 1'b0);
    supply_on[SLOW] = 1'b0;

    selected = DOUBLE;
    run_test(0, timeouts);
    check("double_freq", "pass=0 done=1 test_mode=0 saturated=1",
          {outputs(), $sformatf(" saturated=%b", window_count == COUNT_FULL)}, timeouts);

    $display("summary: %0d failed checks in %0d cases", failures, cases);
    $finish;
  end

  // The waits above are bounded; this only catches a bench that hangs elsewhere.
  initial begin
    #400ms;
    $display("summary: simulation limit reached");
    $finish;
  end

endmodule
