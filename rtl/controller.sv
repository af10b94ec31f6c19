// Search, calibration and correction logic of the tupwin window SAR ADC.
module controller #(
  parameter int WAIT_CYCLES  = 32,    // VCMP and bias settling after reset and after power-down
  parameter int TRACK_WORD   = 800,   // DAC word while tracking, low five bits zero
  parameter int FULL_START   = 560,   // centre of the raw space
  parameter int RAW_MAX      = 1119,  // D + 32 r with D = 1023 and r = 3
  parameter int RECAL_PERIOD = 8      // K, a background calibration conversion takes every K-th slot
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  setpoint,
  input  logic        mode,           // 1 = window
  input  logic [2:0]  navg,           // N = 2^navg, values above 4 act as 4
  input  logic        decision,       // 1 = top plate above VCMP, raise the word
  input  logic        pd,             // power-down, taken at a conversion boundary
  input  logic        cal_req,        // a rising edge starts a background recalibration
  input  logic        fallback,       // 1 = full range after a window conversion that set over

  output logic [9:0]  dac,            // a set bit pulls its bottom plate to ground
  output logic [2:0]  rng,            // range capacitors, thermometer
  output logic        track,
  output logic        connect,
  output logic        sel_lo,
  output logic        sel_hi,
  output logic        strobe,

  output logic [9:0]  code,
  output logic        done,
  output logic        cal_done,
  output logic        over,
  output logic        full,           // the code with this done came from a full-range conversion
  output logic [13:0] code_fine,      // 16 (raw - cOS) / (1 + cG), truncated and clamped with code
  output logic [9:0]  window_error,   // signed, 16 (raw - D0) / (1 + cG) in window mode, else 0
  output logic        core_pd         // power-down of the analog core
);

  if (RECAL_PERIOD < 8) begin : recal_period_check
    $error("RECAL_PERIOD must be at least 8");
  end

  localparam int SLOT_BITS = $clog2(RECAL_PERIOD);

  // STEP TABLES
  function automatic logic [8:0] full_step(input logic [3:0] k);
    case (k)
      4'd1:  return 9'd248;
      4'd2:  return 9'd136;
      4'd3:  return 9'd76;
      4'd4:  return 9'd42;
      4'd5:  return 9'd24;
      4'd6:  return 9'd13;
      4'd7:  return 9'd8;
      4'd8:  return 9'd5;
      4'd9:  return 9'd3;
      4'd10: return 9'd2;
      default: return 9'd1;
    endcase
  endfunction

  function automatic logic [8:0] window_step(input logic [3:0] k);
    case (k)
      4'd1: return 9'd11;
      4'd2: return 9'd8;
      4'd3: return 9'd4;
      4'd4: return 9'd2;
      default: return 9'd1;
    endcase
  endfunction

  // Raw word to DAC bits and range thermometer. Only the DAC sees the clamp. Above 1023 every range
  // capacitor in use takes 32 codes off the top five DAC bits, which leaves them all set, so the
  // range bits follow from w[6:5] alone.
  if (RAW_MAX != 1119) begin : raw_max_check
    $error("dac_map assumes three range capacitors of 32 codes above 1023");
  end

  function automatic logic [12:0] dac_map(input logic signed [12:0] word);
    logic [10:0] w;
    if (word < 0)
      w = '0;
    else if (word > RAW_MAX)
      w = 11'(RAW_MAX);
    else
      w = word[10:0];
    if (w[10])
      return {w[6], w[6] | w[5], 1'b1, 5'b11111, w[4:0]};
    else
      return {3'b000, w[9:0]};
  endfunction

  // SEQUENCE STATE
  typedef enum logic [2:0] {WAITING, CONVERTING, DIVIDING, SLEEPING, WAKING} phase_t;

  phase_t             phase;
  logic               calibrating;    // the conversion in progress converts a calibration level
  logic [7:0]         wait_count;
  logic [3:0]         cycle;          // cycle of the conversion in progress
  logic               window;         // mode of the conversion in progress
  logic               conv_mode;      // mode on the pins when the conversion started
  logic [9:0]         conv_setpoint;  // set-point of the last window request
  logic signed [12:0] word;           // search word, unclamped
  logic signed [12:0] start_word;     // D0
  logic               track_rise, track_fall, strobe_enable;
  logic               divide_pending, divide_start;
  logic               conversion_end, conversion_next, result_ready;
  logic               fallback_active, fallback_next;
  logic               result_unseen;  // raw of a normal conversion that no start has looked at yet

  logic [3:0]         last_cycle;
  logic [3:0]         decision_index;
  logic [8:0]         step;
  logic signed [12:0] word_up, word_down;
  logic signed [12:0] raw_next;
  logic               raw_at_edge;
  logic [12:0]        map_up, map_down;   // {rng, dac} for either decision

  assign last_cycle     = window ? 4'd8 : 4'd14;
  assign decision_index = cycle - 4'd2;
  assign step           = window ? window_step(decision_index) : full_step(decision_index);
  assign word_up        = word + 13'(step);
  assign word_down      = word - 13'(step);
  assign map_up         = dac_map(word_up);
  assign map_down       = dac_map(word_down);

  // The decision arrives late in the cycle, so everything that depends on it is computed for both
  // outcomes and selected last
  function automatic logic at_edge(input logic signed [12:0] candidate);
    return (candidate == start_word + 13'(window ? 26 : 558))
        || (candidate == start_word - 13'(window ? 27 : 559));
  endfunction

  // The edge comparators see the word only on the last cycle, so they rest during the search
  logic signed [12:0] end_word;
  assign end_word       = conversion_end ? word : '0;
  assign raw_next       = decision ? end_word : end_word - 13'sd1;
  assign raw_at_edge    = decision ? at_edge(end_word) : at_edge(end_word - 13'sd1);
  assign conversion_end = (phase == CONVERTING) && (cycle == last_cycle);

  // BACKGROUND RECALIBRATION STATE
  logic                 recal_requested;  // a cal_req edge not yet taken
  logic                 recal_active;     // calibration slots or their division still to come
  logic                 recal_dividing;   // all slots converted, the dividers run
  logic                 recal_restart;    // a power-down cut the last one short
  logic [SLOT_BITS-1:0] slot_count;       // normal conversions since the last calibration slot
  logic                 recal_begin, recal_swap, recal_load;

  // CALIBRATION STATE (gated clock)
  logic [2:0]         shift;          // log2 N, taken when calibration starts
  logic [5:0]         cal_count;      // calibration conversions finished
  logic [15:0]        sum_lo, sum_hi;
  logic [17:0]        gain_quotient;
  logic [31:0]        inverse_quotient;
  logic [15:0]        mean_candidate;
  logic [17:0]        gain;           // G in use, 16 fractional bits
  logic [30:0]        gain_inverse;   // 1/G in use, 30 fractional bits
  logic [15:0]        mean_lo;        // m_lo in use, 4 fractional bits
  logic               divide_gain_done, divide_inverse_done, divide_gain_busy, divide_inverse_busy;
  logic               quotients_ready, calibration_finished, load_correction;
  logic               last_calibration, next_low, slot_low, calibration_good;
  logic               calibration_clock_enable, calibration_clock;
  logic               cal_unsummed;   // raw of a calibration conversion waits for its sum
  logic               summed_low;     // that conversion converted VCAL_LO

  assign last_calibration = cal_count == (6'd2 << shift) - 6'd1;
  assign next_low         = (cal_count + 6'd1) < (6'd1 << shift);
  assign slot_low         = cal_count < (6'd1 << shift);
  assign mean_candidate   = sum_lo << (3'd4 - shift);
  assign calibration_good = gain_quotient >= 18'd58982 && gain_quotient <= 18'd78643
                         && $signed({2'b00, mean_candidate}) >= $signed({1'b0, gain_quotient[17:5]}) - 18'sd1536
                         && $signed({2'b00, mean_candidate}) <= $signed({1'b0, gain_quotient[17:5]}) + 18'sd1536;

  assign quotients_ready      = !divide_pending && !divide_start && divide_gain_done && divide_inverse_done;
  assign calibration_finished = phase == DIVIDING && quotients_ready;

  // A finished background calibration replaces the correction on the edge that ends cycle 0, after
  // the code of the conversion before it has been taken and before the next start word is mapped
  assign recal_swap      = phase == CONVERTING && cycle == 4'd0 && recal_dividing && quotients_ready;
  assign recal_load      = recal_swap && calibration_good;
  assign load_correction = (calibration_finished && calibration_good) || recal_load;

  // PORT CLOCK GATE
  // The gate stops every register in power-down. Its enable follows pd and cal_req at once, so the
  // sequence sees pd fall on the next edge, and a cal_req edge while asleep lets one edge through,
  // which records the request.
  logic core_clock_enable, core_clock, sleep_ready, cal_req_last;

  assign sleep_ready       = phase == SLEEPING && !result_ready;
  assign core_clock_enable = !core_pd || !pd || cal_req != cal_req_last || !rst_n;

  sky130_fd_sc_hd__dlclkp_4 u_port_gate (
    .CLK  (clk),
    .GATE (core_clock_enable),
    .GCLK (core_clock)
  );

  // BOUNDARY CLOCK
  // Sequence flags, start word and result registers change only on the first three edges of a
  // conversion, on its last one and when cal_req moves, so their clock stops during the search
  logic boundary_clock_enable, boundary_clock;

  assign boundary_clock_enable = phase != CONVERTING || cycle <= 4'd2 || conversion_end
                              || cal_req != cal_req_last || !rst_n;

  sky130_fd_sc_hd__dlclkp_1 u_boundary_gate (
    .CLK  (core_clock),
    .GATE (boundary_clock_enable),
    .GCLK (boundary_clock)
  );

  // POWER-DOWN AND REQUESTS
  always_ff @(posedge boundary_clock or negedge rst_n) begin
    if (!rst_n) begin
      core_pd         <= 1'b0;
      cal_req_last    <= 1'b0;
      recal_requested <= 1'b0;
    end else begin
      core_pd      <= pd && (core_pd || sleep_ready);
      cal_req_last <= cal_req;
      if (!cal_done || recal_begin)
        recal_requested <= 1'b0;
      else if (cal_req && !cal_req_last && !recal_active)
        recal_requested <= 1'b1;
    end
  end

  // The edge that ends a conversion or a wait also starts the next conversion
  always_comb begin
    case (phase)
      CONVERTING:       conversion_next = conversion_end && !pd && !(calibrating && !cal_done && last_calibration);
      WAITING, WAKING:  conversion_next = !pd && wait_count == 8'(WAIT_CYCLES - 1);
      DIVIDING:         conversion_next = quotients_ready;
      default:          conversion_next = 1'b0;
    endcase
  end

  assign recal_begin = conversion_end && conversion_next && cal_done && !calibrating && !recal_active
                    && (recal_requested || recal_restart);

  // SEQUENCE
  always_ff @(posedge boundary_clock or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= WAITING;
      calibrating    <= 1'b1;
      track_rise     <= 1'b0;
      connect        <= 1'b0;
      strobe_enable  <= 1'b0;
      sel_lo         <= 1'b0;
      sel_hi         <= 1'b0;
      cal_done       <= 1'b0;
      divide_pending <= 1'b0;
      divide_start   <= 1'b0;
      result_ready   <= 1'b0;
      done           <= 1'b0;
      recal_active   <= 1'b0;
      recal_dividing <= 1'b0;
      recal_restart  <= 1'b0;
      slot_count     <= '0;
    end else begin
      divide_pending <= 1'b0;
      divide_start   <= divide_pending;
      result_ready   <= 1'b0;
      track_rise     <= 1'b0;
      done           <= result_ready;

      case (phase)
        WAITING, WAKING: begin
          // A background calibration cut short by a power-down starts again from its first slot
          if (phase == WAKING && recal_active) begin
            recal_active   <= 1'b0;
            recal_dividing <= 1'b0;
            recal_restart  <= 1'b1;
          end
          if (pd) begin
            phase      <= SLEEPING;
            track_rise <= 1'b1;
          end else if (conversion_next) begin
            phase      <= CONVERTING;
            track_rise <= 1'b1;
            if (!cal_done) begin
              calibrating <= 1'b1;
              sel_lo      <= 1'b1;
              sel_hi      <= 1'b0;
            end else begin
              calibrating <= 1'b0;
            end
          end
        end

        CONVERTING: begin
          if (cycle == 4'd2) begin
            connect       <= 1'b1;
            strobe_enable <= 1'b1;
          end

          if (recal_swap) begin
            recal_active   <= 1'b0;
            recal_dividing <= 1'b0;
          end

          if (conversion_end) begin
            // The conversion ends; this edge starts cycle 0 of the next one. The DAC returns to the
            // tracking word at once, while the sample switch waits for the iso switch to open, so top
            // floats back to its held level and never reaches vs or a junction below ground.
            connect       <= 1'b0;
            strobe_enable <= 1'b0;
            result_ready  <= !calibrating;
            sel_lo        <= 1'b0;
            sel_hi        <= 1'b0;

            if (pd) begin
              // A calibration cut short starts again after the wake-up
              phase       <= SLEEPING;
              track_rise  <= 1'b1;
              calibrating <= !cal_done;
            end else if (!cal_done) begin
              if (last_calibration) begin
                phase          <= DIVIDING;
                divide_pending <= 1'b1;
              end else begin
                track_rise <= 1'b1;
                sel_lo     <= next_low;
                sel_hi     <= !next_low;
              end
            end else begin
              track_rise  <= 1'b1;
              calibrating <= 1'b0;
              if (recal_begin) begin
                recal_active  <= 1'b1;
                recal_restart <= 1'b0;
                slot_count    <= '0;
              end else if (recal_active && !recal_dividing) begin
                if (calibrating) begin
                  slot_count <= '0;
                  if (last_calibration) begin
                    recal_dividing <= 1'b1;
                    divide_pending <= 1'b1;
                  end
                end else if (slot_count == SLOT_BITS'(RECAL_PERIOD - 2)) begin
                  calibrating <= 1'b1;
                  sel_lo      <= slot_low;
                  sel_hi      <= !slot_low;
                end else begin
                  slot_count <= slot_count + 1'b1;
                end
              end
            end
          end
        end

        DIVIDING: begin
          if (calibration_finished) begin
            // A calibration out of range repeats, with cal_done low
            phase      <= CONVERTING;
            track_rise <= 1'b1;
            if (calibration_good) begin
              cal_done    <= 1'b1;
              calibrating <= 1'b0;
            end else begin
              calibrating <= 1'b1;
              sel_lo      <= 1'b1;
            end
          end
        end

        SLEEPING: begin
          if (!pd && !result_ready)
            phase <= WAKING;
        end

        default: phase <= WAITING;
      endcase
    end
  end

  // SEARCH (gated clock)
  // The search registers run only while converting. Their gate also gives their branch of the tree
  // the same depth as the others, which keeps hold buffers off the search word.
  logic search_clock_enable, search_clock;

  assign search_clock_enable = phase == CONVERTING || !rst_n;

  sky130_fd_sc_hd__dlclkp_1 u_search_gate (
    .CLK  (core_clock),
    .GATE (search_clock_enable),
    .GCLK (search_clock)
  );

  always_ff @(posedge search_clock or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      word       <= 13'(TRACK_WORD);
      {rng, dac} <= dac_map(13'(TRACK_WORD));
    end else if (cycle == 4'd2) begin
      word       <= start_word;
      {rng, dac} <= dac_map(start_word);
      cycle      <= cycle + 4'd1;
    end else if (cycle > 4'd2 && cycle < last_cycle) begin
      word       <= decision ? word_up : word_down;
      {rng, dac} <= decision ? map_up : map_down;
      cycle      <= cycle + 4'd1;
    end else if (cycle == last_cycle) begin
      word       <= 13'(TRACK_WORD);
      {rng, dac} <= dac_map(13'(TRACK_WORD));
      cycle      <= '0;
    end else begin
      cycle <= cycle + 4'd1;
    end
  end

  // Tracking ends on the falling edge of cycle 2, half a cycle before connect. The analog core
  // tracks through power-down and the wait after it. The boundary clock runs in every cycle where
  // this register can change, so it takes that clock's falling edges.
  always_ff @(negedge boundary_clock or negedge rst_n) begin
    if (!rst_n)
      track_fall <= 1'b0;
    else
      track_fall <= (phase == CONVERTING && cycle <= 4'd1) || phase == SLEEPING || phase == WAKING;
  end

  assign track = track_rise | track_fall;

  // Strobe is the inverted clock, enabled on rising edges so that it cannot glitch. It takes the clock
  // after the port gate, which its enable always follows.
  assign strobe = strobe_enable & ~core_clock;

  // SET-POINT TO D0
  // round(m_lo + G (setpoint - 128)), clamped to the raw space
  logic signed [11:0] setpoint_offset;
  logic signed [31:0] start_product;
  logic signed [31:0] start_sum;
  logic signed [12:0] start_rounded, setpoint_start;

  assign setpoint_offset = $signed({2'b00, conv_setpoint}) - 12'sd128;
  assign start_product   = $signed({1'b0, gain}) * setpoint_offset;
  assign start_sum       = start_product + $signed({4'b0, mean_lo, 12'b0}) + 32'sd32768;
  assign start_rounded   = 13'(start_sum >>> 16);
  assign setpoint_start  = start_rounded < 0 ? '0 : start_rounded > RAW_MAX ? 13'(RAW_MAX) : start_rounded;

  // CORRECTION
  // (16 raw - m_lo) / G is split at D0: the part from m_lo to D0 changes only with the start word,
  // and the part from D0 to raw is a short multiply that also gives the window error.
  // 1/G is truncated, so a product falls short of its exact value by less than |16 raw - m_lo| 2^-30
  // fine steps, at most 17920 2^-30. Adding 2^-15 makes the error positive and keeps it below 1/D, where
  // D = S_hi - S_lo is at most 14745 and the exact value of 16 (128 + (raw - m_lo) / G) is a multiple of
  // 1/D. The floor of the sum is then the floor of the exact value, and code, which rounds it, is
  // round() of the exact value. The window error takes the same bias.
  logic signed [12:0] raw;
  logic               result_edge;    // that search ended at the edge of its reach
  logic               result_window;  // that search was a window conversion
  logic signed [10:0] raw_from_start; // raw - D0, within -559 to 558
  logic signed [17:0] start_offset;   // 16 D0 - m_lo
  logic signed [48:0] start_scaled;   // (16 D0 - m_lo) / G, 34 fractional bits
  logic signed [41:0] step_scaled;    // (raw - D0) / G, 30 fractional bits
  logic signed [41:0] error_sum;      // the same with the bias
  logic signed [49:0] code_sum;
  logic signed [21:0] fine_value;     // floor(16 (128 + (raw - m_lo) / G))
  logic signed [17:0] code_rounded;
  logic               code_clamped;

  assign raw_from_start = 11'(raw - start_word);
  assign start_offset   = $signed({1'b0, start_word, 4'b0}) - $signed({2'b00, mean_lo});
  assign start_scaled   = start_offset * $signed({1'b0, gain_inverse});
  assign step_scaled    = raw_from_start * $signed({1'b0, gain_inverse});
  assign error_sum      = step_scaled + 42'sd2048;
  assign code_sum       = start_scaled + (50'(error_sum) <<< 4) + (50'sd128 <<< 34);
  assign fine_value     = 22'(code_sum >>> 30);
  assign code_rounded   = 18'((fine_value + 22'sd8) >>> 4);
  assign code_clamped   = code_rounded < 0 || code_rounded > 18'sd1023;

  // Fallback leaves full range once a raw code lies within the window's reach of the set-point's D0
  logic signed [12:0] reach_raw, reach_offset;
  logic               raw_in_reach;

  assign reach_raw     = fallback_active ? raw : setpoint_start;
  assign reach_offset  = reach_raw - setpoint_start;
  assign raw_in_reach  = reach_offset >= -13'sd27 && reach_offset <= 13'sd26;
  assign fallback_next = fallback && conv_mode
                      && (result_unseen ? (result_window ? code_clamped || result_edge
                                                         : fallback_active && !raw_in_reach)
                                        : fallback_active);

  // MODE AND FLAGS OF EACH CONVERSION
  always_ff @(posedge boundary_clock or negedge rst_n) begin
    if (!rst_n) begin
      window          <= 1'b0;
      conv_mode       <= 1'b0;
      fallback_active <= 1'b0;
      result_unseen   <= 1'b0;
      cal_unsummed    <= 1'b0;
      summed_low      <= 1'b0;
    end else begin
      cal_unsummed <= conversion_end && calibrating;
      if (conversion_end) begin
        summed_low    <= sel_lo;
        result_unseen <= !calibrating;
      end

      if (conversion_next)
        conv_mode <= mode;

      // The mode of a conversion is settled on the edge that ends its cycle 0, once the code before it
      // is known, and fallback looks at every normal result exactly once, even across a power-down
      if (phase == CONVERTING && cycle == 4'd0) begin
        window          <= !calibrating && conv_mode && !fallback_next;
        fallback_active <= fallback_next;
        result_unseen   <= 1'b0;
      end
    end
  end

  // SET-POINT AND START WORD (gated clock)
  // They are loaded only when they change: a full-range stream keeps the start word at FULL_START and
  // never takes a set-point
  logic start_clock_enable, start_clock;

  assign start_clock_enable = (conversion_next && mode)
                           || (phase == CONVERTING && cycle == 4'd1 && (window || start_word != 13'(FULL_START)))
                           || !rst_n;

  sky130_fd_sc_hd__dlclkp_1 u_start_gate (
    .CLK  (core_clock),
    .GATE (start_clock_enable),
    .GCLK (start_clock)
  );

  always_ff @(posedge start_clock or negedge rst_n) begin
    if (!rst_n) begin
      conv_setpoint <= '0;
      start_word    <= 13'(FULL_START);
    end else begin
      if (conversion_next && mode)
        conv_setpoint <= setpoint;
      if (phase == CONVERTING && cycle == 4'd1)
        start_word <= window ? setpoint_start : 13'(FULL_START);
    end
  end

  // RAW CODE (gated clock)
  // Calibration conversions leave their raw code here too, and it joins the sums one edge later
  logic raw_clock_enable, raw_clock;

  assign raw_clock_enable = conversion_end || !rst_n;

  sky130_fd_sc_hd__dlclkp_1 u_raw_gate (
    .CLK  (core_clock),
    .GATE (raw_clock_enable),
    .GCLK (raw_clock)
  );

  always_ff @(posedge raw_clock or negedge rst_n) begin
    if (!rst_n) begin
      raw           <= '0;
      result_edge   <= 1'b0;
      result_window <= 1'b0;
    end else begin
      raw           <= raw_next;
      result_edge   <= raw_at_edge;
      result_window <= window;
    end
  end

  // OUTPUT CODE (gated clock)
  logic output_clock_enable, output_clock;

  assign output_clock_enable = result_ready || !rst_n;

  sky130_fd_sc_hd__dlclkp_1 u_output_gate (
    .CLK  (core_clock),
    .GATE (output_clock_enable),
    .GCLK (output_clock)
  );

  always_ff @(posedge output_clock or negedge rst_n) begin
    if (!rst_n) begin
      code         <= '0;
      code_fine    <= '0;
      over         <= 1'b0;
      full         <= 1'b0;
      window_error <= '0;
    end else begin
      full         <= !result_window;
      window_error <= result_window ? 10'(error_sum >>> 26) : '0;
      over         <= code_clamped || result_edge;
      if (code_rounded < 0) begin
        code      <= '0;
        code_fine <= '0;
      end else if (code_rounded > 18'sd1023) begin
        code      <= 10'd1023;
        code_fine <= 14'd16368;
      end else begin
        code      <= code_rounded[9:0];
        code_fine <= fine_value < 0 ? '0 : fine_value[13:0];
      end
    end
  end

  // CALIBRATION (gated clock)
  // The calibration registers hold still through normal conversions, so their clock stops. A
  // background calibration wakes it for its own conversions, its division and the swap.
  assign calibration_clock_enable = !rst_n || phase != CONVERTING || !cal_done
                                 || cal_unsummed || recal_begin || divide_pending
                                 || divide_start || divide_gain_busy || divide_inverse_busy || recal_swap;

  sky130_fd_sc_hd__dlclkp_1 u_calibration_gate (
    .CLK  (core_clock),
    .GATE (calibration_clock_enable),
    .GCLK (calibration_clock)
  );

  always_ff @(posedge calibration_clock or negedge rst_n) begin
    if (!rst_n) begin
      shift        <= '0;
      cal_count    <= '0;
      wait_count   <= '0;
      sum_lo       <= '0;
      sum_hi       <= '0;
      gain         <= '0;
      gain_inverse <= '0;
      mean_lo      <= '0;
    end else begin
      if (phase == WAITING || phase == WAKING || recal_begin) begin
        shift     <= (navg > 3'd4) ? 3'd4 : navg;
        cal_count <= '0;
        sum_lo    <= '0;
        sum_hi    <= '0;
      end else if (calibration_finished && !calibration_good) begin
        cal_count <= '0;
        sum_lo    <= '0;
        sum_hi    <= '0;
      end else if (cal_unsummed) begin
        cal_count <= cal_count + 6'd1;
        if (summed_low)
          sum_lo <= sum_lo + 16'(raw);
        else
          sum_hi <= sum_hi + 16'(raw);
      end

      if (phase == SLEEPING)
        wait_count <= '0;
      else if ((phase == WAITING || phase == WAKING) && wait_count != 8'(WAIT_CYCLES - 1))
        wait_count <= wait_count + 8'd1;

      // G, 1/G and m_lo change together, and only after a range check. 1/G lies below 1/0.9, so the
      // quotient's top bit is zero.
      if (load_correction) begin
        gain         <= gain_quotient;
        gain_inverse <= inverse_quotient[30:0];
        mean_lo      <= mean_candidate;
      end
    end
  end

  // G = (S_hi - S_lo) / (768 N) with 16 fractional bits and 1/G = 768 N / (S_hi - S_lo) with 30. The
  // inverse takes two bits a cycle, so it is ready before G and the division keeps its 21 cycles.
  logic [15:0] sum_difference;
  assign sum_difference = sum_hi - sum_lo;

  divider #(.QUOTIENT_BITS(18), .STEP_BITS(1)) u_divide_gain (
    .clk         (calibration_clock),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   ({2'b0, sum_difference, 16'b0}),
    .denominator (16'd768 << shift),
    .quotient    (gain_quotient),
    .busy        (divide_gain_busy),
    .finished    (divide_gain_done)
  );

  divider #(.QUOTIENT_BITS(32), .STEP_BITS(2)) u_divide_inverse (
    .clk         (calibration_clock),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   ((48'd768 << shift) << 30),
    .denominator (sum_difference),
    .quotient    (inverse_quotient),
    .busy        (divide_inverse_busy),
    .finished    (divide_inverse_done)
  );

endmodule

// Restoring division of a numerator whose top 16 bits lie below the denominator, STEP_BITS a cycle
module divider #(
  parameter int QUOTIENT_BITS = 18,
  parameter int STEP_BITS     = 1
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [QUOTIENT_BITS+15:0]  numerator,
  input  logic [15:0]                denominator,
  output logic [QUOTIENT_BITS-1:0]   quotient,
  output logic                       busy,
  output logic                       finished
);

  localparam int STEPS = QUOTIENT_BITS / STEP_BITS;

  if (STEPS * STEP_BITS != QUOTIENT_BITS || STEPS > 31) begin : step_check
    $error("QUOTIENT_BITS must be a multiple of STEP_BITS, in at most 31 steps");
  end

  logic [15:0]              remainder;
  logic [QUOTIENT_BITS-1:0] low_bits;           // numerator bits still to shift in
  logic [4:0]               count;
  logic                     overflow;
  logic [15:0]              remainder_next;
  logic [STEP_BITS-1:0]     bits_next;

  always_comb begin
    logic [16:0] shifted;
    remainder_next = remainder;
    for (int index = 0; index < STEP_BITS; index++) begin
      shifted = {remainder_next, low_bits[QUOTIENT_BITS - 1 - index]};
      bits_next[STEP_BITS - 1 - index] = shifted >= {1'b0, denominator};
      remainder_next = 16'(bits_next[STEP_BITS - 1 - index] ? shifted - {1'b0, denominator} : shifted);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      low_bits  <= '0;
      quotient  <= '0;
      count     <= '0;
      busy      <= 1'b0;
      overflow  <= 1'b0;
      finished  <= 1'b0;
    end else if (start) begin
      remainder <= numerator[QUOTIENT_BITS+:16] < denominator ? numerator[QUOTIENT_BITS+:16] : '0;
      overflow  <= numerator[QUOTIENT_BITS+:16] >= denominator;
      low_bits  <= numerator[QUOTIENT_BITS-1:0];
      quotient  <= '0;
      count     <= 5'(STEPS);
      busy      <= 1'b1;
      finished  <= 1'b0;
    end else if (busy) begin
      remainder <= remainder_next;
      quotient  <= {quotient[QUOTIENT_BITS-STEP_BITS-1:0], bits_next};
      low_bits  <= low_bits << STEP_BITS;
      count     <= count - 5'd1;
      if (count == 5'd1) begin
        busy     <= 1'b0;
        finished <= 1'b1;
        if (overflow) quotient <= '1;
      end
    end
  end

endmodule
