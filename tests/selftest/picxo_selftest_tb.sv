`timescale 1ns/1ps

// Self-checking testbench of picxo_selftest around the PICXO model
module picxo_selftest_tb;

  localparam int SETTLE_TICKS = 1 << 16;
  localparam int START_TICKS  = 8;
  localparam int RUN_TICKS    = SETTLE_TICKS + 64;
  localparam int COUNT_FULL   = 511;
  localparam int RING_MS      = 100;

  // parts
  localparam int GOOD    = 0;
  localparam int WEAK_30 = 1;
  localparam int WEAK_48 = 2;
  localparam int WEAK_55 = 3;
  localparam int FAST    = 4;
  localparam int SLOW    = 5;
  localparam int DOUBLE  = 6;
  localparam int PARTS   = 7;

  // A weak core sustains at its own I0 but not at 0.4 of it. Each weak I0 is set so that
  // the model's small-signal Rneg in test mode (gm of TEST_RATIO I0 over N_UT_TEST_V) is
  // 30.5, 48.0 and 55.0 ohm against Rm 60 ohm, and 94, 135 and 151 ohm in normal mode.
  // The report lines print the figure that each part has with the model's defaults.
  // The part at twice the frequency gets four times the current, because gm_crit
  // grows with the square of frequency and the counter must see it ring.
  localparam real WEAK_30_I0_A = 3.5e-6;
  localparam real WEAK_48_I0_A = 4.837e-6;
  localparam real WEAK_55_I0_A = 5.374e-6;
  localparam real DOUBLE_I0_A  = 4.0 * 14.35e-6;

  logic             tck        = 1'b0;
  logic             rst_n;
  logic             start      = 1'b0;
  logic             clock_gate = 1'b1;
  logic [PARTS-1:0] supply_on  = '0;
  logic [PARTS-1:0] part_clk;
  int               selected   = GOOD;

  real amp_good, amp_weak_30, amp_weak_48, amp_weak_55, amp_fast, amp_slow, amp_double;

  logic clk_xo;
  logic test_mode;
  logic done;
  logic pass;

  int    failures     = 0;
  int    cases        = 0;
  int    window_count = -1;
  real   start_amp    = 0.0;
  real   window_amp   = 0.0;
  string part_note    = "";

  always #500 tck = ~tck;

  // clock gate between the model and the logic
  assign clk_xo = part_clk[selected] & clock_gate;

  picxo_model good_part (
    .supply_on(supply_on[GOOD]), .test(test_mode && selected == GOOD), .clk(part_clk[GOOD]),
    .xg_amp(amp_good), .amp_diff(), .idd()
  );

  picxo_model #(.I0_A(WEAK_30_I0_A)) weak_30_part (
    .supply_on(supply_on[WEAK_30]), .test(test_mode && selected == WEAK_30), .clk(part_clk[WEAK_30]),
    .xg_amp(amp_weak_30), .amp_diff(), .idd()
  );

  picxo_model #(.I0_A(WEAK_48_I0_A)) weak_48_part (
    .supply_on(supply_on[WEAK_48]), .test(test_mode && selected == WEAK_48), .clk(part_clk[WEAK_48]),
    .xg_amp(amp_weak_48), .amp_diff(), .idd()
  );

  picxo_model #(.I0_A(WEAK_55_I0_A)) weak_55_part (
    .supply_on(supply_on[WEAK_55]), .test(test_mode && selected == WEAK_55), .clk(part_clk[WEAK_55]),
    .xg_amp(amp_weak_55), .amp_diff(), .idd()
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
      WEAK_30: return amp_weak_30;
      WEAK_48: return amp_weak_48;
      WEAK_55: return amp_weak_55;
      FAST:    return amp_fast;
      SLOW:    return amp_slow;
      default: return amp_double;
    endcase
  endfunction

  // The small-signal Rneg comes from the model's own network at the part's current and
  // slope, so the printed figure follows any change in the model's defaults. Every weak
  // part shares the good part's network, so its impedance task serves them all.
  task automatic weak_rneg(input real i0_a, output real test_ohm, output real normal_ohm);
    real re, im;

    good_part.core_impedance(good_part.TEST_RATIO * i0_a / good_part.N_UT_TEST_V, re, im);
    test_ohm = -re;
    good_part.core_impedance(i0_a / good_part.N_UT_V, re, im);
    normal_ohm = -re;
  endtask

  // count and amplitudes for the report lines
  always @(posedge tck)
    if (dut.state == 2'd3)
      window_count = int'(dut.count);

  always @(posedge test_mode)
    start_amp = selected_amp();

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
    start_amp    = 0.0;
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
    $display("case %-16s expected %s | observed %s | %s | count %s, amplitude %.4g mV at the test edge, %.4g mV at the window%s",
             name, expected, observed, verdict, counted, 1.0e3 * start_amp, 1.0e3 * window_amp, part_note);
    part_note = "";
  endfunction

  task automatic expect_run(string name, int part, logic passes);
    int timeouts;

    selected = part;
    run_test(0, timeouts);
    check(name, $sformatf("pass=%b done=1 test_mode=0", passes), outputs(), timeouts);
  endtask

  // A weak part must start from its full normal-mode amplitude, so the run waits until
  // the amplitude has moved less than 0.1% over 1 ms. An amplitude that never settles
  // counts as a timeout.
  task automatic expect_weak_fails(string name, int part, real i0_a);
    real test_ohm, normal_ohm, last_amp;
    int  timeouts;
    int  waits   = 0;
    bit  settled = 1'b0;

    selected = part;
    while (!settled && waits < RING_MS) begin
      last_amp = selected_amp();
      #1ms;
      waits++;
      settled = last_amp > 0.0 && (selected_amp() - last_amp) ** 2 < (1.0e-3 * last_amp) ** 2;
    end

    weak_rneg(i0_a, test_ohm, normal_ohm);
    part_note = $sformatf(", small-signal Rneg %.1f ohm in test mode, %.1f ohm in normal mode",
                          test_ohm, normal_ohm);
    run_test(0, timeouts);
    check(name, "pass=0 done=1 test_mode=0", outputs(), timeouts + int'(!settled));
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
    supply_on[WEAK_30] = 1'b1;
    set_gate(1'b0);
    @(negedge tck);
    rst_n = 1'b0;
    repeat (3) @(negedge tck);
    rst_n = 1'b1;
    expect_run("no_clock", GOOD, 1'b0);
    set_gate(1'b1);
    supply_on[GOOD] = 1'b0;

    // weak cores, each ringing in normal mode since power-up and powered one run ahead
    supply_on[WEAK_48] = 1'b1;
    expect_weak_fails("weak_core_30", WEAK_30, WEAK_30_I0_A);
    supply_on[WEAK_30] = 1'b0;

    supply_on[WEAK_55] = 1'b1;
    expect_weak_fails("weak_core_48", WEAK_48, WEAK_48_I0_A);
    supply_on[WEAK_48] = 1'b0;

    supply_on[FAST] = 1'b1;
    expect_weak_fails("weak_core_55", WEAK_55, WEAK_55_I0_A);
    supply_on[WEAK_55] = 1'b0;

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
    #2000ms;
    $display("summary: simulation limit reached");
    $finish;
  end

endmodule
