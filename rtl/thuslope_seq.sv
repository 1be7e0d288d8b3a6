// Sequencer and 12-bit up/down counter of the thuslope dual-slope converter.
`timescale 1ns / 1ps

module thuslope_seq #(
    parameter int SETTLE_CLOCKS = 64  // wait after a swap of the sources, in clocks at T1 = 128 (25.6 us at 2.5 MHz)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  k,
    input  logic [11:0] preload,
    input  logic        t1_long,
    input  logic        test_mode,
    input  logic        dem,
    input  logic        cmp,
    output logic [11:0] code,
    output logic        done,
    output logic        busy,
    output logic        k_error,
    output logic        overrange,
    output logic        sel_ctat,
    output logic        sel_test,
    output logic        sel_ref,
    output logic        rot
);

  // STATES
  localparam logic [3:0] IDLE          = 4'd0;
  localparam logic [3:0] SEARCH_WAIT   = 4'd1;
  localparam logic [3:0] SEARCH_UP     = 4'd2;
  localparam logic [3:0] SEARCH_DOWN   = 4'd3;
  localparam logic [3:0] SEARCH_SETTLE = 4'd4;
  localparam logic [3:0] CHARGE        = 4'd5;
  localparam logic [3:0] HOLD          = 4'd6;
  localparam logic [3:0] DISCHARGE     = 4'd7;
  localparam logic [3:0] SWAP          = 4'd8;

  // The phase counter times the settle waits and the half charges of a dem conversion (up to 512 clocks).
  localparam int SETTLE_LONG = 8 * SETTLE_CLOCKS;
  localparam int PHASE_BITS  = $clog2(SETTLE_LONG + 1) > 10 ? $clog2(SETTLE_LONG + 1) : 10;

  localparam logic signed [12:0] CODE_MIN = -13'sd2048;
  localparam logic [11:0]        CODE_FAULT = 12'h7FF;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic               cmp_q;         // comparator, one register
  logic [3:0]         state, state_next;
  logic               second;        // second clock of a dump wait
  logic signed [12:0] count, count_next;
  logic               power_up;      // search still owed after reset
  logic               convert;       // a conversion follows the search

  logic [PHASE_BITS-1:0] phase, phase_next;
  logic               settle;        // first search wait after reset lasts the settle time
  logic               first_low;     // first sub-conversion ended its hold with cmp low
  logic               failed;        // first sub-conversion timed out
  logic               turn;          // which state takes the odd charge clock

  logic [7:0]         k_q;           // clamped to 128
  logic               k_over;
  logic [11:0]        preload_q;
  logic               t1_q;
  logic               test_q;
  logic               dem_q;

  // SAMPLED INPUTS
  logic [7:0] k_clamped;
  logic       k_above;

  assign k_above   = k > 8'd128;
  assign k_clamped = k_above ? 8'd128 : k;

  // PHASE LIMITS
  logic signed [12:0] charge_end;
  logic signed [12:0] search_end;
  logic signed [12:0] discharge_end;
  logic               long_charge;
  logic signed [12:0] count_up, count_down;
  logic signed [12:0] preload_wide;

  assign count_up      = count + 13'sd1;
  assign count_down    = count - 13'sd1;
  assign preload_wide  = {preload_q[11], preload_q};
  assign charge_end    = t1_q ? {2'b00, k_q, 3'b000} : {5'b00000, k_q};
  assign search_end    = t1_q ? 13'sd4095 : 13'sd511;
  assign discharge_end = preload_wide - (t1_q ? 13'sd2048 : 13'sd256);
  assign long_charge   = k_q >= 8'd16;

  // DEM PHASES
  // Each sub-conversion charges for half of the charge, and an odd clock goes to the states in turn.
  logic [PHASE_BITS-1:0] phase_up;
  logic [PHASE_BITS-1:0] settle_length;
  logic [PHASE_BITS-1:0] charge_half;
  logic                  odd_clock;

  assign phase_up      = phase + 1'b1;
  assign settle_length = t1_q ? PHASE_BITS'(SETTLE_LONG) : PHASE_BITS'(SETTLE_CLOCKS);
  assign odd_clock     = charge_end[0] && (rot ? !turn : turn);
  assign charge_half   = PHASE_BITS'(charge_end[12:1]) + PHASE_BITS'(odd_clock);

  // RESULT
  logic        finish;               // conversion ends this clock
  logic        fault;                // time-out or dead source
  logic        skipped;              // ended without a discharge
  logic        counted_none;         // no discharge in the whole conversion
  logic signed [12:0] remaining;
  logic [11:0] result;
  logic        saturated;
  logic        load;                 // sample k, preload and modes
  logic        search_timeout;

  // A dem conversion holds its count through a skipped second hold.
  assign remaining    = !skipped ? count_down : dem_q ? count : preload_wide;
  assign counted_none = skipped && (!dem_q || first_low);

  assign saturated    = remaining < CODE_MIN;
  assign result       = saturated ? 12'h800 : remaining[11:0];

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count_up;
    finish         = 1'b0;
    fault          = 1'b0;
    skipped        = 1'b0;
    load           = 1'b0;
    search_timeout = 1'b0;

    case (state)
      IDLE: begin
        count_next = '0;
        if (start || power_up) begin
          load       = 1'b1;
          state_next = SEARCH_WAIT;
        end
      end

      // The count waits for the settle time, so the search keeps its whole time-out.
      SEARCH_WAIT:
        if (count == search_end)
          search_timeout = 1'b1;
        else if (settle) begin
          count_next = count;
          if (phase_up == settle_length)
            state_next = cmp_q ? SEARCH_DOWN : SEARCH_UP;
        end else if (second)
          state_next = cmp_q ? SEARCH_DOWN : SEARCH_UP;

      SEARCH_UP:
        if (count == search_end)
          search_timeout = 1'b1;
        else if (cmp_q)
          state_next = SEARCH_DOWN;

      SEARCH_DOWN:
        if (!cmp_q)
          state_next = SEARCH_SETTLE;
        else if (count == search_end)
          search_timeout = 1'b1;

      SEARCH_SETTLE:
        if (second) begin
          count_next = '0;
          if (!convert)
            state_next = IDLE;
          else if (dem_q)
            state_next = SWAP;
          else if (k_q == 8'd0)
            state_next = HOLD;
          else
            state_next = CHARGE;
        end

      CHARGE:
        if (dem_q) begin
          count_next = count;
          if (phase_up == charge_half)
            state_next = HOLD;
        end else if (count_up == charge_end)
          state_next = HOLD;

      // The first sub-conversion loads the preload whatever its hold finds, and the second carries the count.
      HOLD: begin
        if (dem_q)
          count_next = count;
        if (second) begin
          if (dem_q && rot) begin
            count_next = preload_wide;
            state_next = cmp_q ? DISCHARGE : SWAP;
          end else if (cmp_q) begin
            state_next = DISCHARGE;
            if (!dem_q)
              count_next = preload_wide;
          end else begin
            finish  = 1'b1;
            skipped = 1'b1;
            fault   = long_charge && (!dem_q || first_low);
          end
        end
      end

      DISCHARGE: begin
        count_next = count_down;
        if (!cmp_q || count_down == discharge_end) begin
          if (dem_q && rot)
            state_next = SWAP;
          else begin
            finish = 1'b1;
            fault  = cmp_q;
          end
        end
      end

      // rot moves one clock after the selects leave sum, and the settle time follows it. A first
      // sub-conversion that timed out ends here, back in state 0.
      SWAP: begin
        count_next = count;
        if (phase == settle_length) begin
          if (!rot && failed) begin
            finish = 1'b1;
            fault  = 1'b1;
          end else
            state_next = charge_half == '0 ? HOLD : CHARGE;
        end
      end

      default:
        state_next = IDLE;
    endcase

    // A search that times out ends the conversion it was started for.
    if (search_timeout) begin
      fault      = 1'b1;
      finish     = convert;
      state_next = IDLE;
    end

    // Back-to-back conversions keep the residue unless a search is owed.
    if (finish) begin
      count_next = '0;
      state_next = IDLE;
      if (start) begin
        load = 1'b1;
        if (fault || saturated || t1_long != t1_q || (counted_none && k_clamped != k_q))
          state_next = SEARCH_WAIT;
        else if (dem)
          state_next = SWAP;
        else if (k_clamped == 8'd0)
          state_next = HOLD;
        else
          state_next = CHARGE;
      end
    end
  end

  // SEQUENCE
  logic test_next;
  logic charging_next;
  logic waiting;
  logic timed;
  logic swapping;

  assign waiting       = (state == SEARCH_WAIT && !settle) || state == SEARCH_SETTLE || state == HOLD;
  assign timed         = state == SWAP || (state == CHARGE && dem_q) || (state == SEARCH_WAIT && settle);
  assign swapping      = state == SWAP && phase == '0;
  assign phase_next    = timed && state_next == state && !finish ? phase_up : '0;

  assign test_next     = load ? test_mode : test_q;
  assign charging_next = state_next == CHARGE || state_next == SEARCH_UP;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_q    <= 1'b0;
      state    <= IDLE;
      second   <= 1'b0;
      count    <= '0;
      power_up <= 1'b1;
      convert  <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      sel_ctat <= 1'b0;
      sel_test <= 1'b0;
      sel_ref  <= 1'b0;
      rot      <= 1'b0;
      phase    <= '0;
      settle   <= 1'b0;
      first_low <= 1'b0;
      failed   <= 1'b0;
      turn     <= 1'b0;
    end else begin
      cmp_q    <= cmp;
      state    <= state_next;
      second   <= waiting && state_next == state && !second;
      count    <= count_next;
      busy     <= state_next != IDLE;
      done     <= finish;
      sel_ctat <= charging_next && !test_next;
      sel_test <= charging_next && test_next;
      sel_ref  <= state_next == SEARCH_DOWN || state_next == DISCHARGE;
      if (state == IDLE)
        power_up <= 1'b0;
      if (load)
        convert <= start;

      // The search wait after reset lasts the settle time only with dem high at its load, so that dem-low
      // conversions keep their timing clock for clock.
      phase    <= phase_next;
      settle   <= load ? power_up && dem : settle && state_next == SEARCH_WAIT;
      if (swapping)
        rot <= !rot;
      if (swapping && !rot && charge_end[0])
        turn <= !turn;
      if (state == HOLD && second && dem_q && rot)
        first_low <= !cmp_q;
      if (state == DISCHARGE && dem_q && rot)
        failed <= cmp_q && count_down == discharge_end;
      else if (finish)
        failed <= 1'b0;
    end

  // LOAD-ONCE REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      k_q       <= '0;
      k_over    <= 1'b0;
      preload_q <= '0;
      t1_q      <= 1'b0;
      test_q    <= 1'b0;
      dem_q     <= 1'b0;
    end else if (load) begin
      k_q       <= k_clamped;
      k_over    <= k_above;
      preload_q <= preload;
      t1_q      <= t1_long;
      test_q    <= test_mode;
      dem_q     <= dem;
    end

  // Every fault reports positive full scale with overrange. The code grows with temperature above
  // the setpoint, so the site's controller reads a fault as far too hot and turns the heater off.
  // A true count beyond the negative end still saturates at -2048 with overrange.
  // overrange is reloaded with each conversion's own status at its done.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code      <= '0;
      k_error   <= 1'b0;
      overrange <= 1'b0;
    end else if (finish) begin
      code      <= fault ? CODE_FAULT : result;
      k_error   <= k_over;
      overrange <= fault || saturated;
    end else if (fault) begin
      code      <= CODE_FAULT;
      overrange <= 1'b1;
    end

endmodule
