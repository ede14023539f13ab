// Training sequencer of the read slice, on the word clock.
// It powers the lane up at idle exit and runs offset calibration, delay centring and the
// rotation search when asked. Calibration ties the pad to vref, clocks the windows from the
// local clock and votes from CAL_WAIT word clocks after cal rises, once vref has settled.
// Delay centring takes the lowest run of error-free dwells within CENTRE_TOLERANCE codes of
// the widest, and every dwell and loop has a time-out and a failure flag.
module train_seq #(
  parameter int SETTLE_WORDS = 8,
  parameter int VOTE_WORDS = 8,
  parameter int DWELL_WORDS = 8,
  parameter int HOLD_CLOCKS = 4,
  // runs one UI apart differ by a code or two from quantisation, and 4 codes are
  // 3.1 ps at tt and 4.2 ps at ss, a small share of the eye
  parameter int CENTRE_TOLERANCE = 4
) (
  input  logic        clock,
  input  logic        reset_n,

  // control
  input  logic        idle,
  input  logic        train_request,
  input  logic        calibrate_request,
  input  logic [7:0]  bias_wait,
  input  logic [7:0]  cal_wait,
  input  logic [7:0]  dwell_timeout,
  input  logic [7:0]  loop_timeout,
  input  logic [7:0]  delay_stored,

  // received words
  input  logic        word_valid,
  input  logic [15:0] raw_word,
  input  logic        checked,
  input  logic        word_error,

  // lane control
  output logic        bias_enable,
  output logic        divider_reset,
  output logic        cal,
  output logic        local_clock,
  output logic        self_sync,
  output logic        running,

  // codes under trial
  output logic        trim_active,
  output logic [3:0]  trim_sign,
  output logic [19:0] trim_code,
  output logic        delay_active,
  output logic [7:0]  delay_code,
  output logic        rotation_active,
  output logic [3:0]  rotation,

  // results
  output logic        trim_store,
  output logic        delay_store,
  output logic        rotation_store,
  output logic [3:0]  path_fail,
  output logic        offset_timeout,
  output logic        delay_fail,
  output logic        delay_timeout,
  output logic        rotation_fail,
  output logic        rotation_timeout,
  output logic        busy,
  output logic        done,
  output logic [7:0]  wake_words,
  output logic        wake_valid
);

  typedef enum logic [3:0] {
    OFF, WAKE, HOLD, RUN,
    CAL_MEASURE, CAL_DECIDE,
    DELAY_MEASURE, DELAY_DECIDE, DELAY_CENTRE,
    ROTATION_MEASURE, ROTATION_DECIDE
  } state_type;

  localparam int VOTE_BITS = 4 * VOTE_WORDS;

  state_type   state;
  state_type   after_hold;
  logic        train_pending;
  logic        calibrate_pending;
  logic        full_training;
  logic [7:0]  wait_count;
  logic [7:0]  cal_clock;
  logic [7:0]  dwell_clock;
  logic [15:0] loop_clock;
  logic [5:0]  words_seen;
  logic [5:0]  good_words;
  logic [23:0] ones;
  logic [2:0]  step;
  logic [3:0]  polarity;
  logic [3:0]  saturated;
  logic        dwell_good;
  logic        dwell_timed_out;
  logic [8:0]  run_length;
  logic [7:0]  run_start;
  logic [8:0]  best_length;
  logic [7:0]  best_start;
  // earlier runs 1 to CENTRE_TOLERANCE codes shorter than the widest
  logic [CENTRE_TOLERANCE-1:0]       near_valid;
  logic [CENTRE_TOLERANCE-1:0][7:0]  near_start;
  logic        wake_counting;

  logic        measuring;
  logic        settled;
  logic        dwell_passed;
  logic        dwell_failed;
  logic        dwell_expired;
  logic        loop_expired;
  logic        votes_complete;
  logic        vote_open;
  logic        vote;
  logic [3:0]  majority;
  logic [23:0] ones_next;
  logic [8:0]  run_length_next;
  logic [7:0]  run_start_next;
  logic [8:0]  best_length_next;
  logic [7:0]  best_start_next;
  logic        widest_grows;
  logic        widest_is_current;
  logic [7:0]  centre_start;
  logic [8:0]  centre_length;
  logic [4:0]  tested_bit;
  logic [19:0] code_kept;

  assign measuring = (state == CAL_MEASURE) || (state == DELAY_MEASURE) ||
                     (state == ROTATION_MEASURE);
  assign settled       = words_seen >= SETTLE_WORDS;
  assign dwell_passed  = settled && checked && !word_error && (good_words == DWELL_WORDS - 1);
  assign dwell_failed  = settled && checked && word_error;
  assign dwell_expired = dwell_clock == dwell_timeout;
  assign loop_expired  = loop_clock >= {loop_timeout, 8'h00};
  assign votes_complete = words_seen == SETTLE_WORDS + VOTE_WORDS;
  // a word taken at this edge is cal_clock + 1 word clocks after cal rose
  assign vote_open = !cal || {1'b0, cal_clock} + 9'd1 >= {1'b0, cal_wait};
  assign vote      = state == CAL_MEASURE && word_valid && settled && !votes_complete &&
                     vote_open;

  // votes of each path from the unrotated word, bits k, k+4, k+8 and k+12
  always_comb
    for (int k = 0; k < 4; k++) begin
      ones_next[6*k +: 6] = ones[6*k +: 6];
      if (vote)
        ones_next[6*k +: 6] = ones[6*k +: 6] + {5'd0, raw_word[k]} + {5'd0, raw_word[k + 4]} +
                              {5'd0, raw_word[k + 8]} + {5'd0, raw_word[k + 12]};
    end

  always_comb
    for (int k = 0; k < 4; k++)
      majority[k] = ones[6*k +: 6] > VOTE_BITS / 2;

  // code bits kept after a vote, cleared where the trim overshot
  assign tested_bit = 5'b10000 >> (step - 3'd1);
  always_comb
    for (int k = 0; k < 4; k++)
      code_kept[5*k +: 5] = (majority[k] != polarity[k]) ? trim_code[5*k +: 5] & ~tested_bit
                                                         : trim_code[5*k +: 5];

  assign run_length_next  = dwell_good ? run_length + 9'd1 : 9'd0;
  assign run_start_next   = (dwell_good && run_length == 9'd0) ? delay_code : run_start;
  assign widest_grows      = run_length_next > best_length;
  assign best_length_next = widest_grows ? run_length_next : best_length;
  assign best_start_next  = widest_grows ? run_start_next : best_start;
  assign widest_is_current = run_length != 9'd0 && run_start == best_start;

  // Slot k holds the run k + 1 codes shorter than the widest that is longer than every
  // run before it. Only such a run can be the lowest within the tolerance, and as the
  // widest grows a code at a time, each one moves up a slot until it drops out.
  always_comb begin
    centre_start  = best_start;
    centre_length = best_length;
    for (int k = 0; k < CENTRE_TOLERANCE; k++)
      if (near_valid[k]) begin
        centre_start  = near_start[k];
        centre_length = best_length - 9'(k + 1);
      end
  end

  assign bias_enable = state != OFF;
  assign running     = state == RUN;
  assign self_sync   = (state == DELAY_MEASURE) || (state == DELAY_DECIDE);
  assign trim_active = cal;
  assign local_clock = cal;

  // calibration over: delay centring follows in a full training, else the burst restarts
  task automatic end_calibration();
    divider_reset <= 1'b1;
    state         <= HOLD;
    if (full_training) begin
      after_hold      <= DELAY_MEASURE;
      delay_code      <= 8'd0;
      delay_active    <= 1'b1;
      run_length      <= '0;
      best_length     <= '0;
      near_valid      <= '0;
      dwell_timed_out <= 1'b0;
    end else begin
      after_hold <= RUN;
      busy       <= 1'b0;
      done       <= 1'b1;
    end
  endtask

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state             <= OFF;
      after_hold        <= RUN;
      train_pending     <= 1'b0;
      calibrate_pending <= 1'b0;
      full_training     <= 1'b0;
      wait_count        <= '0;
      cal_clock         <= '0;
      dwell_clock       <= '0;
      loop_clock        <= '0;
      words_seen        <= '0;
      good_words        <= '0;
      ones              <= '0;
      step              <= '0;
      polarity          <= '0;
      saturated         <= '0;
      dwell_good        <= 1'b0;
      dwell_timed_out   <= 1'b0;
      run_length        <= '0;
      run_start         <= '0;
      best_length       <= '0;
      best_start        <= '0;
      near_valid        <= '0;
      near_start        <= '0;
      divider_reset     <= 1'b1;
      cal               <= 1'b0;
      trim_sign         <= '0;
      trim_code         <= '0;
      delay_active      <= 1'b0;
      delay_code        <= '0;
      rotation_active   <= 1'b0;
      rotation          <= '0;
      trim_store        <= 1'b0;
      delay_store       <= 1'b0;
      rotation_store    <= 1'b0;
      path_fail         <= '0;
      offset_timeout    <= 1'b0;
      delay_fail        <= 1'b0;
      delay_timeout     <= 1'b0;
      rotation_fail     <= 1'b0;
      rotation_timeout  <= 1'b0;
      busy              <= 1'b0;
      done              <= 1'b0;
      wake_counting     <= 1'b0;
      wake_words        <= '0;
      wake_valid        <= 1'b0;
    end else begin
      trim_store     <= 1'b0;
      delay_store    <= 1'b0;
      rotation_store <= 1'b0;

      // requests wait for the run state
      if (train_request)
        train_pending <= 1'b1;
      if (calibrate_request)
        calibrate_pending <= 1'b1;

      // word clocks since cal rose, saturating
      if (!cal)
        cal_clock <= '0;
      else if (cal_clock != 8'hFF)
        cal_clock <= cal_clock + 8'd1;

      // dwell counters run only while measuring, and a dwell's time starts with its votes
      if (measuring) begin
        if (vote_open)
          dwell_clock <= dwell_clock + 8'd1;
        if (word_valid && !votes_complete && (!settled || vote_open))
          words_seen <= words_seen + 6'd1;
        if (settled && checked && !word_error)
          good_words <= good_words + 6'd1;
        ones <= ones_next;
      end else begin
        dwell_clock <= '0;
        words_seen  <= '0;
        good_words  <= '0;
        ones        <= '0;
      end

      if (state != OFF && state != WAKE && state != HOLD && state != RUN)
        loop_clock <= loop_clock + 16'd1;
      else
        loop_clock <= '0;

      // wake count, idle exit to the first error-free word
      if (wake_counting) begin
        if (running && checked && !word_error) begin
          wake_counting <= 1'b0;
          wake_valid    <= 1'b1;
        end else if (wake_words != 8'hFF)
          wake_words <= wake_words + 8'd1;
      end

      case (state)
        OFF: begin
          divider_reset   <= 1'b1;
          cal             <= 1'b0;
          delay_active    <= 1'b0;
          rotation_active <= 1'b0;
          busy            <= 1'b0;
          wait_count      <= '0;
          if (!idle) begin
            state         <= WAKE;
            wake_counting <= 1'b1;
            wake_words    <= 8'd1;
            wake_valid    <= 1'b0;
          end
        end

        // bias settling, then the dividers are released in the static preamble
        WAKE: begin
          wait_count <= wait_count + 8'd1;
          if (wait_count + 8'd1 >= bias_wait) begin
            divider_reset <= 1'b0;
            wait_count    <= '0;
            state         <= RUN;
          end
        end

        // cal and the clock select change only while the dividers are held
        HOLD: begin
          divider_reset <= 1'b1;
          cal           <= after_hold == CAL_MEASURE;
          wait_count    <= wait_count + 8'd1;
          if (wait_count == 8'(HOLD_CLOCKS)) begin
            divider_reset <= 1'b0;
            wait_count    <= '0;
            state         <= after_hold;
          end
        end

        RUN: begin
          if (train_pending || calibrate_pending) begin
            full_training     <= train_pending;
            train_pending     <= 1'b0;
            calibrate_pending <= 1'b0;
            busy              <= 1'b1;
            done              <= 1'b0;
            path_fail         <= '0;
            offset_timeout    <= 1'b0;
            if (train_pending) begin
              delay_fail       <= 1'b0;
              delay_timeout    <= 1'b0;
              rotation_fail    <= 1'b0;
              rotation_timeout <= 1'b0;
            end
            divider_reset <= 1'b1;
            trim_sign     <= '0;
            trim_code     <= '0;
            step          <= '0;
            state         <= HOLD;
            after_hold    <= CAL_MEASURE;
          end
        end

        CAL_MEASURE: begin
          if (votes_complete)
            state <= CAL_DECIDE;
          else if (dwell_expired || loop_expired) begin
            path_fail      <= 4'hF;
            offset_timeout <= 1'b1;
            end_calibration();
          end
        end

        // sign first, then code bits 4 to 0, then a second look at the next code up
        CAL_DECIDE: begin
          if (step == 3'd0) begin
            polarity  <= majority;
            trim_sign <= majority;
            for (int k = 0; k < 4; k++)
              trim_code[5*k +: 5] <= 5'b10000;
          end else if (step < 3'd5)
            for (int k = 0; k < 4; k++)
              trim_code[5*k +: 5] <= code_kept[5*k +: 5] | (tested_bit >> 1);
          else if (step == 3'd5)
            for (int k = 0; k < 4; k++) begin
              saturated[k] <= code_kept[5*k +: 5] == 5'd31;
              trim_code[5*k +: 5] <= code_kept[5*k +: 5] == 5'd31 ? 5'd31
                                                                   : code_kept[5*k +: 5] + 5'd1;
            end
          else
            for (int k = 0; k < 4; k++)
              if (!saturated[k] && majority[k] != polarity[k])
                trim_code[5*k +: 5] <= trim_code[5*k +: 5] - 5'd1;
          if (step != 3'd6) begin
            step  <= step + 3'd1;
            state <= CAL_MEASURE;
          end else begin
            for (int k = 0; k < 4; k++)
              path_fail[k] <= saturated[k] ||
                              (trim_code[5*k +: 5] == 5'd31 && majority[k] == polarity[k]);
            trim_store <= 1'b1;
            end_calibration();
          end
        end

        DELAY_MEASURE: begin
          if (dwell_passed || dwell_failed || dwell_expired || loop_expired) begin
            dwell_good <= dwell_passed;
            if (!dwell_passed && !dwell_failed)
              dwell_timed_out <= 1'b1;
            state <= DELAY_DECIDE;
          end
        end

        // widest run of passing codes, the first of equals, and the runs just shorter
        DELAY_DECIDE: begin
          run_length  <= run_length_next;
          run_start   <= run_start_next;
          best_length <= best_length_next;
          best_start  <= best_start_next;
          if (widest_grows) begin
            near_valid[0] <= !widest_is_current && best_length != 9'd0;
            near_start[0] <= best_start;
            for (int k = 1; k < CENTRE_TOLERANCE; k++) begin
              near_valid[k] <= near_valid[k - 1];
              near_start[k] <= near_start[k - 1];
            end
          end
          if (delay_code == 8'hFF || loop_expired) begin
            state           <= DELAY_CENTRE;
            delay_timeout   <= dwell_timed_out || loop_expired;
            delay_fail      <= loop_expired || best_length_next == 9'd0;
          end else begin
            delay_code <= delay_code + 8'd1;
            state      <= DELAY_MEASURE;
          end
        end

        // lowest run within the tolerance of the widest
        DELAY_CENTRE: begin
          rotation        <= '0;
          rotation_active <= 1'b1;
          state           <= ROTATION_MEASURE;
          loop_clock      <= '0;
          dwell_timed_out <= 1'b0;
          delay_code      <= delay_fail ? delay_stored
                                        : centre_start + 8'((centre_length - 9'd1) >> 1);
        end

        ROTATION_MEASURE: begin
          if (dwell_passed || dwell_failed || dwell_expired || loop_expired) begin
            dwell_good <= dwell_passed;
            if (!dwell_passed && !dwell_failed)
              dwell_timed_out <= 1'b1;
            state <= ROTATION_DECIDE;
          end
        end

        ROTATION_DECIDE: begin
          if (dwell_good || rotation == 4'hF || loop_expired) begin
            rotation_fail    <= !dwell_good;
            rotation_timeout <= !dwell_good && (dwell_timed_out || loop_expired);
            rotation_store   <= dwell_good;
            delay_store      <= dwell_good && !delay_fail;
            delay_active     <= 1'b0;
            rotation_active  <= 1'b0;
            busy             <= 1'b0;
            done             <= 1'b1;
            state            <= RUN;
          end else begin
            rotation <= rotation + 4'd1;
            state    <= ROTATION_MEASURE;
          end
        end

        default: state <= OFF;
      endcase

      // idle wins over everything
      if (idle) begin
        state             <= OFF;
        divider_reset     <= 1'b1;
        wake_counting     <= 1'b0;
        train_pending     <= 1'b0;
        calibrate_pending <= 1'b0;
      end
    end

endmodule
