`timescale 1ns / 1ps

// The message is formatted only on a failure, which keeps the long runs fast.
`define CHECK(ok, message) begin checks++; if (!(ok)) report(message); end

module seq_tb;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [7:0]  k = 8'd0;
  logic [11:0] preload = 12'd0;
  logic        t1_long = 1'b0;
  logic        test_mode = 1'b0;
  logic        dem = 1'b0;
  logic        cmp = 1'b0;
  wire  [11:0] code;
  wire         done, busy, k_error, overrange;
  wire         sel_ctat, sel_test, sel_ref, rot;

  // dem stays low here; the logic bench covers the rotation
  thuslope_seq dut (
    .clk, .rst_n, .start, .k, .preload, .t1_long, .test_mode, .dem, .cmp,
    .code, .done, .busy, .k_error, .overrange, .sel_ctat, .sel_test, .sel_ref, .rot
  );

  // INTEGRATOR AND COMPARATOR MODEL
  real cap     = 40e-12;
  real i_ref   = 0.5e-6;
  real i_ctat  = 0.2713e-6;
  real i_test  = 0.25e-6;
  real i_leak  = 0.0;        // positive current raises out
  real gm      = 50e-6;      // integrator OTA, sets the steering steps at out
  real trip    = 0.603;      // vcm plus comparator offset
  real rail_lo = 0.3;
  real rail_hi = 1.3;
  real out_int = 0.45;       // out without the steering steps
  real half_ns = 200.0;

  bit ctat_dead, ref_dead;
  int cmp_stuck;             // 0 none, 1 high, 2 low

  function automatic real ctat_now();
    return ctat_dead ? 0.0 : i_ctat;
  endfunction

  function automatic real test_now();
    return ctat_dead ? 0.0 : i_test;
  endfunction

  function automatic real ref_now();
    return ref_dead ? 0.0 : i_ref;
  endfunction

  // I_REF steered in lifts out by I/gm at once, a sunk current drops it.
  function automatic real out_seen();
    real v;
    v = out_int;
    if (sel_ref)  v = v + ref_now() / gm;
    if (sel_ctat) v = v - ctat_now() / gm;
    if (sel_test) v = v - test_now() / gm;
    return v;
  endfunction

  task automatic integrate();
    real current;
    current = i_leak;
    if (sel_ctat) current = current + ctat_now();
    if (sel_test) current = current + test_now();
    if (sel_ref)  current = current - ref_now();
    out_int = out_int + current * half_ns * 1e-9 / cap;
    if (out_int < rail_lo) out_int = rail_lo;
    if (out_int > rail_hi) out_int = rail_hi;
  endtask

  // CLOCK
  initial forever #(half_ns) clk = ~clk;

  // The comparator decides on the falling edge, a few ns after it.
  always @(negedge clk) begin
    integrate();
    case (cmp_stuck)
      1:       cmp <= #2 1'b1;
      2:       cmp <= #2 1'b0;
      default: cmp <= #2 (out_seen() > trip);
    endcase
  end

  // CHECK COUNTS
  int checks, failures, unknown_mask, reset_unknowns;
  bit reset_seen;

  task automatic report(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  // CONVERSION MONITOR
  localparam int FAULT_NONE = 0, FAULT_REQUIRED = 1, FAULT_ALLOWED = 2;

  int  fault_mode = FAULT_NONE;
  bit  record_run;
  real run_error;            // sum of N2 minus its ideal over a run
  int  dones, sampled, protocol_errors, clocks_since_reset;

  bit  prev_ref, prev_busy, prev_done;
  int  ref_run;
  real run_start_out, run_period;
  real edge_ns, ref_end_ns, ref_end_before_ns;
  real out_mark;

  bit  snap_start, snap_t1, snap_test;
  int  snap_k, snap_preload;
  bit  conv_valid, conv_t1, conv_test;
  int  conv_k, conv_preload;
  bit  mode_test;
  int  last_code, last_n2;

  function automatic int outputs_unknown();
    int mask;
    mask = 0;
    if ($isunknown(code))      mask |= 1 << 0;
    if ($isunknown(done))      mask |= 1 << 1;
    if ($isunknown(busy))      mask |= 1 << 2;
    if ($isunknown(k_error))   mask |= 1 << 3;
    if ($isunknown(overrange)) mask |= 1 << 4;
    if ($isunknown(sel_ctat))  mask |= 1 << 5;
    if ($isunknown(sel_test))  mask |= 1 << 6;
    if ($isunknown(sel_ref))   mask |= 1 << 7;
    if ($isunknown(rot))       mask |= 1 << 8;
    return mask;
  endfunction

  task automatic check_code(input int n2, input int expected, input bit saturated,
                            input int k_eff, input int t1, input real x);
    real period, n2_model, n2_ideal;

    period = 2.0 * half_ns * 1e-9;
    `CHECK($signed(code) == expected,
          $sformatf("code %0d against preload %0d - N2 %0d", $signed(code), conv_preload, n2));
    `CHECK(overrange == saturated,
          $sformatf("overrange %0b with preload %0d, N2 %0d", overrange, conv_preload, n2));

    // The model's own N2 follows from out at the start of the discharge.
    if (n2 == 0) begin
      `CHECK(out_mark <= trip + 1e-5,
            $sformatf("discharge skipped with out %.4f V above the trip point", out_mark));
    end else begin
      n2_model = (run_start_out + i_ref / gm - trip) / (i_ref * run_period / cap) + 2.0;
      `CHECK(run_start_out > trip - 1e-5,
            $sformatf("discharge started with out %.4f V below the trip point", run_start_out));
      `CHECK(n2 >= n2_model - 1.0 && n2 <= n2_model + 1.0,
            $sformatf("N2 %0d against the model's %.2f", n2, n2_model));
    end

    // A long charge starts and ends at the trip point, so the code is exact within 1.
    if (k_eff >= 16) begin
      n2_ideal = x + i_leak * (ref_end_ns - ref_end_before_ns) * 1e-9 / (i_ref * period);
      `CHECK(n2 >= n2_ideal - 1.0 && n2 <= n2_ideal + 1.0,
            $sformatf("N2 %0d against %.2f at k = %0d, T1 = %0d", n2, n2_ideal, k_eff, t1));
    end
  endtask

  task automatic check_conversion(input int n2);
    int  k_eff, t1, raw, expected;
    bit  saturated, fault_seen;
    real x;

    k_eff      = conv_k > 128 ? 128 : conv_k;
    t1         = conv_t1 ? 1024 : 128;
    x          = k_eff * (t1 / 128.0) * (conv_test ? i_test : i_ctat) / i_ref;
    raw        = conv_preload - n2;
    saturated  = raw < -2048;
    expected   = saturated ? -2048 : raw;
    fault_seen = overrange && code == 12'h7FF;
    last_code  = $signed(code);
    last_n2    = n2;

    `CHECK(conv_valid, "done follows a sampled start");
    `CHECK(k_error == (conv_k > 128), $sformatf("k_error for k = %0d", conv_k));

    if (fault_mode == FAULT_REQUIRED) begin
      `CHECK(fault_seen, $sformatf("fault flagged (code %0d, overrange %0b)",
                                   $signed(code), overrange));
    end else if (!(fault_mode == FAULT_ALLOWED && fault_seen)) begin
      check_code(n2, expected, saturated, k_eff, t1, x);
    end

    if (record_run) run_error = run_error + n2 - x;
  endtask

  task automatic take_sample();
    conv_valid   = 1'b1;
    conv_k       = snap_k;
    conv_preload = snap_preload;
    conv_t1      = snap_t1;
    conv_test    = snap_test;
    sampled++;
  endtask

  task automatic protocol_fault(input string what);
    if (protocol_errors == 0) $display("protocol at %.3f us: %s", $realtime / 1000.0, what);
    protocol_errors++;
  endtask

  // Each rising edge closes one clock period, and the outputs read here are the ones that held
  // during it because the DUT updates them with nonblocking assignments.
  always @(posedge clk) begin : monitor
    bit ended_here;
    int unknown;

    integrate();
    clocks_since_reset++;

    // UNKNOWN OUTPUTS
    unknown = outputs_unknown();
    if (reset_seen && unknown != 0) begin
      if ((unknown_mask & unknown) != unknown) $display("FAIL at %.3f us: unknown output, mask %0h", $realtime / 1000.0, unknown);
      unknown_mask |= unknown;
    end

    // The discharge is the sel_ref run that ends at the done edge.
    ended_here = 1'b0;
    if (sel_ref === 1'b1) begin
      if (!prev_ref) begin
        ref_run       = 0;
        run_start_out = out_mark;
        run_period    = ($realtime - edge_ns) * 1e-9;
      end
      ref_run++;
    end else if (prev_ref) begin
      ended_here        = 1'b1;
      ref_end_before_ns = ref_end_ns;
      ref_end_ns        = edge_ns;
    end

    // The clock follows t1_long from the sampling edge, inside the two dump clocks of the search.
    if (done === 1'b1) begin
      dones++;
      check_conversion(ended_here ? ref_run : 0);
      `CHECK(protocol_errors == 0, $sformatf("steering, busy and done protocol (%0d faults)", protocol_errors));
      protocol_errors = 0;
      conv_valid = 1'b0;
      if (snap_start) begin
        take_sample();
        mode_test = snap_test;
        half_ns   = snap_t1 ? 25.0 : 200.0;
      end
    end else if (busy === 1'b1 && !prev_busy) begin
      conv_valid = 1'b0;
      if (snap_start) take_sample();
      mode_test = snap_test;
      half_ns   = snap_t1 ? 25.0 : 200.0;
    end

    // The done clock already steers for a back-to-back conversion.
    if (reset_seen && unknown == 0) begin
      if (sel_ctat + sel_test + sel_ref > 1) protocol_fault("two currents steered in");
      if ((sel_ctat || sel_test || sel_ref) && !busy) protocol_fault("steering while not busy");
      if (sel_ctat && mode_test) protocol_fault("I_CTAT in test mode");
      if (rot) protocol_fault("state 1 with dem low");
      if (sel_test && !mode_test) protocol_fault("I_TEST outside test mode");
      if (done && prev_done) protocol_fault("done longer than one clock");
      if (!prev_busy && snap_start && !busy && clocks_since_reset > 4 && rst_n)
        protocol_fault("start while idle left busy low");
    end

    prev_ref     = sel_ref === 1'b1;
    prev_busy    = busy === 1'b1;
    prev_done    = done === 1'b1;
    out_mark     = out_int;
    edge_ns      = $realtime;
    snap_start   = start;
    snap_k       = k;
    snap_preload = $signed(preload);
    snap_t1      = t1_long;
    snap_test    = test_mode;
  end

  always @(negedge clk) begin
    int unknown;
    unknown = outputs_unknown();
    if (reset_seen && unknown != 0) unknown_mask |= unknown;
  end

  // WATCHDOG
  real deadline_ns = 1e12;

  always @(posedge clk)
    if ($realtime > deadline_ns) begin
      `CHECK(1'b0, "scenario ran past its time limit");
      finish_run();
    end

  task automatic allow_ms(input real ms);
    deadline_ns = $realtime + ms * 1e6;
  endtask

  task automatic idle_ms(input real ms);
    #(ms * 1e6);
  endtask

  // STIMULUS
  task automatic set_inputs(input int k_value, input int preload_value);
    k       = k_value;
    preload = preload_value;
  endtask

  task automatic wait_sampled();
    int previous;
    previous = sampled;
    wait (sampled != previous);
  endtask

  task automatic wait_done();
    int previous;
    previous = dones;
    wait (dones != previous);
  endtask

  task automatic wait_idle();
    @(negedge clk);
    while (busy !== 1'b0) @(negedge clk);
  endtask

  // back-to-back run, start left high with keep
  task automatic convert(input int count, input int k_value, input int preload_value,
                         input bit keep = 1'b0);
    @(negedge clk);
    set_inputs(k_value, preload_value);
    start = 1'b1;
    wait_sampled();
    repeat (count - 1) wait_sampled();
    if (!keep) begin
      @(negedge clk);
      start = 1'b0;
      wait_done();
    end
  endtask

  task automatic assert_reset(input string phase);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    `CHECK(code == 12'd0 && !done && !busy && !k_error && !overrange &&
          !sel_ctat && !sel_test && !sel_ref,
          {"outputs cleared by reset in ", phase});
    start = 1'b0;
    conv_valid = 1'b0;
    repeat (3) @(negedge clk);
    #(half_ns / 3.0);
    rst_n = 1'b1;
    clocks_since_reset = 0;
    repeat (4) @(negedge clk);
    wait_idle();
  endtask

  task automatic expect_right(input int k_value, input int preload_value, input string what);
    int previous;
    previous = failures;
    convert(1, k_value, preload_value);
    `CHECK(failures == previous, {"right code ", what});
  endtask

  task automatic run_then_k128(input int k_value);
    wait_idle();
    record_run = 1'b1;
    run_error  = 0.0;
    convert(300, k_value, 0, 1'b1);
    record_run = 1'b0;
    `CHECK(run_error > -5.0 && run_error < 5.0,
          $sformatf("k = %0d run of 300 keeps its residue (sum error %.2f)", k_value, run_error));
    convert(1, 128, 0);
    `CHECK(last_n2 > 0, $sformatf("k = 128 after the k = %0d run discharged", k_value));
  endtask

  task automatic finish_run();
    reset_unknowns = $countones(unknown_mask);
    `CHECK(reset_unknowns == 0, "no unknown output after reset");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  endtask

  // SCENARIOS
  initial begin
    #10;

    // power-up search from below the trip point
    allow_ms(1);
    assert_reset("power-up");
    `CHECK(!overrange && code == 12'd0, "power-up search ends clean");
    `CHECK(out_int < trip && out_int > trip - 6.0 * i_ref * 400e-9 / cap,
          "power-up search leaves out just below the trip point");

    // single conversions
    allow_ms(2);
    expect_right(128, 0, "pulsed k = 128");
    expect_right(64, 300, "pulsed k = 64");
    convert(4, 128, 0);
    convert(3, 96, -100);

    // small k runs then k = 128
    allow_ms(40);
    run_then_k128(0);
    run_then_k128(1);
    run_then_k128(2);

    // k = 0 over 100 ms of leakage
    allow_ms(130);
    i_leak = -100e-12;
    convert(1, 0, 0, 1'b1);
    idle_ms(100);
    convert(1, 128, 0);
    `CHECK(last_n2 > 60 && last_n2 < 80, "k = 128 after 100 ms of k = 0 under leakage");
    i_leak = 100e-12;
    convert(1, 0, 0, 1'b1);
    idle_ms(10);
    convert(2, 128, 0);

    // idle gaps under leakage
    allow_ms(60);
    i_leak = -100e-12;
    convert(2, 128, 0);
    idle_ms(10);
    expect_right(128, 0, "after a 10 ms gap, out falling");
    i_leak = 100e-12;
    idle_ms(10);
    expect_right(128, 0, "after a 10 ms gap, out rising");
    t1_long = 1'b1;
    convert(2, 128, 0);
    idle_ms(10);
    expect_right(128, 0, "after a 10 ms gap at T1 = 1024");
    i_leak = 0.0;
    t1_long = 1'b0;

    // t1_long between back-to-back conversions
    allow_ms(5);
    convert(3, 128, 0, 1'b1);
    @(negedge clk) t1_long = 1'b1;
    convert(3, 128, 0, 1'b1);
    @(negedge clk) t1_long = 1'b0;
    convert(2, 128, 0);

    // T1 = 1024 and a short charge below the I_REF/gm step
    allow_ms(10);
    t1_long = 1'b1;
    convert(2, 32, 0, 1'b1);
    convert(2, 96, 0, 1'b1);
    record_run = 1'b1;
    run_error  = 0.0;
    convert(60, 2, 0, 1'b1);
    record_run = 1'b0;
    `CHECK(run_error > -45.0 && run_error < 45.0, "k = 2 run at T1 = 1024 keeps its residue");
    convert(1, 16, 0, 1'b1);
    convert(1, 128, 0);
    t1_long = 1'b0;

    // k above 128
    allow_ms(2);
    convert(1, 129, 0, 1'b1);
    convert(1, 200, 0, 1'b1);
    convert(1, 255, 0, 1'b1);
    convert(1, 128, 0);
    `CHECK(!k_error, "k_error clears at k = 128");

    // preload at both ends
    allow_ms(3);
    convert(2, 0, 2047);
    `CHECK(last_code == 2047, "k = 0 at the top preload");
    convert(2, 128, 2047);
    convert(2, 0, -2048);
    `CHECK(last_code == -2048 && !overrange, "k = 0 at the bottom preload is exact");
    convert(3, 128, -2048);
    `CHECK(last_code == -2048 && overrange, "bottom preload saturates");
    convert(2, 128, -1990);
    expect_right(128, 0, "after saturation");

    // inputs sampled at start
    allow_ms(2);
    @(negedge clk);
    set_inputs(128, 500);
    start = 1'b1;
    wait_sampled();
    @(negedge clk);
    start = 1'b0;
    repeat (30) @(negedge clk);
    set_inputs(5, -700);
    test_mode = 1'b1;
    wait_done();
    `CHECK(last_code > 500 - 80 && last_code < 500 - 60, "inputs held from start");
    test_mode = 1'b0;

    // test mode
    allow_ms(5);
    test_mode = 1'b1;
    convert(3, 128, 128);
    `CHECK(last_code >= 63 && last_code <= 65, "test-mode code against 64");
    convert(2, 128, 128, 1'b1);
    @(negedge clk) test_mode = 1'b0;
    convert(2, 128, 0, 1'b1);
    @(negedge clk) test_mode = 1'b1;
    convert(2, 128, 128);
    t1_long = 1'b1;
    convert(2, 128, 128);
    t1_long = 1'b0;
    test_mode = 1'b0;

    // ratio at both ends of the temperature range
    allow_ms(3);
    i_ctat = 0.18e-6;
    convert(3, 128, 0);
    convert(3, 16, 0);
    i_ctat = 0.36e-6;
    convert(3, 128, 0);
    convert(3, 16, 0);
    i_ctat = 0.2713e-6;

    // comparator stuck high, then stuck low, during a run
    allow_ms(10);
    convert(2, 128, 0, 1'b1);
    cmp_stuck  = 1;
    fault_mode = FAULT_ALLOWED;
    convert(1, 128, 0, 1'b1);
    fault_mode = FAULT_REQUIRED;
    convert(3, 128, 0, 1'b1);
    cmp_stuck  = 2;
    fault_mode = FAULT_ALLOWED;
    convert(1, 128, 0, 1'b1);
    fault_mode = FAULT_REQUIRED;
    convert(3, 64, 0, 1'b1);
    cmp_stuck  = 0;
    fault_mode = FAULT_ALLOWED;
    convert(1, 128, 0, 1'b1);
    fault_mode = FAULT_NONE;
    convert(2, 128, 0);

    // comparator stuck at power-up
    allow_ms(5);
    cmp_stuck = 2;
    assert_reset("stuck comparator");
    `CHECK(overrange && code == 12'h7FF, "power-up search times out with overrange and the fault code");
    fault_mode = FAULT_REQUIRED;
    convert(1, 128, 0);
    cmp_stuck  = 1;
    convert(1, 128, 0);
    cmp_stuck  = 0;
    fault_mode = FAULT_NONE;
    expect_right(128, 0, "after the stuck comparator is released");
    `CHECK(!overrange, "overrange clears at a good done");

    // dead sources
    allow_ms(10);
    convert(2, 128, 0, 1'b1);
    ctat_dead  = 1'b1;
    fault_mode = FAULT_ALLOWED;
    convert(1, 128, 0, 1'b1);
    fault_mode = FAULT_REQUIRED;
    convert(2, 128, 0);
    ctat_dead  = 1'b0;
    fault_mode = FAULT_NONE;
    expect_right(128, 0, "after I_CTAT returns");
    convert(2, 128, 0, 1'b1);
    ref_dead   = 1'b1;
    fault_mode = FAULT_ALLOWED;
    convert(1, 128, 0, 1'b1);
    fault_mode = FAULT_REQUIRED;
    convert(2, 128, 0);
    ref_dead   = 1'b0;
    fault_mode = FAULT_NONE;
    expect_right(128, 0, "after I_REF returns");
    ctat_dead  = 1'b1;
    test_mode  = 1'b1;
    fault_mode = FAULT_REQUIRED;
    convert(1, 128, 128);
    ctat_dead  = 1'b0;
    test_mode  = 1'b0;
    fault_mode = FAULT_NONE;
    expect_right(128, 0, "after I_TEST returns");

    // reset during each phase
    allow_ms(20);
    wait_idle();
    repeat (5) @(negedge clk);
    assert_reset("idle");
    expect_right(128, 0, "after reset in idle");

    out_int = 0.5;
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(posedge busy);
    @(negedge clk);
    assert_reset("search wait");
    expect_right(128, 0, "after reset in search wait");

    out_int = 0.5;
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(posedge sel_ctat);
    repeat (3) @(negedge clk);
    assert_reset("search up");
    expect_right(128, 0, "after reset in search up");

    out_int = 0.8;
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(posedge sel_ref);
    repeat (3) @(negedge clk);
    assert_reset("search down");
    expect_right(128, 0, "after reset in search down");

    out_int = 0.8;
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge sel_ref);
    @(negedge clk);
    assert_reset("search settle");
    expect_right(128, 0, "after reset in search settle");

    @(negedge clk);
    set_inputs(128, 0);
    start = 1'b1;
    @(negedge sel_ref);
    start = 1'b0;
    @(posedge sel_ctat);
    repeat (40) @(negedge clk);
    assert_reset("charge");
    expect_right(128, 0, "after reset in charge");

    convert(1, 128, 0, 1'b1);
    @(negedge sel_ref);
    @(negedge sel_ctat);
    @(negedge clk);
    assert_reset("hold");
    expect_right(128, 0, "after reset in hold");

    convert(1, 128, 0, 1'b1);
    @(negedge sel_ref);
    @(posedge sel_ref);
    repeat (20) @(negedge clk);
    assert_reset("discharge");
    expect_right(128, 0, "after reset in discharge");

    convert(1, 128, 0, 1'b1);
    @(posedge done);
    #(half_ns);
    assert_reset("done");
    expect_right(128, 0, "after reset at done");

    convert(1, 0, 0, 1'b1);
    @(posedge done);
    #(half_ns);
    assert_reset("done at k = 0");
    expect_right(0, 0, "k = 0 after reset");

    finish_run();
  end

endmodule
