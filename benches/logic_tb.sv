`timescale 1ns / 1ps

// The message is formatted only when a check fails, which keeps the long runs fast.
`define CHECK(ok, message) begin checks++; if (!(ok)) fail(message); end

module logic_tb;

  // MODEL PARAMETERS
  // The fast_hot figures of the model bench (extracted integrator and comparator), where the out offset while
  // I_REF is in sum and the leakage are largest.
  localparam real I_CTAT     = 276.1e-9;
  localparam real I_TEST     = 377.6e-9;
  localparam real I_REF      = 755.5e-9;
  localparam real C_FB       = 37.2e-12;
  localparam real GAIN       = 2600;
  localparam real Q_CTAT     = -0.42e-15;
  localparam real Q_TEST     = -0.68e-15;
  localparam real Q_REF      = 0.82e-15;
  localparam real STEP_CTAT  = -6.07e-3;
  localparam real STEP_REF   = 16.8e-3;
  localparam real V_OS       = 0.19e-3;
  localparam real T_CMP      = 9.3;
  localparam real I_LEAK_HOT = 100e-12;    // A, bound at 125 C

  // CLOCKS
  localparam real    HALF_SLOW   = 200.0;  // ns, 2.5 MHz for T1 = 128
  localparam real    HALF_FAST   = 25.0;   // ns, 20 MHz for T1 = 1024
  localparam real    IDLE_GAP_NS = 10e6;
  localparam longint CLOCK_LIMIT = 3_000_000;

  // A conversion lasts at most a search, a charge, the hold and a discharge, 7*T1 clocks and a few.
  localparam int CONVERSION_CLOCKS = 7 * 1024 + 16;

  // TOLERANCES
  localparam real CODE_TOLERANCE = 1.0;    // LSB, one code
  localparam real RUN_TOLERANCE  = 1.5;    // LSB, the sum of a back-to-back run
  localparam real MARGIN         = 0.1;    // LSB, injected charge and leakage at the edges of a window

  // SEQUENCER STATES
  localparam logic [2:0] IDLE          = 3'd0;
  localparam logic [2:0] SEARCH_WAIT   = 3'd1;
  localparam logic [2:0] SEARCH_UP     = 3'd2;
  localparam logic [2:0] SEARCH_DOWN   = 3'd3;
  localparam logic [2:0] SEARCH_SETTLE = 3'd4;
  localparam logic [2:0] CHARGE        = 3'd5;
  localparam logic [2:0] HOLD          = 3'd6;
  localparam logic [2:0] DISCHARGE     = 3'd7;

  // FAULTS
  localparam int STUCK_HIGH = 0;
  localparam int STUCK_LOW  = 1;
  localparam int DEAD_CTAT  = 2;
  localparam int DEAD_TEST  = 3;
  localparam int DEAD_REF   = 4;

  // CHANNEL
  logic        clk = 1'b0;
  logic        rst_n, start, t1_long, test_mode;
  logic [7:0]  k;
  logic [11:0] preload;
  wire  [11:0] code;
  wire         done, busy, k_error, overrange;

  thuslope_channel_model #(
      .I_CTAT(I_CTAT), .I_TEST(I_TEST), .I_REF(I_REF), .C_FB(C_FB), .GAIN(GAIN),
      .Q_CTAT(Q_CTAT), .Q_TEST(Q_TEST), .Q_REF(Q_REF),
      .STEP_CTAT(STEP_CTAT), .STEP_REF(STEP_REF), .V_OS(V_OS), .T_CMP(T_CMP)
  ) dut (
      .clk, .rst_n, .start, .k, .preload, .t1_long, .test_mode,
      .code, .done, .busy, .k_error, .overrange
  );

  // CLOCK
  real    half_ns = HALF_SLOW;
  longint clocks = 0;

  initial forever begin
    #(half_ns) clk = 1'b1;
    #(half_ns) clk = 1'b0;
  end

  // CHECK COUNTS
  int    checks = 0, failures = 0, reset_unknowns = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    if (failures <= 60) $display("FAIL %s, %0.3f us: %s", case_name, $realtime / 1000.0, message);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [7:0] unknown_outputs();
    return {$isunknown(code), $isunknown(done), $isunknown(busy), $isunknown(k_error),
            $isunknown(overrange), $isunknown(dut.sel_ctat), $isunknown(dut.sel_test),
            $isunknown(dut.sel_ref)};
  endfunction

  // CONVERSION MONITOR
  // At a rising edge the outputs read are those of the edge before, and the inputs, which change only at
  // falling edges, are the ones the sequencer samples now.
  bit  was_start, was_t1, was_test, was_busy, was_done;
  int  was_k, was_preload;
  bit  fault_present;                // a case holds a fault in the model
  logic [2:0] last_state;

  bit     running, rec_t1, rec_test, rec_expect_search, rec_searched, rec_fault;
  int     rec_k, rec_preload, rec_charge, rec_ref, rec_steering_errors;

  bit  last_valid, last_overrange, last_skipped, last_t1;
  int  last_k;

  real carried;                      // LSB charged since out was last left below the trip point
  int  since_boundary;               // clocks of leakage that belong to the count
  int  busy_clocks;
  bit  busy_reported;

  int  loads, dones, searches, overranges, saturations, fault_codes;
  int  idle_steering, unknown_clocks;

  // run from a search to its last discharge
  int  run_conversions, run_closed_conversions;
  real run_x, run_n2, run_closed_x, run_closed_n2;

  // sums a case reads back
  int  case_conversions;
  real case_x, case_n2;

  task automatic close_run();
    if (run_closed_conversions > 0) begin
      `CHECK(magnitude(run_closed_n2 - run_closed_x) <= RUN_TOLERANCE,
            $sformatf("run of %0d conversions counted %0.0f against %.2f",
                      run_closed_conversions, run_closed_n2, run_closed_x));
      if (run_closed_conversions >= 100)
        $display("%s: run of %0d conversions counted %0.0f, expected %.2f", case_name,
                 run_closed_conversions, run_closed_n2, run_closed_x);
    end
    run_conversions = 0;
    run_closed_conversions = 0;
    run_x = 0.0;
    run_n2 = 0.0;
    run_closed_x = 0.0;
    run_closed_n2 = 0.0;
  endtask

  task automatic start_conversion();
    running             = 1'b1;
    rec_k               = was_k;
    rec_preload         = was_preload;
    rec_t1              = was_t1;
    rec_test            = was_test;
    rec_charge          = 0;
    rec_ref             = 0;
    rec_steering_errors = 0;
    rec_searched        = 1'b0;
    rec_fault           = fault_present;
    loads++;

    // Leakage over idle time is no part of the count, because a search follows it.
    since_boundary = 0;

    // a search is owed after idle time, an overrange, a new T1, or a new k after a skipped discharge
    if (!was_busy || !last_valid)
      rec_expect_search = 1'b1;
    else
      rec_expect_search = last_overrange || rec_t1 != last_t1 ||
                          (last_skipped && (rec_k > 128 ? 128 : rec_k) != last_k);

    // The clock follows T1 from here, inside the dump clocks of the search that a new T1 brings.
    half_ns = rec_t1 ? HALF_FAST : HALF_SLOW;
  endtask

  task automatic finish_conversion();
    int  k_eff, n_charge, code_value, n2;
    real period, lsb_charge, lsb_volts, step, x, total, out_lsb;

    k_eff      = rec_k > 128 ? 128 : rec_k;
    n_charge   = rec_t1 ? 8 * k_eff : k_eff;
    code_value = $signed(code);
    period     = 2.0 * half_ns * 1e-9;

    `CHECK(k_error == (rec_k > 128), $sformatf("k_error %0b with k %0d", k_error, rec_k));
    `CHECK(rec_searched == rec_expect_search,
          $sformatf("search %0s where it was %0s", rec_searched ? "ran" : "skipped",
                    rec_expect_search ? "owed" : "not owed"));
    `CHECK(rec_steering_errors == 0,
          $sformatf("%0d clocks with a wrong or second current in sum", rec_steering_errors));
    if (overrange) overranges++;

    last_valid     = 1'b1;
    last_overrange = overrange;
    last_skipped   = !overrange && code_value == rec_preload;
    last_t1        = rec_t1;
    last_k         = k_eff;

    if (rec_fault) begin
      fault_codes++;
      `CHECK(overrange && code == 12'h7FF,
            $sformatf("fault gave code %0d with overrange %0b", code_value, overrange));
      close_run();
      carried = 0.0;
    end else begin
      // ideal count of this conversion, in LSB of the discharge
      lsb_charge = dut.analog.i_ref * period;
      lsb_volts  = lsb_charge / dut.analog.c_eff;
      step       = STEP_REF / lsb_volts;
      x = (n_charge * period * (rec_test ? dut.analog.i_test : dut.analog.i_ctat)
           + (n_charge > 0 ? (rec_test ? Q_TEST : Q_CTAT) : 0.0)
           + dut.analog.i_leak * period * since_boundary) / lsb_charge;
      total = carried + x;

      `CHECK(rec_charge == n_charge,
            $sformatf("charge of %0d clocks for k %0d, T1 %0d", rec_charge, rec_k, rec_t1 ? 1024 : 128));

      // A discharge ends 1.5 to 2.5 clocks after out crosses the trip point with I_REF in sum, and the hold
      // decides without it, step LSB higher.
      if (overrange) begin
        saturations++;
        `CHECK(code == 12'h800 && rec_preload - (total + CODE_TOLERANCE) < -2048.0,
              $sformatf("overrange with code %0d, preload %0d and N2 near %.2f", code_value,
                        rec_preload, total));
        close_run();
        carried = 0.0;
      end else begin
        n2      = rec_preload - code_value;
        out_lsb = (dut.analog.settled - V_OS) / lsb_volts;
        run_conversions++;
        case_conversions++;

        if (n2 == 0) begin
          `CHECK(total <= step + 2.5 + MARGIN,
                $sformatf("discharge skipped with %.2f LSB charged", total));
          `CHECK(rec_ref == 0, $sformatf("I_REF in sum for %0d clocks of a skipped discharge", rec_ref));
          `CHECK(out_lsb >= -step - 2.5 - MARGIN && out_lsb <= MARGIN,
                $sformatf("out %.2f LSB from the trip point after a skipped discharge", out_lsb));
          carried = total;
        end else begin
          x     = x + Q_REF / lsb_charge;
          total = total + Q_REF / lsb_charge;
          `CHECK(magnitude(n2 - total) <= CODE_TOLERANCE,
                $sformatf("N2 %0d against %.2f (k %0d, T1 %0d, preload %0d)", n2, total, rec_k,
                          rec_t1 ? 1024 : 128, rec_preload));
          `CHECK(total >= step + 1.5 - MARGIN,
                $sformatf("discharged with only %.2f LSB charged", total));
          `CHECK(rec_ref == n2, $sformatf("I_REF in sum for %0d clocks against N2 %0d", rec_ref, n2));
          // half of the reference pair's charge comes with the edge that ends the discharge
          `CHECK(out_lsb >= -step - 2.5 - MARGIN + 0.5 * Q_REF / lsb_charge
                 && out_lsb <= -step - 1.5 + MARGIN + 0.5 * Q_REF / lsb_charge,
                $sformatf("out %.2f LSB from the trip point after a discharge", out_lsb));
          carried = 0.0;
          run_n2                 = run_n2 + n2;
          run_closed_x           = run_x + x;
          run_closed_n2          = run_n2;
          run_closed_conversions = run_conversions;
        end
        run_x   = run_x + x;
        case_x  = case_x + x;
        case_n2 = case_n2 + n2;
      end
    end

    since_boundary = 0;
    running = 1'b0;
  endtask

  always @(posedge clk) begin : monitor
    bit         in_search, any_current;
    int         busy_limit;
    logic [2:0] state;

    clocks++;
    if (clocks > CLOCK_LIMIT) $fatal(1, "time-out after %0d clocks in %s", clocks, case_name);

    state = dut.sequencer.state;

    if (rst_n !== 1'b1) begin
      running        = 1'b0;
      last_valid     = 1'b0;
      carried        = 0.0;
      since_boundary = 0;
      busy_clocks    = 0;
      was_busy       = 1'b0;
      was_done       = 1'b0;
    end else if (unknown_outputs() != 0) begin
      unknown_clocks++;
    end else begin
      // done, then the conversion that its edge may have loaded
      if (done) begin
        dones++;
        `CHECK(!was_done, "done high for two clocks");
        `CHECK(running, "done without a conversion");
        if (running) finish_conversion();
      end

      if (was_start && busy && (!was_busy || done)) start_conversion();

      // steering
      in_search = state == SEARCH_WAIT || state == SEARCH_UP || state == SEARCH_DOWN ||
                  state == SEARCH_SETTLE;
      if (state == SEARCH_WAIT && last_state != SEARCH_WAIT) begin
        searches++;
        close_run();
      end

      if (in_search) begin
        if (running) rec_searched = 1'b1;
        carried        = 0.0;
        since_boundary = 0;
      end else begin
        since_boundary++;
        if (running) begin
          if (dut.sel_ctat || dut.sel_test) rec_charge++;
          if (dut.sel_ref) rec_ref++;
          if ((dut.sel_ctat && rec_test) || (dut.sel_test && !rec_test)) rec_steering_errors++;
        end
      end

      any_current = dut.sel_ctat || dut.sel_test || dut.sel_ref;
      if ((dut.sel_ref && (dut.sel_ctat || dut.sel_test)) || (dut.sel_ctat && dut.sel_test)) begin
        if (running) rec_steering_errors++;
        else idle_steering++;
      end
      if (!busy && any_current) idle_steering++;
      if (running && fault_present) rec_fault = 1'b1;

      // busy never longer than one conversion without a done
      busy_limit = 7 * (rec_t1 || was_t1 ? 1024 : 128) + 16;
      if (busy && was_busy && !done) busy_clocks++;
      else busy_clocks = 0;
      if (busy_clocks == 0) busy_reported = 1'b0;
      if (busy_clocks > busy_limit && !busy_reported) begin
        busy_reported = 1'b1;
        `CHECK(1'b0, $sformatf("busy high for %0d clocks without a done", busy_limit));
      end

      was_busy = busy;
      was_done = done;
    end

    last_state  = state;
    was_start   = start === 1'b1;
    was_k       = k;
    was_preload = $signed(preload);
    was_t1      = t1_long === 1'b1;
    was_test    = test_mode === 1'b1;
  end

  // STIMULUS HELPERS
  // Each helper returns at a falling edge, where the inputs may change for the next conversion loaded.
  task automatic run(input int conversions);
    int     target;
    longint limit;

    target = loads + conversions;
    limit  = clocks + conversions * CONVERSION_CLOCKS;
    start  = 1'b1;
    @(negedge clk);
    while (loads < target && clocks < limit) @(negedge clk);
    `CHECK(loads >= target, $sformatf("%0d of %0d conversions loaded", conversions - target + loads,
                                     conversions));
  endtask

  task automatic stop();
    longint limit;

    limit = clocks + CONVERSION_CLOCKS;
    start = 1'b0;
    @(negedge clk);
    while ((busy !== 1'b0 || running) && clocks < limit) @(negedge clk);
    `CHECK(busy === 1'b0 && !running, "busy after start fell and the last conversion ended");
  endtask

  task automatic pulse();
    start = 1'b1;
    @(negedge clk);
    stop();
  endtask

  task automatic idle_for(input real ns);
    repeat ($rtoi(ns / (2.0 * half_ns))) @(negedge clk);
  endtask

  task automatic wait_state(input logic [2:0] target, input int extra_clocks);
    longint limit;

    limit = clocks + CONVERSION_CLOCKS;
    while (dut.sequencer.state !== target && clocks < limit) @(negedge clk);
    `CHECK(dut.sequencer.state === target, $sformatf("state %0d never reached", target));
    repeat (extra_clocks) @(negedge clk);
  endtask

  function automatic real out_now();
    return dut.analog.out_above_vcm();
  endfunction

  // RESET
  // Outputs are sampled at every falling edge while rst_n is low, from the second one, and for eight
  // clocks after release. Each output found unknown counts once for each reset.
  task automatic reset_and_release(input int low_clocks, output bit busy_seen);
    logic [7:0] seen;

    close_run();
    seen      = '0;
    busy_seen = 1'b0;
    rst_n     = 1'b0;
    for (int i = 0; i < low_clocks; i++) begin
      @(negedge clk);
      if (i > 0) seen |= unknown_outputs();
    end

    rst_n = 1'b1;
    for (int i = 0; i < 8; i++) begin
      @(negedge clk);
      seen |= unknown_outputs();
      busy_seen |= busy === 1'b1;
    end
    reset_unknowns += $countones(seen);
  endtask

  // With start low the power-up search ends in idle, and a fault leaves full scale with overrange.
  task automatic restart();
    int     dones_before, searches_before;
    bit     busy_seen;
    longint limit;

    @(negedge clk);
    start = 1'b0;
    #(half_ns / 2.0);
    dones_before    = dones;
    searches_before = searches;
    reset_and_release(4, busy_seen);

    limit = clocks + CONVERSION_CLOCKS;
    while (busy !== 1'b0 && clocks < limit) @(negedge clk);
    `CHECK(busy_seen && searches > searches_before, "no power-up search after reset");
    `CHECK(busy === 1'b0, "busy stuck in the power-up search");
    `CHECK(dones == dones_before, "done from the power-up search without start");
    if (fault_present) begin
      `CHECK(code === 12'h7FF && overrange === 1'b1,
            $sformatf("power-up search under a fault left code %0d, overrange %b", $signed(code), overrange));
    end else begin
      `CHECK(code === 12'h000 && overrange === 1'b0 && k_error === 1'b0,
            $sformatf("power-up search left code %0d, overrange %b, k_error %b", $signed(code), overrange, k_error));
    end
  endtask

  // CASE FRAME
  task automatic begin_case(input string name, input bit fast);
    case_name = name;
    @(negedge clk);
    start         = 1'b0;
    k             = 8'd128;
    preload       = 12'd0;
    t1_long       = fast;
    test_mode     = 1'b0;
    half_ns       = fast ? HALF_FAST : HALF_SLOW;
    fault_present = 1'b0;
    release dut.analog.cmp;
    dut.analog.i_ctat = I_CTAT;
    dut.analog.i_test = I_TEST;
    dut.analog.i_ref  = I_REF;
    dut.analog.i_leak = 0.0;
    restart();
  endtask

  task automatic end_case();
    close_run();
    `CHECK(unknown_clocks == 0, $sformatf("outputs unknown on %0d clocks outside reset", unknown_clocks));
    `CHECK(idle_steering == 0, $sformatf("current steered while idle or doubled on %0d clocks", idle_steering));
    unknown_clocks = 0;
    idle_steering  = 0;
  endtask

  // CASES
  task automatic case_unknown_inputs();
    logic [7:0] seen;

    case_name = "every input unknown before reset";
    seen = '0;
    repeat (4) @(negedge clk);

    rst_n = 1'b0;
    for (int i = 0; i < 6; i++) begin
      @(negedge clk);
      if (i > 0) seen |= unknown_outputs();
      if (i == 3) begin
        start     = 1'b0;
        k         = 8'd128;
        preload   = 12'd0;
        t1_long   = 1'b0;
        test_mode = 1'b0;
      end
    end
    reset_unknowns += $countones(seen);

    // the release and power-up search are those of any other reset
    fault_present = 1'b0;
    restart();
    run(2);
    stop();
    end_case();
  endtask

  task automatic case_small_k();
    for (int k_small = 0; k_small <= 2; k_small++) begin
      begin_case($sformatf("k %0d for 300 conversions, then 128", k_small), 1'b0);
      k = k_small;
      run(300);
      k = 128;
      run(2);
      stop();
      end_case();
    end
  endtask

  task automatic case_k_above_128(input bit fast);
    begin_case($sformatf("k above 128 at T1 %0d", fast ? 1024 : 128), fast);
    k = 8'd129;
    run(2);
    k = 8'd255;
    run(2);
    k = 8'd128;
    run(2);
    stop();
    end_case();
  endtask

  task automatic case_preload_ends(input bit fast);
    int x_whole, saturations_before;

    begin_case($sformatf("preload at both ends, T1 %0d", fast ? 1024 : 128), fast);
    x_whole = $rtoi(128.0 * (fast ? 8.0 : 1.0) * I_CTAT / I_REF);
    saturations_before = saturations;

    preload = -12'sd2048;
    run(2);
    preload = 12'(-2048 + x_whole - 3);
    run(2);
    preload = 12'(-2048 + x_whole + 3);
    run(2);
    preload = 12'sd2047;
    run(3);
    k = 8'd0;
    preload = -12'sd2048;
    run(2);
    preload = 12'sd2047;
    run(2);
    stop();

    `CHECK(saturations - saturations_before == 4,
          $sformatf("%0d saturated codes against 4", saturations - saturations_before));
    end_case();
  endtask

  task automatic case_reset_in_phase(input logic [2:0] phase);
    int dones_before;

    begin_case($sformatf("reset in state %0d", phase), 1'b0);

    // a finished conversion leaves out below the trip point, so the next search steers I_CTAT in first
    pulse();
    if (phase == IDLE) begin
      repeat (10) @(negedge clk);
      `CHECK(busy === 1'b0, "busy in the idle gap");
    end else begin
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      case (phase)
        CHARGE:    wait_state(CHARGE, 40);
        DISCHARGE: wait_state(DISCHARGE, 20);
        default:   wait_state(phase, 0);
      endcase
    end

    #(half_ns / 2.0);
    restart();
    dones_before = dones;
    run(2);
    stop();
    `CHECK(dones - dones_before == 2, $sformatf("%0d conversions after reset", dones - dones_before));
    end_case();
  endtask

  // With start held through reset, the power-up search is the first conversion's own.
  task automatic case_reset_start_held();
    bit busy_seen;
    int dones_before;

    begin_case("reset with start held high", 1'b0);
    run(2);
    wait_state(DISCHARGE, 20);
    #(half_ns / 2.0);
    reset_and_release(4, busy_seen);
    `CHECK(busy_seen, "no power-up search after reset");
    dones_before = dones;
    run(2);
    stop();
    `CHECK(dones - dones_before >= 2, $sformatf("%0d conversions after reset", dones - dones_before));
    end_case();
  endtask

  task automatic case_leakage(input real leak, input bit fast);
    real out_before, lsb_volts;

    begin_case($sformatf("leakage %0.0f pA, T1 %0d", leak * 1e12, fast ? 1024 : 128), fast);
    dut.analog.i_leak = leak;
    lsb_volts = I_REF * 2.0 * half_ns * 1e-9 / dut.analog.c_eff;

    run(fast ? 12 : 60);
    stop();

    for (int gap = 0; gap < 2; gap++) begin
      out_before = out_now();
      idle_for(IDLE_GAP_NS);
      if (gap == 0)
        $display("%s: out moved %.1f LSB in the 10 ms idle gap", case_name, (out_now() - out_before) / lsb_volts);
      pulse();
    end

    run(4);
    stop();
    end_case();
  endtask

  task automatic case_modes();
    begin_case("t1_long and test_mode between conversions", 1'b0);
    run(3);
    t1_long = 1'b1;
    run(3);
    t1_long = 1'b0;
    run(3);
    test_mode = 1'b1;
    preload = 12'd128;
    run(3);
    t1_long = 1'b1;
    run(2);
    test_mode = 1'b0;
    preload = 12'd0;
    run(2);
    t1_long = 1'b0;
    run(2);
    stop();
    end_case();
  endtask

  task automatic apply_fault(input int fault);
    case (fault)
      STUCK_HIGH: force dut.analog.cmp = 1'b1;
      STUCK_LOW:  force dut.analog.cmp = 1'b0;
      DEAD_CTAT:  dut.analog.i_ctat = 0.0;
      DEAD_TEST:  dut.analog.i_test = 0.0;
      DEAD_REF:   dut.analog.i_ref = 0.0;
    endcase
    fault_present = 1'b1;
  endtask

  task automatic remove_fault();
    release dut.analog.cmp;
    dut.analog.i_ctat = I_CTAT;
    dut.analog.i_test = I_TEST;
    dut.analog.i_ref  = I_REF;
    fault_present = 1'b0;
  endtask

  // The fault comes in during a charge (caught by the hold or the discharge time-out), stays through two
  // searches and a power-up search, and goes while idle.
  task automatic case_fault(input int fault, input bit fast);
    string name;
    int    faults_before, overranges_before;

    case (fault)
      STUCK_HIGH: name = "comparator stuck high";
      STUCK_LOW:  name = "comparator stuck low";
      DEAD_CTAT:  name = "I_CTAT dead";
      DEAD_TEST:  name = "I_TEST dead";
      default:    name = "I_REF dead";
    endcase
    begin_case($sformatf("%s, T1 %0d", name, fast ? 1024 : 128), fast);
    test_mode = fault == DEAD_TEST;
    preload   = fault == DEAD_TEST ? 12'd128 : 12'd0;
    run(2);

    faults_before = fault_codes;
    apply_fault(fault);
    run(2);
    stop();
    `CHECK(fault_codes - faults_before == 3, $sformatf("%0d fault codes against 3", fault_codes - faults_before));

    restart();

    remove_fault();
    overranges_before = overranges;
    run(3);
    stop();
    `CHECK(overranges == overranges_before, "overrange after the fault went");
    `CHECK(overrange === 1'b0, "overrange still set after the fault went");
    end_case();
  endtask

  task automatic case_out_offset();
    int overranges_before;

    begin_case("out offset with I_REF in sum, T1 1024", 1'b1);
    overranges_before = overranges;
    for (int k_small = 2; k_small <= 3; k_small++) begin
      k = k_small;
      run(1);
      case_conversions = 0;
      case_x  = 0.0;
      case_n2 = 0.0;
      run(1000);
      $display("%s: k %0d mean N2 %.3f over %0d conversions, expected %.3f", case_name, k_small,
               case_n2 / case_conversions, case_conversions, case_x / case_conversions);
    end
    stop();
    `CHECK(overranges == overranges_before, $sformatf("%0d overranges", overranges - overranges_before));
    end_case();
  endtask

  // SEQUENCE OF CASES
  initial begin
    case_unknown_inputs();
    case_small_k();
    case_k_above_128(1'b0);
    case_k_above_128(1'b1);
    case_preload_ends(1'b0);
    case_preload_ends(1'b1);

    for (int phase = 0; phase < 8; phase++) case_reset_in_phase(phase[2:0]);
    case_reset_start_held();

    case_leakage(I_LEAK_HOT, 1'b0);
    case_leakage(-I_LEAK_HOT, 1'b0);
    case_leakage(I_LEAK_HOT, 1'b1);
    case_leakage(-I_LEAK_HOT, 1'b1);

    case_modes();

    for (int fault = STUCK_HIGH; fault <= DEAD_REF; fault++) case_fault(fault, 1'b0);
    case_fault(STUCK_HIGH, 1'b1);
    case_fault(STUCK_LOW, 1'b1);

    case_out_offset();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
