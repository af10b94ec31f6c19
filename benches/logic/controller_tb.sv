// Self-checking testbench of the controller on the real-number model of the analog core.
`timescale 1ns/1ps
module controller_tb;

  localparam real PERIOD        = 31.25;
  localparam real VREF          = 1.2;
  localparam int  WAIT_CYCLES   = 32;
  localparam int  FULL_CYCLES   = 15;
  localparam int  WINDOW_CYCLES = 9;
  localparam int  TRACK_WORD    = 800;
  localparam int  FULL_START    = 560;
  localparam int  RAW_MAX       = 1119;
  localparam int  RECAL_PERIOD  = 8;

  // One cycle arms the dividers, one loads them, 18 give the quotient bits and one the range check
  localparam int  DIVIDE_CYCLES = 21;

  // Window reach in raw codes from the start word, and the margins of the linear raw estimate
  localparam real REACH_UP      = 26.0;
  localparam real REACH_DOWN    = 27.0;
  localparam real INSIDE_MARGIN = 2.0;
  localparam real OVER_INSIDE   = 20.0;   // over must stay low this close to the set-point
  localparam real OVER_MARGIN   = 2.0;

  // Actions taken once a conversion is sampled
  localparam int  ACT_PD        = 1;      // pd rises, so the controller sleeps after this conversion
  localparam int  ACT_CAL_REQ   = 2;      // a cal_req pulse
  localparam int  ACT_SWAP_ON   = 4;      // the core sees sel_lo and sel_hi crossed from now on
  localparam int  ACT_SWAP_OFF  = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       mode = 1'b0;
  logic [9:0] setpoint = 10'd512;
  logic [2:0] navg = 3'd0;
  real        vin = 0.0;

  // BENCH WIRING
  logic       stuck = 1'b0;                // comparator held at stuck_level
  logic       stuck_level = 1'b0;
  logic       swapped = 1'b0;              // the core sees sel_lo and sel_hi crossed
  logic       clock_hold = 1'b0;           // clk stays low
  logic       linear = 1'b0;               // the linear stand-in decides instead of the model
  wire        model_decision, linear_decision, decision;
  wire  [9:0] dac, code;
  wire  [2:0] rng;
  wire        track, connect, sel_lo, sel_hi, strobe, done, cal_done, over;
  wire        core_sel_lo = swapped ? sel_hi : sel_lo;
  wire        core_sel_hi = swapped ? sel_lo : sel_hi;

  assign decision = stuck ? stuck_level : linear ? linear_decision : model_decision;

  logic        pd = 1'b0, cal_req = 1'b0, fallback = 1'b0;
  wire         full, core_pd;
  wire  [13:0] code_fine;
  wire  [9:0]  window_error;

  controller dut (.clk, .rst_n, .setpoint, .mode, .navg, .decision, .dac, .rng, .track, .connect,
                  .sel_lo, .sel_hi, .strobe, .code, .done, .cal_done, .over, .pd, .cal_req, .fallback,
                  .full, .code_fine, .window_error, .core_pd);

  adc_model core (.vin, .dac, .rng, .track, .connect, .sel_lo(core_sel_lo), .sel_hi(core_sel_hi),
                  .strobe, .decision(model_decision));

  linear_core linear_model (.vin, .dac, .rng, .track, .sel_lo(core_sel_lo), .sel_hi(core_sel_hi), .strobe,
                            .decision(linear_decision));

  // STREAMS
  // Conversion k samples stream_inputs[k] and must use the mode and set-point on the pins when
  // conversion k-1 ends (the cal_done edge for the first), so they are changed once k-1 is sampled.
  // Icarus fails on queues inside automatic tasks, so the streams live here.
  bit  stream_modes [$];
  int  stream_setpoints [$];
  real stream_inputs [$];
  bit  stream_fallbacks [$];
  int  stream_actions [$];
  bit  case_fallback = 1'b0;               // fallback of the conversions that add() appends
  bit  expected_windows [$];               // the mode each conversion must use, after fallback
  bit  fallback_state = 1'b0;              // the next conversion falls back to full range

  longint pd_low_edge = 0;                 // first edge with pd low after a power-down

  // Power-down of ACT_PD: cycles with pd high after core_pd rose, optionally with the clock held for
  // hold_ns, and a cal_req pulse while asleep
  int  sleep_cycles = 20;
  real sleep_hold_ns = 0.0;
  bit  sleep_cal_req = 1'b0;

  // Inputs in LSB of the end cases. One lies 4 LSB below 0 V to reach the clamp at 0.
  real ends_low [10]    = '{0.0, 0.3, 1.0, 2.5, 7.0, 15.0, 20.0, 45.0, -4.0, 0.6};
  real ends_high [8]    = '{1024.0, 1023.6, 1023.0, 1022.4, 1015.0, 1003.0, 975.0, 1020.0};
  real reach_offsets [12] = '{0.0, 10.2, -10.2, 19.4, -19.4, 35.0, -35.0, 60.0, -60.0, 200.0, -200.0, 3.3};

  // Window inputs that leave the reach and come back, with a set-point change on the way
  real fallback_inputs [12]   = '{505.0, 560.0, 580.0, 515.0, 498.0, 440.0, 470.0, 495.0, 502.0, 300.0, 610.0, 612.0};
  int  fallback_setpoints [12] = '{500, 500, 500, 500, 500, 500, 500, 500, 500, 500, 600, 600};

  // CLOCK AND CYCLE LIMIT
  // Edge k rises at k periods; outputs are read on the falling edges.
  longint edges = 0;
  longint max_cycles = 100000;

  initial forever begin
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2) clk = !clock_hold;
  end

  // FAILURES
  string case_name = "start";
  int    failures = 0;
  int    checks = 0;
  int    case_failures = 0;
  int    case_checks = 0;
  string failure_lines [$];

  task automatic fail(input string what);
    failures++;
    case_failures++;
    failure_lines.push_back($sformatf("logic_fail case=%s edge=%0d: %s", case_name, edges, what));
  endtask

  task automatic expect_true(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) fail(what);
  endtask

  // Exact-rounding checks of the rounding case count apart from the others
  bit    rounding_case = 1'b0;
  int    rounding_failures = 0;
  int    rounding_checks = 0;
  string rounding_lines [$];

  task automatic expect_rounding(input bit ok, input string what);
    rounding_checks++;
    if (!ok) begin
      rounding_failures++;
      rounding_lines.push_back($sformatf("rounding_fail case=%s edge=%0d: %s", case_name, edges, what));
    end
  endtask

  // CORRECTION RECORDS
  // Sampled before each rising edge: the sums behind every correction that the controller loads, and
  // for every code it takes, the correction in force and the start word of that conversion.
  int     snapshot_lo [$];
  int     snapshot_hi [$];
  int     snapshot_shift [$];
  longint snapshot_edges [$];
  int     result_snapshots [$];
  int     result_starts [$];
  bit     gate_closed = 1'b0;              // port gate closed through the last low phase
  int     core_clock_edges = 0, core_clock_seen = 0;

  always @(posedge clk) begin
    edges++;
    if (edges > max_cycles) begin
      $display("controller_tb: no end after %0d cycles", max_cycles);
      $fatal(1);
    end
    if (rst_n === 1'b1) begin
      if (dut.result_ready === 1'b1) begin
        result_snapshots.push_back(snapshot_lo.size() - 1);
        result_starts.push_back(dut.start_word);
      end
      if (dut.load_correction === 1'b1) begin
        snapshot_lo.push_back(dut.sum_lo);
        snapshot_hi.push_back(dut.sum_hi);
        snapshot_shift.push_back(dut.shift);
        snapshot_edges.push_back(edges);
      end
    end
  end

  always @(posedge dut.core_clock) core_clock_edges++;

  // PROTOCOL MONITORS
  // Records since the last reset release; the stimulus reads these rather than racing the edges.
  longint release_edge = 0;
  longint cal_done_edge = -1;
  int     cal_done_rises = 0;
  int     sample_count = 0;
  bit     pending = 1'b0;                 // a conversion sampled and not yet answered by done
  longint done_edges [$];
  int     done_codes [$];
  int     done_fines [$];
  int     done_errors [$];
  int     done_overs [$];
  int     done_fulls [$];
  int     done_raws [$];
  longint sel_lo_edges [$];
  longint slot_edges [$];                 // every conversion, by its sampling edge
  int     slot_kinds [$];                 // 0 normal, 1 VCAL_LO, 2 VCAL_HI
  int     sample_slots [$];               // slot of each normal conversion
  longint sleep_edges [$];                // core_pd rises
  longint wake_edges [$];                 // core_pd falls
  logic   done_last = 1'b0, cal_done_last = 1'b0, sel_lo_last = 1'b0, core_pd_last = 1'b0;
  logic [9:0] code_last = '0;
  bit     unknown_reported, reset_reported, code_reported, sleep_reported, clock_reported;

  wire [56:0] outputs = {core_pd, full, window_error, code_fine, code, done, cal_done, over, dac, rng, track,
                         connect, sel_lo, sel_hi, strobe};

  always @(negedge track)
    if (rst_n === 1'b1) begin
      slot_edges.push_back(edges);
      slot_kinds.push_back(sel_lo === 1'b1 ? 1 : sel_hi === 1'b1 ? 2 : 0);
      if (sel_lo === 1'b0 && sel_hi === 1'b0) begin
        if (pending)
          fail("a conversion was sampled before the previous one gave its done");
        pending = 1'b1;
        sample_slots.push_back(slot_edges.size() - 1);
        sample_count++;
      end
    end

  always @(negedge clk) begin
    if (rst_n === 1'b0) begin
      if (!reset_reported && !reset_values()) begin
        reset_reported = 1'b1;
        fail($sformatf("outputs left their reset values while rst_n is low: %s", output_text()));
      end
    end else if (rst_n === 1'b1) begin
      if (!unknown_reported && $isunknown(outputs)) begin
        unknown_reported = 1'b1;
        fail($sformatf("unknown output after reset: %s", output_text()));
      end

      if (done === 1'b1 && done_last === 1'b1)
        fail("done high for more than one cycle");
      if (done === 1'b1 && done_last !== 1'b1) begin
        if (cal_done !== 1'b1)
          fail("done while cal_done is low");
        if (!pending)
          fail("done with no conversion sampled since the reset or the previous done");
        pending = 1'b0;
        done_edges.push_back(edges);
        done_codes.push_back(code);
        done_fines.push_back(code_fine);
        done_errors.push_back($signed(window_error));
        done_overs.push_back(over);
        done_fulls.push_back(full);
        done_raws.push_back(dut.raw);
      end
      if (cal_done !== 1'b1 && code !== code_last && !code_reported) begin
        code_reported = 1'b1;
        fail($sformatf("code moved from %0d to %0d before cal_done", code_last, code));
      end

      if (cal_done === 1'b1 && cal_done_last !== 1'b1) begin
        cal_done_rises++;
        cal_done_edge = edges;
        if (cal_done_rises > 1)
          fail("cal_done rose a second time without a reset");
      end
      if (cal_done !== 1'b1 && cal_done_last === 1'b1)
        fail("cal_done fell without a reset");

      if (sel_lo === 1'b1 && sel_lo_last !== 1'b1)
        sel_lo_edges.push_back(edges);

      // Power-down: the tracking state on every output to the core, no done, and no core clock
      if (core_pd === 1'b1 && core_pd_last !== 1'b1)
        sleep_edges.push_back(edges);
      if (core_pd === 1'b0 && core_pd_last === 1'b1)
        wake_edges.push_back(edges);
      if (core_pd === 1'b1 && !sleep_reported
          && !(track === 1'b1 && connect === 1'b0 && sel_lo === 1'b0 && sel_hi === 1'b0 && strobe === 1'b0
               && dac === 10'(TRACK_WORD) && rng === 3'b000 && done === 1'b0)) begin
        sleep_reported = 1'b1;
        fail($sformatf("outputs left the tracking state in power-down: %s", output_text()));
      end
      if (gate_closed && core_clock_edges != core_clock_seen && !clock_reported) begin
        clock_reported = 1'b1;
        fail("the core clock ran with core_pd and pd high");
      end
    end
    gate_closed = core_pd === 1'b1 && pd === 1'b1 && cal_req === dut.cal_req_last;
    core_clock_seen = core_clock_edges;
    done_last = done;
    cal_done_last = cal_done;
    sel_lo_last = sel_lo;
    core_pd_last = core_pd;
    code_last = code;
  end

  function automatic bit reset_values();
    return code === 10'd0 && done === 1'b0 && cal_done === 1'b0 && over === 1'b0
        && dac === 10'(TRACK_WORD) && rng === 3'b000 && track === 1'b0 && connect === 1'b0
        && sel_lo === 1'b0 && sel_hi === 1'b0 && strobe === 1'b0 && code_fine === 14'd0
        && window_error === 10'd0 && full === 1'b0 && core_pd === 1'b0;
  endfunction

  function automatic string output_text();
    return $sformatf("code=%0d done=%b cal_done=%b over=%b dac=%0d rng=%b track=%b connect=%b sel_lo=%b sel_hi=%b strobe=%b code_fine=%0d window_error=%0d full=%b core_pd=%b",
                     code, done, cal_done, over, dac, rng, track, connect, sel_lo, sel_hi, strobe,
                     code_fine, $signed(window_error), full, core_pd);
  endfunction

  // RESET
  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #1;
    expect_true(reset_values(), $sformatf("outputs not at their reset values 1 ns after rst_n fell %s: %s",
                                          where, output_text()));
  endtask

  // rst_n rises a quarter period after an edge; the records start again
  task automatic release_reset();
    pending = 1'b0;
    cal_done_edge = -1;
    cal_done_rises = 0;
    sample_count = 0;
    done_edges.delete();
    done_codes.delete();
    done_fines.delete();
    done_errors.delete();
    done_overs.delete();
    done_fulls.delete();
    done_raws.delete();
    sel_lo_edges.delete();
    slot_edges.delete();
    slot_kinds.delete();
    sample_slots.delete();
    sleep_edges.delete();
    wake_edges.delete();
    snapshot_lo.delete();
    snapshot_hi.delete();
    snapshot_shift.delete();
    snapshot_edges.delete();
    result_snapshots.delete();
    result_starts.delete();
    expected_windows.delete();
    fallback_state = 1'b0;
    unknown_reported = 1'b0;
    code_reported = 1'b0;
    sleep_reported = 1'b0;
    clock_reported = 1'b0;
    @(posedge clk);
    #(PERIOD / 4);
    release_edge = edges;
    rst_n = 1'b1;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // CASES
  task automatic begin_case(input string name);
    if (rst_n !== 1'b0) begin
      @(posedge clk);
      #(PERIOD / 3);
      assert_reset("between cases");
    end
    case_name = name;
    case_failures = 0;
    case_checks = 0;
    reset_reported = 1'b0;
    stuck = 1'b0;
    linear = 1'b0;
    rounding_case = 1'b0;
    swapped = 1'b0;
    navg = 3'd0;
    pd = 1'b0;
    cal_req = 1'b0;
    fallback = 1'b0;
    case_fallback = 1'b0;
    sleep_cycles = 20;
    sleep_hold_ns = 0.0;
    sleep_cal_req = 1'b0;
    stream_modes.delete();
    stream_setpoints.delete();
    stream_inputs.delete();
    stream_fallbacks.delete();
    stream_actions.delete();
    wait_cycles(4);
  endtask

  task automatic end_case();
    check_slots();
    $display("logic_case %s checks=%0d failures=%0d conversions=%0d", case_name, case_checks, case_failures,
             done_edges.size());
  endtask

  // CALIBRATION
  function automatic int calibration_cycles();
    int count;
    count = 1 << ((navg > 3'd4) ? 4 : navg);
    return WAIT_CYCLES + 2 * count * FULL_CYCLES + DIVIDE_CYCLES;
  endfunction

  task automatic wait_calibration(output bit passed);
    longint expected;
    expected = release_edge + calibration_cycles();
    while (cal_done_rises == 0 && edges < expected + 40) @(posedge clk);
    passed = cal_done_rises > 0;
    expect_true(passed, $sformatf("no cal_done within %0d cycles of the release, navg %0d",
                                  expected + 40 - release_edge, navg));
    expect_true(sel_lo_edges.size() > 0 && sel_lo_edges[0] == release_edge + WAIT_CYCLES,
                $sformatf("calibration did not start %0d cycles after the release", WAIT_CYCLES));
    if (passed)
      expect_true(cal_done_edge == expected,
                  $sformatf("cal_done %0d cycles after the release, expected %0d at navg %0d",
                            cal_done_edge - release_edge, expected - release_edge, navg));
  endtask

  // A failed calibration must keep cal_done low and start again: sel_lo rises once a round
  task automatic expect_repeating(input int rounds, input string cause);
    longint round_cycles;
    round_cycles = calibration_cycles() - WAIT_CYCLES;
    wait_cycles(WAIT_CYCLES + rounds * round_cycles + 8);
    expect_true(cal_done_rises == 0, $sformatf("cal_done rose with %s", cause));
    expect_true(done_edges.size() == 0, $sformatf("done with %s", cause));
    expect_true(sel_lo_edges.size() >= rounds + 1,
                $sformatf("calibration did not repeat with %s: sel_lo rose %0d times in %0d rounds",
                          cause, sel_lo_edges.size(), rounds));
    for (int index = 1; index < sel_lo_edges.size(); index++)
      expect_true(sel_lo_edges[index] - sel_lo_edges[index - 1] == round_cycles,
                  $sformatf("calibration round %0d took %0d cycles with %s, expected %0d", index,
                            sel_lo_edges[index] - sel_lo_edges[index - 1], cause, round_cycles));
  endtask

  task automatic add(input bit window, input int setpoint_code, input real input_lsb, input int actions = 0);
    stream_modes.push_back(window);
    stream_setpoints.push_back(setpoint_code);
    stream_inputs.push_back(input_lsb);
    stream_fallbacks.push_back(case_fallback);
    stream_actions.push_back(actions);
  endtask

  task automatic first_pins();
    mode = stream_modes[0];
    setpoint = 10'(stream_setpoints[0]);
    fallback = stream_fallbacks[0];
    vin = stream_inputs[0] * VREF / 1024.0;
  endtask

  // POWER-DOWN OF A STREAM
  // pd rose once conversion index was sampled. Its done must come first, then core_pd one cycle later.
  task automatic sleep_and_wake(input int index);
    int  waited;
    longint rise;
    waited = 0;
    while (sleep_edges.size() == 0 || sleep_edges[sleep_edges.size() - 1] < done_edges[index]) begin
      if (waited++ > 8) break;
      @(negedge clk);
    end
    if (sleep_edges.size() == 0 || sleep_edges[sleep_edges.size() - 1] < done_edges[index]) begin
      fail($sformatf("core_pd did not rise after conversion %0d", index));
      pd = 1'b0;
      return;
    end
    rise = sleep_edges[sleep_edges.size() - 1];
    expect_true(rise == done_edges[index] + 1,
                $sformatf("core_pd rose %0d cycles after the done of conversion %0d, expected 1",
                          rise - done_edges[index], index));
    wait_cycles(sleep_cycles / 2);
    if (sleep_cal_req) begin
      #(PERIOD / 4) cal_req = 1'b1;
      wait_cycles(2);
      #(PERIOD / 4) cal_req = 1'b0;
    end
    if (sleep_hold_ns > 0.0) begin
      @(negedge clk);
      clock_hold = 1'b1;
      #(sleep_hold_ns);
      expect_true(core_pd === 1'b1 && track === 1'b1 && strobe === 1'b0 && done === 1'b0,
                  $sformatf("outputs moved with the clock held: %s", output_text()));
      clock_hold = 1'b0;
    end
    wait_cycles(sleep_cycles - sleep_cycles / 2);
    #(PERIOD / 4) pd = 1'b0;
    pd_low_edge = edges + 1;
    waited = 0;
    while (core_pd !== 1'b0 && waited++ < 4) @(negedge clk);
    expect_true(wake_edges.size() > 0 && wake_edges[wake_edges.size() - 1] == pd_low_edge,
                $sformatf("core_pd did not fall on the first edge with pd low after conversion %0d", index));
  endtask

  task automatic run_stream();
    int waited, limit;
    limit = 3 * FULL_CYCLES + WAIT_CYCLES + 8;
    for (int index = 0; index < stream_inputs.size(); index++) begin
      waited = 0;
      while (sample_count < index + 1 && waited < limit) begin
        @(posedge clk);
        waited++;
      end
      if (sample_count < index + 1) begin
        fail($sformatf("conversion %0d was never sampled", index));
        return;
      end
      #(PERIOD / 4);
      if (index + 1 < stream_inputs.size()) begin
        mode = stream_modes[index + 1];
        setpoint = 10'(stream_setpoints[index + 1]);
        fallback = stream_fallbacks[index + 1];
        vin = stream_inputs[index + 1] * VREF / 1024.0;
      end
      if (stream_actions[index] & ACT_CAL_REQ) cal_req = 1'b1;
      if (stream_actions[index] & ACT_SWAP_ON) swapped = 1'b1;
      if (stream_actions[index] & ACT_SWAP_OFF) swapped = 1'b0;
      if (stream_actions[index] & ACT_PD) pd = 1'b1;
      waited = 0;
      while (done_edges.size() < index + 1 && waited < 2 * FULL_CYCLES) begin
        @(posedge clk);
        waited++;
      end
      if (done_edges.size() < index + 1) begin
        fail($sformatf("conversion %0d gave no done", index));
        return;
      end
      #(PERIOD / 4) cal_req = 1'b0;
      check_conversion(index);
      if (stream_actions[index] & ACT_PD) sleep_and_wake(index);
    end
  endtask

  task automatic calibrate_and_run();
    bit passed;
    first_pins();
    release_reset();
    wait_calibration(passed);
    if (passed) run_stream();
  endtask

  // CORRECTION ARITHMETIC
  // The controller's start-word arithmetic in integers, from the sums of one loaded correction: G
  // truncated to 16 fractional bits as its divider gives it, m_lo with 4 fractional bits.
  task automatic correction_of(input int snapshot, output longint gain_q, output longint mean_q,
                               output real gain_r, output real mean_r);
    longint low, high, difference;
    int     bits;
    low = snapshot_lo[snapshot];
    high = snapshot_hi[snapshot];
    bits = snapshot_shift[snapshot];
    difference = (high - low) & 64'hffff;
    gain_q = (difference << 16) / (768 << bits);
    if (gain_q > 262143) gain_q = 262143;
    mean_q = (low << (4 - bits)) & 64'hffff;
    gain_r = (high - low) / (768.0 * (1 << bits));
    mean_r = low / real'(1 << bits);
  endtask

  // D0 of a set-point: round(m_lo + G (setpoint - 128)), clamped to the raw space
  function automatic int start_of(input longint gain_q, input longint mean_q, input int setpoint_code);
    longint value;
    value = (gain_q * (setpoint_code - 128) + mean_q * 4096 + 32768) >>> 16;
    if (value < 0) value = 0;
    if (value > RAW_MAX) value = RAW_MAX;
    return int'(value);
  endfunction

  // EXACT OUTPUTS
  // From the sums of one loaded correction alone, in integers. With D = S_hi - S_lo and
  // y = 128 D + 768 (N raw - S_lo): code = round(y / D) with halves up, code_fine = floor(16 y / D) and
  // window_error = floor(16 768 N (raw - D0) / D), clamped as the pins are.
  function automatic longint floor_divide(input longint numerator, input longint denominator);
    longint quotient;
    quotient = numerator / denominator;
    if (numerator % denominator != 0 && ((numerator < 0) != (denominator < 0))) quotient--;
    return quotient;
  endfunction

  task automatic exact_outputs(input int snapshot, input int raw_value, input int start_value, input bit window,
                               output int code_exact, output int fine_exact, output int error_exact,
                               output bit clamped);
    longint low, high, count, difference, scaled, rounded, fine;
    low = snapshot_lo[snapshot];
    high = snapshot_hi[snapshot];
    count = 1 << snapshot_shift[snapshot];
    difference = (high - low) & 64'hffff;
    scaled = 128 * difference + 768 * (count * raw_value - low);
    rounded = floor_divide(2 * scaled + difference, 2 * difference);
    fine = floor_divide(16 * scaled, difference);
    clamped = rounded < 0 || rounded > 1023;
    code_exact = rounded < 0 ? 0 : rounded > 1023 ? 1023 : int'(rounded);
    fine_exact = rounded < 0 ? 0 : rounded > 1023 ? 16368 : fine < 0 ? 0 : int'(fine);
    error_exact = window ? int'(floor_divide(16 * 768 * count * (raw_value - start_value), difference)) : 0;
  endtask

  // CODE CHECKS
  // (a) The start word bit for bit against the controller's arithmetic above, and over from the clamp
  //     and the edge of the search's reach.
  // (b) code, code_fine and window_error against their exact values from the sums of the correction in
  //     force when the code was taken. The rounding case counts these checks in its own row.
  // (c) |code - VIN 1024 / VREF| <= 2 for inputs in 0 to VREF inside the search's reach.
  // over must be high beyond the reach or when the code is clamped, and low well inside the reach.
  // full must give the mode that the conversion had to use, after fallback.
  task automatic check_conversion(input int index);
    bit     window, requested, next_fallback;
    int     setpoint_code, code_value, fine_value, error_value, raw_value, lengths, snapshot;
    int     start_expected, start_value, code_expected, fine_expected, error_expected, next_start;
    longint gain_q, mean_q;
    real    input_lsb, gain_value, mean_value, exact, start, distance;
    bit     over_value, over_expected, clamped, clamp_border, outside, inside_reach, well_inside, at_edge;
    bit     outputs_exact;
    string  outputs_text;
    longint latency;
    string  label, mode_name;

    if (expected_windows.size() == 0) expected_windows.push_back(stream_modes[0]);
    window = expected_windows[index];
    requested = stream_modes[index];
    setpoint_code = stream_setpoints[index];
    input_lsb = stream_inputs[index];
    code_value = done_codes[index];
    fine_value = done_fines[index];
    error_value = done_errors[index];
    over_value = done_overs[index];
    raw_value = done_raws[index];
    mode_name = window ? "window" : requested ? "full range after fallback" : "full range";
    label = $sformatf("conversion %0d (%s, set-point %0d, input %0.3f LSB)", index, mode_name,
                      setpoint_code, input_lsb);

    if (index >= result_snapshots.size() || result_snapshots[index] < 0) begin
      fail($sformatf("%s: no correction loaded before its code", label));
      return;
    end
    snapshot = result_snapshots[index];
    start_value = result_starts[index];
    correction_of(snapshot, gain_q, mean_q, gain_value, mean_value);

    // Mode and latency: done comes length - 1 cycles after the sampling edge
    expect_true(done_fulls[index] == !window, $sformatf("%s: full %0d", label, done_fulls[index]));
    lengths = window ? WINDOW_CYCLES : FULL_CYCLES;
    latency = done_edges[index] - slot_edges[sample_slots[index]];
    expect_true(latency == lengths - 1, $sformatf("%s: done %0d cycles after sampling, expected %0d", label,
                                                  latency, lengths - 1));

    // (a) start word and over
    start_expected = window ? start_of(gain_q, mean_q, setpoint_code) : FULL_START;
    expect_true(start_value == start_expected, $sformatf("%s: start word %0d, expected %0d", label,
                                                         start_value, start_expected));
    exact_outputs(snapshot, raw_value, start_value, window, code_expected, fine_expected, error_expected, clamped);
    at_edge = raw_value == start_value + (window ? 26 : 558) || raw_value == start_value - (window ? 27 : 559);
    over_expected = clamped || at_edge;
    expect_true(over_value == over_expected, $sformatf("%s: over %0d, expected %0d from raw %0d, D0 %0d", label,
                                                       over_value, over_expected, raw_value, start_value));

    // (b) exact outputs
    outputs_exact = code_value == code_expected && fine_value == fine_expected && error_value == error_expected;
    outputs_text = $sformatf("%s: code %0d fine %0d window_error %0d, exactly %0d %0d %0d from raw %0d, D0 %0d, S_lo %0d, S_hi %0d, N %0d",
                             label, code_value, fine_value, error_value, code_expected, fine_expected,
                             error_expected, raw_value, start_value, snapshot_lo[snapshot], snapshot_hi[snapshot],
                             1 << snapshot_shift[snapshot]);
    if (rounding_case)
      expect_rounding(outputs_exact, outputs_text);
    else
      expect_true(outputs_exact, outputs_text);
    if (window && raw_value == start_value)
      expect_true(error_value == 0, $sformatf("%s: window_error %0d at raw = D0", label, error_value));
    exact = 128.0 + (raw_value - mean_value) / gain_value;

    // (c) Reach of the search, from the linear raw estimate of the input and of the set-point
    start = mean_value + gain_value * (setpoint_code - 128.0);
    if (start < 0.0) start = 0.0;
    if (start > 1119.0) start = 1119.0;
    distance = mean_value + gain_value * (input_lsb - 128.0) - start;
    inside_reach = !window || (distance <= REACH_UP - INSIDE_MARGIN && distance >= -REACH_DOWN + INSIDE_MARGIN);
    well_inside = !window || (distance <= OVER_INSIDE && distance >= -OVER_INSIDE);
    outside = window && (distance > REACH_UP + OVER_MARGIN || distance < -REACH_DOWN - OVER_MARGIN);

    if (inside_reach && input_lsb >= 0.0 && input_lsb <= 1024.0)
      expect_true(code_value - input_lsb <= 2.0 && input_lsb - code_value <= 2.0,
                  $sformatf("%s: code %0d is %0.3f LSB from the input", label, code_value, code_value - input_lsb));

    clamp_border = (exact > -0.51 && exact < -0.49) || (exact > 1023.49 && exact < 1023.51);
    if (exact < -0.5 || exact >= 1023.5 || outside)
      expect_true(over_value, $sformatf("%s: over low, code %0d%s", label, code_value,
                                        outside ? " beyond the reach" : " clamped"));
    else if (well_inside && !clamp_border)
      expect_true(!over_value, $sformatf("%s: over high, raw %0d is %0.1f raw codes from the start word",
                                         label, raw_value, raw_value - start));

    // Mode of the next conversion: fallback after a window code with over, until a full-range raw
    // code lies within -27 to +26 of the next set-point's D0
    if (index + 1 < stream_inputs.size() && expected_windows.size() == index + 1) begin
      next_start = start_of(gain_q, mean_q, stream_setpoints[index + 1]);
      next_fallback = stream_fallbacks[index + 1] && stream_modes[index + 1]
                   && (window ? over_expected
                              : fallback_state && !(raw_value - next_start >= -27 && raw_value - next_start <= 26));
      fallback_state = next_fallback;
      expected_windows.push_back(stream_modes[index + 1] && !next_fallback);
    end
  endtask

  // SLOT CHECKS
  // Background calibration slots that a case expects: the conversion during which the request was
  // taken, and how many slots follow
  int recal_firsts [$];
  int recal_counts [$];
  int loads_expected = -1;                 // loads after cal_done, -1 = not checked

  task automatic expect_recal(input int conversion, input int count);
    recal_firsts.push_back(conversion);
    recal_counts.push_back(count);
  endtask

  // Every slot after cal_done follows the one before it by that one's length, or starts 32 cycles
  // after a wake-up, and each expected recalibration converts VCAL_LO N times and then VCAL_HI N times,
  // one slot in every RECAL_PERIOD from the K-th after the conversion that took the request.
  task automatic check_slots();
    int  conversion_of [$];
    int  listed [$];
    int  first, count, half, slot, kind, normal, calibration_slots, wake, last_end;
    longint expected_edge, gap;
    bit  found;
    for (int index = 0; index < slot_edges.size(); index++) conversion_of.push_back(-1);
    foreach (sample_slots[index]) conversion_of[sample_slots[index]] = index;

    for (int index = 0; index + 1 < slot_edges.size(); index++) begin
      if (cal_done_edge < 0 || slot_edges[index] < cal_done_edge) continue;
      if (conversion_of[index] >= expected_windows.size() && slot_kinds[index] == 0) continue;
      gap = slot_kinds[index] != 0 ? FULL_CYCLES
          : expected_windows[conversion_of[index]] ? WINDOW_CYCLES : FULL_CYCLES;
      expected_edge = slot_edges[index] + gap;
      foreach (wake_edges[wake])
        if (wake_edges[wake] > slot_edges[index] && wake_edges[wake] < slot_edges[index + 1])
          expected_edge = wake_edges[wake] + WAIT_CYCLES + 2;
      expect_true(slot_edges[index + 1] == expected_edge,
                  $sformatf("slot %0d sampled at edge %0d, expected %0d", index + 1, slot_edges[index + 1],
                            expected_edge));
    end

    calibration_slots = 0;
    for (int index = 0; index < slot_edges.size(); index++)
      if (slot_kinds[index] != 0 && cal_done_edge >= 0 && slot_edges[index] > cal_done_edge)
        calibration_slots++;
    count = 0;
    foreach (recal_firsts[recal]) begin
      half = 1 << ((navg > 3'd4) ? 4 : navg);
      if (recal_firsts[recal] >= sample_slots.size()) begin
        fail($sformatf("recalibration %0d: conversion %0d was never sampled", recal, recal_firsts[recal]));
        continue;
      end
      first = sample_slots[recal_firsts[recal]];
      for (int step = 1; step <= recal_counts[recal]; step++) begin
        slot = first + step * RECAL_PERIOD;
        kind = step <= half ? 1 : 2;
        expect_true(slot < slot_kinds.size() && slot_kinds[slot] == kind,
                    $sformatf("recalibration %0d: slot %0d is not a %s calibration slot", recal, slot,
                              kind == 1 ? "VCAL_LO" : "VCAL_HI"));
        count++;
      end
    end
    if (recal_firsts.size() > 0 || loads_expected >= 0)
      expect_true(calibration_slots == count, $sformatf("%0d background calibration slots, expected %0d",
                                                        calibration_slots, count));
    if (loads_expected >= 0)
      expect_true(snapshot_lo.size() == loads_expected + 1,
                  $sformatf("%0d corrections loaded after cal_done, expected %0d", snapshot_lo.size() - 1,
                            loads_expected));
    recal_firsts.delete();
    recal_counts.delete();
    loads_expected = -1;
  endtask

  // The swap of a finished background calibration: on the first edge that ends cycle 0 of a conversion
  // once the dividers are done, 21 cycles after the last calibration slot ended
  task automatic expect_swap_after(input int slot);
    longint ready, expected;
    ready = slot_edges[slot] - 2 + FULL_CYCLES + DIVIDE_CYCLES;
    expected = -1;
    foreach (slot_edges[index])
      if (expected < 0 && slot_edges[index] - 1 >= ready) expected = slot_edges[index] - 1;
    expect_true(snapshot_edges.size() > 1 && snapshot_edges[snapshot_edges.size() - 1] == expected,
                $sformatf("the recalibration after slot %0d loaded at edge %0d, expected %0d", slot,
                          snapshot_edges.size() > 1 ? snapshot_edges[snapshot_edges.size() - 1] : -1,
                          expected));
  endtask
  // RUN
  initial begin
    bit passed;
    void'($value$plusargs("max_cycles=%d", max_cycles));
    #1 rst_n = 1'b0;

    // Averaging: navg above 4 must act as 4
    for (int value = 0; value < 8; value++) begin
      begin_case($sformatf("navg_%0d", value));
      navg = 3'(value);
      add(1, 512, 505.25);
      add(1, 512, 519.5);
      add(0, 512, 100.3);
      add(0, 512, 900.7);
      add(1, 64, 70.1);
      add(1, 960, 951.8);
      calibrate_and_run();
      end_case();
    end

    // Design review R5: a comparator stuck at either level and swapped calibration levels
    begin_case("stuck_low");
    stuck = 1'b1;
    stuck_level = 1'b0;
    release_reset();
    expect_repeating(3, "the comparator stuck at 0");
    end_case();

    begin_case("stuck_high");
    stuck = 1'b1;
    stuck_level = 1'b1;
    release_reset();
    expect_repeating(3, "the comparator stuck at 1");
    end_case();

    begin_case("swapped_levels");
    navg = 3'd1;
    swapped = 1'b1;
    release_reset();
    expect_repeating(2, "the calibration levels swapped");
    end_case();

    // Set-points at the ends, inputs at and near the ends of the range
    begin_case("setpoint_0");
    navg = 3'd2;
    foreach (ends_low[index]) add(1, 0, ends_low[index]);
    calibrate_and_run();
    end_case();

    begin_case("setpoint_1023");
    navg = 3'd2;
    foreach (ends_high[index]) add(1, 1023, ends_high[index]);
    calibrate_and_run();
    end_case();

    // Reach of the window search
    begin_case("window_reach");
    navg = 3'd1;
    foreach (reach_offsets[index]) add(1, 512, 512.0 + reach_offsets[index]);
    calibrate_and_run();
    end_case();

    // Steady window stream at one set-point
    begin_case("window_stream");
    navg = 3'd2;
    for (real level = 281.0; level <= 319.0; level += 0.37) add(1, 300, level);
    calibrate_and_run();
    end_case();

    // Mode and set-point changed between conversions
    begin_case("mode_change");
    navg = 3'd0;
    add(1, 640, 633.2);
    add(1, 640, 648.9);
    add(0, 640, 211.6);
    add(0, 640, 1000.4);
    add(1, 640, 640.5);
    add(0, 640, 17.3);
    add(1, 640, 625.0);
    add(1, 640, 655.0);
    add(0, 640, 640.0);
    calibrate_and_run();
    end_case();

    begin_case("setpoint_change");
    navg = 3'd0;
    add(1, 200, 205.4);
    add(1, 800, 791.2);
    add(1, 350, 357.7);
    add(1, 420, 411.0);
    add(1, 900, 900.0);
    add(1, 100, 93.6);
    add(1, 700, 707.3);
    calibrate_and_run();
    end_case();

    // Reset during calibration: outputs return at once and calibration starts again
    begin_case("reset_in_calibration");
    navg = 3'd3;
    add(1, 512, 509.6);
    add(0, 512, 333.3);
    add(1, 256, 250.0);
    first_pins();
    release_reset();
    wait_cycles(WAIT_CYCLES + 100);
    #(PERIOD / 3);
    assert_reset("during calibration");
    wait_cycles(3);
    first_pins();
    release_reset();
    wait_calibration(passed);
    if (passed) run_stream();
    end_case();

    // Reset in the middle of a conversion, then while done is high: no stale done after release
    begin_case("reset_in_conversion");
    navg = 3'd0;
    add(1, 512, 515.5);
    add(0, 512, 700.2);
    add(1, 512, 498.4);
    calibrate_and_run();
    wait_cycles(5);
    #(PERIOD / 3);
    assert_reset("during a conversion");
    wait_cycles(3);
    first_pins();
    release_reset();
    wait_calibration(passed);
    if (passed) run_stream();
    end_case();

    begin_case("reset_in_done");
    navg = 3'd0;
    add(0, 512, 400.0);
    add(0, 512, 401.0);
    calibrate_and_run();
    for (int waited = 0; done !== 1'b1 && waited < 2 * FULL_CYCLES; waited++) @(negedge clk);
    expect_true(done === 1'b1, "no done to reset into");
    #(PERIOD / 8);
    assert_reset("while done is high");
    wait_cycles(3);
    first_pins();
    release_reset();
    wait_calibration(passed);
    if (passed) run_stream();
    end_case();

    // Full-range stream over 0 to 1.2 V in half-LSB steps
    begin_case("full_stream");
    navg = 3'd2;
    for (int step = 0; step <= 2048; step++) add(0, 512, step * 0.5);
    calibrate_and_run();
    end_case();

    // CORRECTION ROUNDING
    // The linear core gives S_lo = 640 and S_hi = 3800 at N = 4, so an exact value is
    // 128 + 384 (raw - 160) / 395. Its raw codes are those whose exact value lies within 0.02 LSB of a
    // half-integer, or whose exact code_fine lies within 0.01 of an integer, each converted in full range
    // and then in a window whose set-point lies up to 18 codes away.
    begin_case("rounding");
    navg = 3'd2;
    linear = 1'b1;
    rounding_case = 1'b1;
    linear_model.gain = 3160.0 / 3072.0;
    linear_model.offset = 160.5 - 128.0 * linear_model.gain;
    begin
      int  remainder, fine_remainder, picked, setpoint_code;
      int  setpoint_steps [4] = '{-18, -6, 6, 18};
      real exact;
      picked = 0;
      for (int raw = 0; raw <= RAW_MAX; raw++) begin
        remainder = ((384 * (raw - 160)) % 395 + 395) % 395;
        fine_remainder = ((6144 * (raw - 160)) % 395 + 395) % 395;
        exact = 128.0 + 384.0 * (raw - 160) / 395.0;
        if (exact < 0.0 || exact > 1023.0) continue;
        if ((2 * remainder - 395 <= 15 && 395 - 2 * remainder <= 15) || fine_remainder <= 3 || fine_remainder >= 392) begin
          setpoint_code = $rtoi($floor(exact + 0.5)) + setpoint_steps[picked % 4];
          if (setpoint_code < 0) setpoint_code = 0;
          if (setpoint_code > 1023) setpoint_code = 1023;
          add(0, setpoint_code, exact);
          add(1, setpoint_code, exact);
          picked++;
        end
      end
    end
    calibrate_and_run();
    expect_true(snapshot_lo.size() > 0 && snapshot_lo[0] == 640 && snapshot_hi[0] == 3800,
                "the linear core did not give S_lo = 640 and S_hi = 3800");
    end_case();

    // POWER-DOWN
    // pd rises once a conversion is sampled; that conversion ends with its done, the controller sleeps
    // and, 32 cycles after pd falls, converts again with the same correction
    begin_case("pd_window_stream");
    navg = 3'd1;
    for (int index = 0; index < 12; index++) add(1, 400, 388.0 + 2.1 * index, index == 4 ? ACT_PD : 0);
    loads_expected = 0;
    calibrate_and_run();
    end_case();

    begin_case("pd_full_stream");
    navg = 3'd0;
    sleep_cycles = 50;
    for (int index = 0; index < 10; index++) add(0, 512, 30.0 + 97.3 * index, index == 3 || index == 7 ? ACT_PD : 0);
    loads_expected = 0;
    calibrate_and_run();
    end_case();

    begin_case("pd_long_clock_held");
    navg = 3'd0;
    sleep_cycles = 400;
    sleep_hold_ns = 20000.0;
    for (int index = 0; index < 6; index++) add(index % 2, 700, 690.0 + 3.3 * index, index == 2 ? ACT_PD : 0);
    loads_expected = 0;
    calibrate_and_run();
    end_case();

    begin_case("pd_wake_timing");
    navg = 3'd0;
    sleep_cycles = 1;
    for (int index = 0; index < 9; index++) add(index > 4, 256, 250.0 + 1.7 * index,
                                               index == 1 || index == 2 || index == 5 ? ACT_PD : 0);
    loads_expected = 0;
    calibrate_and_run();
    end_case();

    // Calibration starts again after a power-down that cut it short
    begin_case("pd_in_calibration");
    navg = 3'd2;
    add(1, 512, 509.6);
    add(0, 512, 333.3);
    add(1, 256, 250.0);
    first_pins();
    release_reset();
    wait_cycles(WAIT_CYCLES + 3 * FULL_CYCLES + 4);
    #(PERIOD / 4) pd = 1'b1;
    for (int waited = 0; core_pd !== 1'b1 && waited < 2 * FULL_CYCLES; waited++) @(negedge clk);
    expect_true(core_pd === 1'b1 && sleep_edges.size() == 1
                && sleep_edges[0] == release_edge + WAIT_CYCLES + 4 * FULL_CYCLES + 1,
                "core_pd did not rise one cycle after the fourth calibration conversion");
    wait_cycles(30);
    #(PERIOD / 4) pd = 1'b0;
    pd_low_edge = edges + 1;
    while (cal_done_rises == 0 && edges < pd_low_edge + calibration_cycles() + 40) @(posedge clk);
    expect_true(cal_done_rises == 1 && cal_done_edge == pd_low_edge + calibration_cycles(),
                $sformatf("cal_done %0d cycles after the wake-up, expected %0d", cal_done_edge - pd_low_edge,
                          calibration_cycles()));
    expect_true(sel_lo_edges.size() == 2 && sel_lo_edges[1] == pd_low_edge + WAIT_CYCLES,
                "calibration did not start again 32 cycles after the wake-up");
    if (cal_done_rises == 1) run_stream();
    end_case();

    // pd high when reset is released: the controller sleeps before it calibrates
    begin_case("pd_at_release");
    navg = 3'd0;
    add(1, 600, 604.4);
    add(0, 600, 77.7);
    first_pins();
    pd = 1'b1;
    release_reset();
    wait_cycles(40);
    expect_true(core_pd === 1'b1 && sel_lo_edges.size() == 0, "no power-down before calibration");
    #(PERIOD / 4) pd = 1'b0;
    pd_low_edge = edges + 1;
    while (cal_done_rises == 0 && edges < pd_low_edge + calibration_cycles() + 40) @(posedge clk);
    expect_true(cal_done_rises == 1 && cal_done_edge == pd_low_edge + calibration_cycles(),
                $sformatf("cal_done %0d cycles after the wake-up, expected %0d", cal_done_edge - pd_low_edge,
                          calibration_cycles()));
    if (cal_done_rises == 1) run_stream();
    end_case();

    // BACKGROUND CALIBRATION
    // The start-up calibration runs at N = 1 and the background one at another N, so that the two
    // corrections differ and every code shows which one it used
    begin_case("recal_window_stream");
    navg = 3'd0;
    for (int index = 0; index < 78; index++)
      add(1, 300 + 40 * (index / 20), 290.0 + 40 * (index / 20) + 0.77 * (index % 20), index == 3 ? ACT_CAL_REQ : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd2;
    if (passed) run_stream();
    expect_recal(3, 8);
    expect_swap_after(sample_slots[3] + 8 * RECAL_PERIOD);
    loads_expected = 1;
    end_case();

    begin_case("recal_full_stream");
    navg = 3'd1;
    for (int index = 0; index < 28; index++) add(0, 512, 13.0 + 37.1 * index, index == 1 ? ACT_CAL_REQ : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd0;
    if (passed) run_stream();
    expect_recal(1, 2);
    expect_swap_after(sample_slots[1] + 2 * RECAL_PERIOD);
    loads_expected = 1;
    end_case();

    // A request while asleep is kept, and the calibration begins at the end of the first conversion
    // after the wake-up
    begin_case("recal_in_pd");
    navg = 3'd0;
    sleep_cal_req = 1'b1;
    for (int index = 0; index < 40; index++) add(index % 3 == 0, 800, 790.0 + 0.5 * index, index == 2 ? ACT_PD : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd1;
    if (passed) run_stream();
    expect_recal(3, 4);
    loads_expected = 1;
    end_case();

    // A power-down during a background calibration discards its sums, and it starts again after the
    // wake-up as if requested during the first conversion
    begin_case("pd_in_recalibration");
    navg = 3'd0;
    for (int index = 0; index < 50; index++)
      add(index % 4 != 0, 450, 440.0 + 0.61 * index, index == 2 ? ACT_CAL_REQ : index == 12 ? ACT_PD : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd1;
    if (passed) run_stream();
    expect_recal(2, 1);
    expect_recal(13, 4);
    expect_swap_after(sample_slots[13] + 4 * RECAL_PERIOD);
    loads_expected = 1;
    end_case();

    // A second edge during a recalibration is ignored; one after it starts another
    begin_case("recal_twice");
    navg = 3'd0;
    for (int index = 0; index < 70; index++)
      add(index % 2, 150, 141.0 + 1.3 * (index % 13), index == 1 || index == 5 || index == 34 ? ACT_CAL_REQ : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd1;
    if (passed) run_stream();
    expect_recal(1, 4);
    expect_recal(34, 4);
    loads_expected = 2;
    end_case();

    // Calibration levels crossed during one recalibration: its sums fail the range check, the old
    // correction stays, and the next request succeeds
    begin_case("recal_rejected");
    navg = 3'd0;
    for (int index = 0; index < 70; index++)
      add(index % 3 != 1, 900, 890.0 + 0.31 * index,
          index == 1 ? ACT_CAL_REQ | ACT_SWAP_ON : index == 34 ? ACT_SWAP_OFF | ACT_CAL_REQ : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    navg = 3'd1;
    if (passed) run_stream();
    expect_recal(1, 4);
    expect_recal(34, 4);
    loads_expected = 1;
    end_case();

    // FALLBACK
    // Window inputs beyond the reach with fallback on: full range until the raw code comes back within
    // reach of the next set-point's D0, then window again; fallback off at the end
    begin_case("fallback_on");
    navg = 3'd1;
    case_fallback = 1'b1;
    foreach (fallback_inputs[index]) add(1, fallback_setpoints[index], fallback_inputs[index]);
    case_fallback = 1'b0;
    add(1, 500, 560.0);
    add(1, 500, 505.0);
    calibrate_and_run();
    end_case();

    begin_case("fallback_off");
    navg = 3'd1;
    foreach (fallback_inputs[index]) add(1, fallback_setpoints[index], fallback_inputs[index]);
    calibrate_and_run();
    end_case();

    // Fallback with a power-down while it holds full range and a recalibration across it
    begin_case("fallback_pd_recal");
    navg = 3'd0;
    case_fallback = 1'b1;
    for (int index = 0; index < 36; index++)
      add(1, 620, (index % 9 == 2) ? 700.0 : (index % 9 == 3) ? 540.0 : 615.0 + 0.7 * (index % 9),
          index == 3 ? ACT_PD : index == 5 ? ACT_CAL_REQ : 0);
    first_pins();
    release_reset();
    wait_calibration(passed);
    if (passed) run_stream();
    expect_recal(5, 2);
    loads_expected = 1;
    end_case();

    foreach (failure_lines[index]) $display("%s", failure_lines[index]);
    foreach (rounding_lines[index]) $display("%s", rounding_lines[index]);
    $display("controller_tb checks=%0d cycles=%0d rounding_checks=%0d", checks, edges, rounding_checks);
    $display("rounding_failures=%0d", rounding_failures);
    $display("logic_failures=%0d", failures);
    $finish;
  end

endmodule
