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

  // State 1 carries a gain error of the ratio, another I_REF and an integrator offset, so that every dem code is
  // checked against the count of each state and the rotation's own errors show.
  localparam real RATIO_1    = 0.985 * I_CTAT / I_REF;
  localparam real I_REF_1    = 1.01 * I_REF;
  localparam real I_TEST_1   = 1.01 * I_TEST;
  localparam real V_INT_1    = 1.5e-3;
  localparam real TAU_SWAP   = 4e3;        // ns, a tenth of the settle wait at T1 = 128

  // CLOCKS
  localparam real    HALF_SLOW   = 200.0;  // ns, 2.5 MHz for T1 = 128
  localparam real    HALF_FAST   = 25.0;   // ns, 20 MHz for T1 = 1024
  localparam real    IDLE_GAP_NS = 10e6;
  localparam longint CLOCK_LIMIT = 3_000_000;

  // TOLERANCES
  localparam real CODE_TOLERANCE = 1.0;    // LSB, one code
  localparam real RUN_TOLERANCE  = 1.5;    // LSB, the sum of a back-to-back run
  localparam real MARGIN         = 0.1;    // LSB, injected charge and leakage at the edges of a window

  // SEQUENCER STATES
  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] SEARCH_WAIT   = 4'd1;
  localparam logic [3:0] SEARCH_UP     = 4'd2;
  localparam logic [3:0] SEARCH_DOWN   = 4'd3;
  localparam logic [3:0] SEARCH_SETTLE = 4'd4;
  localparam logic [3:0] CHARGE        = 4'd5;
  localparam logic [3:0] HOLD          = 4'd6;
  localparam logic [3:0] DISCHARGE     = 4'd7;
  localparam logic [3:0] SWAP          = 4'd8;

  // FAULTS
  localparam int STUCK_HIGH = 0;
  localparam int STUCK_LOW  = 1;
  localparam int DEAD_CTAT  = 2;
  localparam int DEAD_TEST  = 3;
  localparam int DEAD_REF   = 4;

  // CHANNEL
  logic        clk = 1'b0;
  logic        rst_n, start, t1_long, test_mode, dem;
  logic [7:0]  k;
  logic [11:0] preload;
  wire  [11:0] code;
  wire         done, busy, k_error, overrange;

  thuslope_channel_model #(
      .I_CTAT(I_CTAT), .I_TEST(I_TEST), .I_REF(I_REF), .C_FB(C_FB), .GAIN(GAIN),
      .Q_CTAT(Q_CTAT), .Q_TEST(Q_TEST), .Q_REF(Q_REF),
      .STEP_CTAT(STEP_CTAT), .STEP_REF(STEP_REF), .V_OS(V_OS), .T_CMP(T_CMP),
      .RATIO_1(RATIO_1), .I_REF_1(I_REF_1), .I_TEST_1(I_TEST_1), .V_INT_1(V_INT_1), .TAU_SWAP(TAU_SWAP)
  ) dut (
      .clk, .rst_n, .start, .k, .preload, .t1_long, .test_mode, .dem,
      .code, .done, .busy, .k_error, .overrange
  );

  // SETTLE WAIT AND CONVERSION LENGTH
  // A conversion lasts at most a search, a charge, the hold and a discharge, 7*T1 clocks and a few, and a dem
  // conversion adds three settle waits (one of them the search wait after reset) and a hold.
  int settle_clocks     = dut.sequencer.SETTLE_CLOCKS;
  int conversion_clocks = 7 * 1024 + 16 + 3 * (8 * dut.sequencer.SETTLE_CLOCKS + 1);

  function automatic int settle_length(input bit fast);
    return fast ? 8 * settle_clocks : settle_clocks;
  endfunction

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

  function automatic logic [8:0] unknown_outputs();
    return {$isunknown(code), $isunknown(done), $isunknown(busy), $isunknown(k_error),
            $isunknown(overrange), $isunknown(dut.sel_ctat), $isunknown(dut.sel_test),
            $isunknown(dut.sel_ref), $isunknown(dut.rot)};
  endfunction

  // CONVERSION MONITOR
  // At a rising edge the outputs read are those of the edge before, and the inputs, which change only at
  // falling edges, are the ones the sequencer samples now.
  bit  was_start, was_t1, was_test, was_dem, was_busy, was_done;
  int  was_k, was_preload;
  bit  fault_present;                // a case holds a fault in the model
  logic [3:0] last_state;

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

  // rotation
  bit  rec_dem;
  int  rec_state_charge [2];         // charge clocks in each state
  int  rec_state_ref [2];
  int  first_skips;                  // dem conversions whose first sub-conversion counted nothing
  int  rec_swaps;
  real rec_carried;                  // carried into the conversion, LSB
  real dem_pending;                  // C charged since out was last left below the trip point
  real dem_expected;                 // LSB of the discharges that ended
  bit  ref_open, ended_on_discharge;
  bit  ref_state;
  bit  end_state;                    // state in which the last discharge ended
  bit  last_rot, last_charging, last_any_current;
  bit  swap_recent;                  // no current in sum since rot last moved
  realtime swap_ns, edge_ns;         // rising edges of the last swap and of the last clock
  int  odd_state_last;               // state that took the odd charge clock last time, -1 none
  bit  after_reset;
  int  wait_clocks, wait_expected;
  int  rotation_errors;
  string rotation_first;

  task automatic rotation_fault(input string message);
    if (rotation_errors == 0) rotation_first = $sformatf("%0.3f us: %s", $realtime / 1000.0, message);
    rotation_errors++;
  endtask

  function automatic real ctat_in(input bit state_1);
    return state_1 ? dut.analog.i_ctat_1 : dut.analog.i_ctat;
  endfunction

  function automatic real test_in(input bit state_1);
    return state_1 ? dut.analog.i_test_1 : dut.analog.i_test;
  endfunction

  function automatic real ref_in(input bit state_1);
    return state_1 ? dut.analog.i_ref_1 : dut.analog.i_ref;
  endfunction

  // state 0 has the model's default integrator offset, none
  function automatic real offset_in(input bit state_1);
    return state_1 ? V_INT_1 : 0.0;
  endfunction

  // Each discharge counts what was charged since the last one ended, in LSB of its own state's I_REF. It ends
  // lower by its state's integrator offset, so it also counts the change of offset since the last end.
  task automatic close_discharge();
    real period;

    period             = 2.0 * half_ns * 1e-9;
    dem_expected       = dem_expected + (dem_pending + Q_REF) / (ref_in(ref_state) * period)
                         + (offset_in(ref_state) - offset_in(end_state)) * dut.analog.c_eff
                           / (ref_in(ref_state) * period);
    dem_pending        = 0.0;
    ref_open           = 1'b0;
    ended_on_discharge = 1'b1;
    end_state          = ref_state;
  endtask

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
    rec_dem             = was_dem;
    rec_state_charge    = '{0, 0};
    rec_state_ref       = '{0, 0};
    rec_swaps           = 0;
    ref_open            = 1'b0;
    ended_on_discharge  = 1'b0;
    dem_expected        = 0.0;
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

    rec_carried = carried;
    dem_pending = carried * dut.analog.i_ref * 2.0 * half_ns * 1e-9;
  endtask

  // rot back in state 0 at the done, two swaps a dem conversion, and the charge split between the states
  task automatic check_rotation(input int n_charge);
    int extra_state;

    `CHECK(dut.rot === 1'b0, "done in state 1");
    if (!rec_dem) begin
      `CHECK(rec_swaps == 0, $sformatf("%0d swaps with dem low", rec_swaps));
      return;
    end
    `CHECK(rec_swaps == 2 || (rec_fault && rec_swaps == 0),
          $sformatf("%0d swaps in a dem conversion", rec_swaps));
    if (rec_fault || rec_state_charge[0] + rec_state_charge[1] != n_charge) begin
      odd_state_last = -1;
      return;
    end
    if (n_charge % 2 == 0) begin
      `CHECK(rec_state_charge[0] == rec_state_charge[1],
            $sformatf("charge split %0d and %0d", rec_state_charge[1], rec_state_charge[0]));
    end else begin
      extra_state = rec_state_charge[1] > rec_state_charge[0];
      `CHECK(rec_state_charge[extra_state] == rec_state_charge[!extra_state] + 1,
            $sformatf("charge split %0d and %0d", rec_state_charge[1], rec_state_charge[0]));
      `CHECK(extra_state != odd_state_last, $sformatf("odd charge clock in state %0d twice running", extra_state));
      odd_state_last = extra_state;
    end
  endtask

  // The expected count is that of every discharge of the conversion, each in its own state.
  task automatic finish_dem(input int n_charge, input real period);
    int  code_value, n2;
    real lsb_charge, lsb_volts, step, pending, out_lsb, shift;

    code_value = $signed(code);
    lsb_charge = dut.analog.i_ref * period;
    lsb_volts  = lsb_charge / dut.analog.c_eff;
    step       = STEP_REF / lsb_volts;

    `CHECK(rec_charge == n_charge,
          $sformatf("charge of %0d clocks for k %0d, T1 %0d", rec_charge, rec_k, rec_t1 ? 1024 : 128));
    if (ref_open) close_discharge();
    pending = dem_pending / lsb_charge;
    shift   = offset_in(end_state) / lsb_volts;

    if (overrange) begin
      saturations++;
      `CHECK(code == 12'h800 && rec_preload - (dem_expected + pending + CODE_TOLERANCE) < -2048.0,
            $sformatf("overrange with code %0d, preload %0d and N2 near %.2f", code_value, rec_preload,
                      dem_expected + pending));
      close_run();
      carried = 0.0;
      return;
    end

    n2      = rec_preload - code_value;
    out_lsb = (dut.analog.settled - V_OS) / lsb_volts;
    run_conversions++;
    case_conversions++;
    if (rec_state_ref[1] == 0) first_skips++;
    `CHECK(rec_ref == n2, $sformatf("I_REF in sum for %0d clocks against N2 %0d", rec_ref, n2));
    if (n2 == 0) begin
      `CHECK(pending <= step + 2.5 + MARGIN + shift,
            $sformatf("both discharges skipped with %.2f LSB charged", pending));
    end else begin
      `CHECK(magnitude(n2 - dem_expected) <= CODE_TOLERANCE,
            $sformatf("N2 %0d against %.2f (dem, k %0d, T1 %0d, preload %0d)", n2, dem_expected, rec_k,
                      rec_t1 ? 1024 : 128, rec_preload));
    end

    if (ended_on_discharge) begin
      `CHECK(out_lsb >= -step - 2.5 - MARGIN + 0.5 * Q_REF / lsb_charge - shift
             && out_lsb <= -step - 1.5 + MARGIN + 0.5 * Q_REF / lsb_charge - shift,
            $sformatf("out %.2f LSB from the trip point after a discharge", out_lsb));
      carried = 0.0;
    end else begin
      `CHECK(out_lsb >= -step - 2.5 - MARGIN - shift && out_lsb <= MARGIN,
            $sformatf("out %.2f LSB from the trip point after a skipped discharge", out_lsb));
      carried = pending;
    end

    // A run closes at the last discharge, which has counted everything before it.
    if (n2 > 0) begin
      run_n2                 = run_n2 + n2;
      run_closed_x           = run_x + dem_expected - rec_carried;
      run_closed_n2          = run_n2;
      run_closed_conversions = run_conversions;
    end
    run_x   = run_x + dem_expected + carried - rec_carried;
    case_x  = case_x + dem_expected + carried - rec_carried;
    case_n2 = case_n2 + n2;
  endtask

  task automatic finish_conversion();
    int  k_eff, n_charge, code_value, n2;
    real period, lsb_charge, lsb_volts, step, x, total, out_lsb, shift;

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
    check_rotation(n_charge);

    if (rec_fault) begin
      fault_codes++;
      `CHECK(overrange && code == 12'h7FF,
            $sformatf("fault gave code %0d with overrange %0b", code_value, overrange));
      close_run();
      carried = 0.0;
    end else if (rec_dem) begin
      finish_dem(n_charge, period);
    end else begin
      // ideal count of this conversion, in LSB of the discharge
      lsb_charge = dut.analog.i_ref * period;
      lsb_volts  = lsb_charge / dut.analog.c_eff;
      step       = STEP_REF / lsb_volts;
      // out starts lower by the offset of state 1 where a dem conversion's last discharge ended there
      shift      = offset_in(end_state) / lsb_volts;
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
          `CHECK(total <= step + 2.5 + MARGIN + shift,
                $sformatf("discharge skipped with %.2f LSB charged", total));
          `CHECK(rec_ref == 0, $sformatf("I_REF in sum for %0d clocks of a skipped discharge", rec_ref));
          `CHECK(out_lsb >= -step - 2.5 - MARGIN - shift && out_lsb <= MARGIN,
                $sformatf("out %.2f LSB from the trip point after a skipped discharge", out_lsb));
          carried = total;
        end else begin
          x     = x + Q_REF / lsb_charge - shift;
          total = total + Q_REF / lsb_charge - shift;
          end_state = 1'b0;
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
    bit         in_search, any_current, charging;
    int         busy_limit;
    logic [3:0] state;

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
      after_reset    = 1'b1;
      wait_expected  = 0;
      swap_recent    = 1'b0;
      odd_state_last = -1;
      end_state      = 1'b0;
      last_rot       = 1'b0;
      last_any_current = 1'b0;
      last_charging  = 1'b0;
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

      // The search wait after reset lasts the settle time when dem is high at its load, else two clocks.
      if (state == SEARCH_WAIT) begin
        if (last_state != SEARCH_WAIT) begin
          wait_clocks   = 0;
          wait_expected = after_reset && was_dem ? settle_length(was_t1) : 2;
          after_reset   = 1'b0;
        end
        wait_clocks++;
      end else if (last_state == SEARCH_WAIT && wait_expected > 0) begin
        `CHECK(wait_clocks == wait_expected,
              $sformatf("search wait of %0d clocks against %0d", wait_clocks, wait_expected));
        wait_expected = 0;
      end

      charging    = dut.sel_ctat || dut.sel_test;
      any_current = charging || dut.sel_ref;

      if (in_search) begin
        if (running) rec_searched = 1'b1;
        carried        = 0.0;
        since_boundary = 0;
        dem_pending    = 0.0;
        rec_carried    = 0.0;
        end_state      = 1'b0;
      end else begin
        since_boundary++;
        if (running) begin
          if (charging) rec_charge++;
          if (dut.sel_ref) rec_ref++;
          if ((dut.sel_ctat && rec_test) || (dut.sel_test && !rec_test)) rec_steering_errors++;
        end

        // charge of a dem conversion, clock by clock in the state of the clock
        if (running && rec_dem) begin
          dem_pending = dem_pending + dut.analog.i_leak * 2.0 * half_ns * 1e-9;
          if (charging) begin
            rec_state_charge[dut.rot]++;
            dem_pending = dem_pending + (rec_test ? test_in(dut.rot) : ctat_in(dut.rot)) * 2.0 * half_ns * 1e-9;
            if (!last_charging) dem_pending = dem_pending + (rec_test ? Q_TEST : Q_CTAT);
            ended_on_discharge = 1'b0;
          end
          if (dut.sel_ref) begin
            rec_state_ref[dut.rot]++;
            ref_open  = 1'b1;
            ref_state = dut.rot;
          end else if (ref_open)
            close_discharge();
        end
      end

      // rot moves only between two dump clocks in a swap, and the next current waits for the settle time, which
      // is the same time at both clocks
      if (dut.rot != last_rot) begin
        if (any_current || last_any_current) rotation_fault("rot moved beside a current in sum");
        if (state != SWAP) rotation_fault($sformatf("rot moved in state %0d", state));
        swap_recent = 1'b1;
        swap_ns     = edge_ns;
        if (running) rec_swaps++;
      end
      if (any_current && !last_any_current && swap_recent) begin
        if (edge_ns - swap_ns < settle_clocks * 2.0 * HALF_SLOW - 1.0)
          rotation_fault($sformatf("current in sum %.2f us after a swap", (edge_ns - swap_ns) / 1000.0));
        swap_recent = 1'b0;
      end
      if (state == SWAP && any_current) rotation_fault("current in sum during a swap");
      if (dut.rot && (!busy || in_search || !running || !rec_dem)) rotation_fault("state 1 outside a dem conversion");
      if ((dut.sel_ref && (dut.sel_ctat || dut.sel_test)) || (dut.sel_ctat && dut.sel_test)) begin
        if (running) rec_steering_errors++;
        else idle_steering++;
      end
      if (!busy && any_current) idle_steering++;
      if (running && fault_present) rec_fault = 1'b1;

      // busy never longer than one conversion without a done
      busy_limit = 7 * (rec_t1 || was_t1 ? 1024 : 128) + 16
                   + (rec_dem || was_dem ? 3 * (settle_length(rec_t1 || was_t1) + 1) + 2 : 0);
      if (busy && was_busy && !done) busy_clocks++;
      else busy_clocks = 0;
      if (busy_clocks == 0) busy_reported = 1'b0;
      if (busy_clocks > busy_limit && !busy_reported) begin
        busy_reported = 1'b1;
        `CHECK(1'b0, $sformatf("busy high for %0d clocks without a done", busy_limit));
      end

      was_busy = busy;
      was_done = done;
      last_rot = dut.rot;
      last_charging    = charging;
      last_any_current = any_current;
    end

    last_state  = state;
    edge_ns     = $realtime;
    was_start   = start === 1'b1;
    was_k       = k;
    was_preload = $signed(preload);
    was_t1      = t1_long === 1'b1;
    was_test    = test_mode === 1'b1;
    was_dem     = dem === 1'b1;
  end

  // STIMULUS HELPERS
  // Each helper returns at a falling edge, where the inputs may change for the next conversion loaded.
  task automatic run(input int conversions);
    int     target;
    longint limit;

    target = loads + conversions;
    limit  = clocks + conversions * conversion_clocks;
    start  = 1'b1;
    @(negedge clk);
    while (loads < target && clocks < limit) @(negedge clk);
    `CHECK(loads >= target, $sformatf("%0d of %0d conversions loaded", conversions - target + loads,
                                     conversions));
  endtask

  task automatic stop();
    longint limit;

    limit = clocks + conversion_clocks;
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

  task automatic wait_state(input logic [3:0] target, input int extra_clocks);
    longint limit;

    limit = clocks + conversion_clocks;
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
    logic [8:0] seen;

    close_run();
    seen      = '0;
    busy_seen = 1'b0;
    rst_n     = 1'b0;
    for (int i = 0; i < low_clocks; i++) begin
      @(negedge clk);
      if (i > 0) seen |= unknown_outputs();
    end

    `CHECK(dut.rot === 1'b0, "rot not in state 0 during reset");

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

    limit = clocks + conversion_clocks;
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
  task automatic begin_case(input string name, input bit fast, input bit dem_mode = 1'b0);
    case_name = name;
    @(negedge clk);
    start         = 1'b0;
    k             = 8'd128;
    preload       = 12'd0;
    t1_long       = fast;
    test_mode     = 1'b0;
    dem           = dem_mode;
    half_ns       = fast ? HALF_FAST : HALF_SLOW;
    fault_present = 1'b0;
    release dut.analog.cmp;
    dut.analog.i_ctat = I_CTAT;
    dut.analog.i_test = I_TEST;
    dut.analog.i_ref  = I_REF;
    dut.analog.i_ctat_1 = RATIO_1 * I_REF_1;
    dut.analog.i_test_1 = I_TEST_1;
    dut.analog.i_ref_1  = I_REF_1;
    dut.analog.i_leak = 0.0;
    restart();
  endtask

  task automatic end_case();
    close_run();
    `CHECK(unknown_clocks == 0, $sformatf("outputs unknown on %0d clocks outside reset", unknown_clocks));
    `CHECK(idle_steering == 0, $sformatf("current steered while idle or doubled on %0d clocks", idle_steering));
    `CHECK(rotation_errors == 0, $sformatf("%0d rotation faults, the first at %s", rotation_errors, rotation_first));
    unknown_clocks  = 0;
    idle_steering   = 0;
    rotation_errors = 0;
  endtask

  // CASES
  task automatic case_unknown_inputs();
    logic [8:0] seen;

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
        dem       = 1'b0;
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

  task automatic case_reset_in_phase(input logic [3:0] phase);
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

  task automatic case_leakage(input real leak, input bit fast, input bit dem_mode = 1'b0);
    real out_before, lsb_volts;

    begin_case($sformatf("%sleakage %0.0f pA, T1 %0d", dem_mode ? "dem, " : "", leak * 1e12, fast ? 1024 : 128),
               fast, dem_mode);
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
      DEAD_CTAT:  begin dut.analog.i_ctat = 0.0; dut.analog.i_ctat_1 = 0.0; end
      DEAD_TEST:  begin dut.analog.i_test = 0.0; dut.analog.i_test_1 = 0.0; end
      DEAD_REF:   begin dut.analog.i_ref = 0.0; dut.analog.i_ref_1 = 0.0; end
    endcase
    fault_present = 1'b1;
  endtask

  task automatic remove_fault();
    release dut.analog.cmp;
    dut.analog.i_ctat = I_CTAT;
    dut.analog.i_test = I_TEST;
    dut.analog.i_ref  = I_REF;
    dut.analog.i_ctat_1 = RATIO_1 * I_REF_1;
    dut.analog.i_test_1 = I_TEST_1;
    dut.analog.i_ref_1  = I_REF_1;
    fault_present = 1'b0;
  endtask

  // The fault comes in during a charge (caught by the hold or the discharge time-out), stays through two
  // searches and a power-up search, and goes while idle.
  task automatic case_fault(input int fault, input bit fast, input bit dem_mode = 1'b0, input int k_value = 128);
    string name;
    int    faults_before, overranges_before;

    case (fault)
      STUCK_HIGH: name = "comparator stuck high";
      STUCK_LOW:  name = "comparator stuck low";
      DEAD_CTAT:  name = "I_CTAT dead";
      DEAD_TEST:  name = "I_TEST dead";
      default:    name = "I_REF dead";
    endcase
    begin_case($sformatf("%s%s, k %0d, T1 %0d", dem_mode ? "dem, " : "", name, k_value, fast ? 1024 : 128),
               fast, dem_mode);
    k         = k_value;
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

  // DEM CASES
  task automatic case_dem_counts(input bit fast);
    begin_case($sformatf("dem, k 0, 1, 37 and 128, T1 %0d", fast ? 1024 : 128), fast, 1'b1);
    for (int k_small = 0; k_small <= 1; k_small++) begin
      k = k_small;
      run(fast ? 20 : 100);
      k = 128;
      run(2);
    end
    k = 37;
    run(8);
    k = 128;
    run(4);
    stop();
    end_case();
  endtask

  // After a done out sits below the trip point by the I_REF step and the latency, more than half the charge of
  // the smallest k here, so the first hold may find cmp low.
  task automatic case_dem_sweep(input bit fast);
    int overranges_before, skips_before, conversions_before;

    begin_case($sformatf("dem, k 16 to 31 back to back, T1 %0d", fast ? 1024 : 128), fast, 1'b1);
    overranges_before  = overranges;
    skips_before       = first_skips;
    conversions_before = loads;
    for (int round = 0; round < 2; round++)
      for (int index = 0; index < 16; index++) begin
        k = round == 0 ? 16 + index : 31 - index;
        run(1);
      end
    stop();
    `CHECK(overranges == overranges_before, $sformatf("%0d overranges", overranges - overranges_before));
    $display("%s: first sub-conversion counted nothing in %0d of %0d conversions", case_name,
             first_skips - skips_before, loads - conversions_before);
    end_case();
  endtask

  task automatic case_dem_toggle();
    begin_case("dem toggled with start held", 1'b0);
    run(3);
    dem = 1'b1;
    run(3);
    dem = 1'b0;
    run(3);
    dem = 1'b1;
    k = 8'd37;
    run(3);
    dem = 1'b0;
    run(2);
    dem = 1'b1;
    t1_long = 1'b1;
    run(2);
    dem = 1'b0;
    run(2);
    dem = 1'b1;
    t1_long = 1'b0;
    run(2);
    stop();
    end_case();
  endtask

  task automatic wait_dem(input logic [3:0] target, input bit state_1, input int extra_clocks);
    longint limit;

    limit = clocks + conversion_clocks;
    while ((dut.sequencer.state !== target || dut.rot !== state_1) && clocks < limit) @(negedge clk);
    `CHECK(dut.sequencer.state === target && dut.rot === state_1,
          $sformatf("state %0d in state %0d of the rotation never reached", target, state_1));
    repeat (extra_clocks) @(negedge clk);
  endtask

  // Places: the search wait after reset, the first swap, charge, hold and discharge in state 1, the second swap,
  // charge, hold and discharge in state 0.
  task automatic case_reset_in_dem(input int place);
    string names [9] = '{"the search wait after reset", "the swap to state 1", "the charge in state 1",
                         "the hold in state 1", "the discharge in state 1", "the swap to state 0",
                         "the charge in state 0", "the hold in state 0", "the discharge in state 0"};
    bit busy_seen;
    int dones_before;

    begin_case($sformatf("dem, reset in %s", names[place]), 1'b0, 1'b1);
    if (place == 0) begin
      reset_and_release(4, busy_seen);
      wait_state(SEARCH_WAIT, 30);
    end else begin
      pulse();
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      if (place >= 5) wait_dem(DISCHARGE, 1'b1, 0);
      case (place)
        1:       wait_dem(SWAP, 1'b1, 20);
        2:       wait_dem(CHARGE, 1'b1, 20);
        3:       wait_dem(HOLD, 1'b1, 0);
        4:       wait_dem(DISCHARGE, 1'b1, 10);
        5:       wait_dem(SWAP, 1'b0, 20);
        6:       wait_dem(CHARGE, 1'b0, 20);
        7:       wait_dem(HOLD, 1'b0, 0);
        default: wait_dem(DISCHARGE, 1'b0, 10);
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

  // SEQUENCE OF CASES
  initial begin
    case_unknown_inputs();
    case_small_k();
    case_k_above_128(1'b0);
    case_k_above_128(1'b1);
    case_preload_ends(1'b0);
    case_preload_ends(1'b1);

    for (int phase = 0; phase < 8; phase++) case_reset_in_phase(phase[3:0]);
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

    case_dem_counts(1'b0);
    case_dem_counts(1'b1);
    case_dem_sweep(1'b0);
    case_dem_sweep(1'b1);
    case_dem_toggle();
    for (int place = 0; place < 9; place++) case_reset_in_dem(place);
    case_leakage(I_LEAK_HOT, 1'b1, 1'b1);
    case_leakage(-I_LEAK_HOT, 1'b1, 1'b1);
    case_fault(STUCK_HIGH, 1'b0, 1'b1);
    case_fault(STUCK_LOW, 1'b0, 1'b1);
    case_fault(DEAD_CTAT, 1'b0, 1'b1, 16);
    case_fault(DEAD_REF, 1'b0, 1'b1);
    case_fault(STUCK_HIGH, 1'b1, 1'b1);
    case_fault(STUCK_LOW, 1'b1, 1'b1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
