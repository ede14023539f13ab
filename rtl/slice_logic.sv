// Read slice logic: deserialiser, FIFO, PRBS checker, training sequencer and registers.
// rx_data arrives with ck_rd2 and ck_rd4 from the demux, and everything past the FIFO runs
// on the 800 MHz word clock. While training runs, its codes under trial drive the lane in
// place of the stored ones.
module slice_logic #(
  parameter int PREAMBLE_WORDS = 2
) (
  input  logic        clock,
  input  logic        reset_n,

  // register bus
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,

  // from the demux
  input  logic [7:0]  rx_data,
  input  logic        ck_rd2,
  input  logic        ck_rd4,

  // to the lane
  output logic        bias_enable,
  output logic        strobe_enable,
  output logic        divider_reset,
  output logic        cal,
  output logic        local_clock,
  output logic        half,
  output logic [7:0]  delay_code,
  output logic [3:0]  trim_sign,
  output logic [19:0] trim_code,
  output logic [7:0]  segment,

  // checker results
  output logic        word_checked,
  output logic        word_error
);

  logic [1:0]  reset_sync;
  logic        word_reset_n;

  logic        idle;
  logic        train_request;
  logic        calibrate_request;
  logic        cal_set;
  logic        local_clock_set;
  logic [7:0]  bias_wait;
  logic [7:0]  cal_wait;
  logic [7:0]  dwell_timeout;
  logic [7:0]  loop_timeout;
  logic [3:0]  stored_trim_sign;
  logic [19:0] stored_trim_code;
  logic [7:0]  stored_delay_code;
  logic [3:0]  stored_rotation;

  logic        calibrating;
  logic        calibrating_clock;
  logic        self_sync;
  logic        running;
  logic        trim_active;
  logic [3:0]  trial_trim_sign;
  logic [19:0] trial_trim_code;
  logic        delay_active;
  logic [7:0]  trial_delay_code;
  logic        rotation_active;
  logic [3:0]  trial_rotation;
  logic        trim_store;
  logic        delay_store;
  logic        rotation_store;
  logic [3:0]  path_fail;
  logic        offset_timeout;
  logic        delay_fail;
  logic        delay_timeout;
  logic        rotation_fail;
  logic        rotation_timeout;
  logic        busy;
  logic        done;
  logic [7:0]  wake_words;
  logic        wake_valid;

  logic [3:0]  rotation;
  logic        deser_write;
  logic [15:0] deser_raw;
  logic [15:0] deser_previous;
  logic        word_valid;
  logic [15:0] raw_word;
  logic [15:0] previous_word;
  logic [15:0] aligned_word;
  logic        pattern_active;
  logic [15:0] pattern;
  logic [4:0]  error_bits;

  // reset: asynchronous assertion, synchronous release
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign word_reset_n = reset_sync[1];

  assign strobe_enable = bias_enable;
  // the sequencer's calibration, or software's for bring-up
  assign cal           = calibrating || cal_set;
  assign local_clock   = calibrating_clock || local_clock_set;
  assign trim_sign     = trim_active ? trial_trim_sign : stored_trim_sign;
  assign trim_code     = trim_active ? trial_trim_code : stored_trim_code;
  assign delay_code    = delay_active ? trial_delay_code : stored_delay_code;
  assign rotation      = rotation_active ? trial_rotation : stored_rotation;

  slice_regs registers (
    .clock              (clock),
    .reset_n            (word_reset_n),
    .write              (reg_write),
    .address            (reg_address),
    .write_data         (reg_write_data),
    .read_data          (reg_read_data),
    .idle               (idle),
    .half               (half),
    .train_request      (train_request),
    .calibrate_request  (calibrate_request),
    .cal_set            (cal_set),
    .local_clock_set    (local_clock_set),
    .bias_wait          (bias_wait),
    .cal_wait           (cal_wait),
    .dwell_timeout      (dwell_timeout),
    .loop_timeout       (loop_timeout),
    .segment            (segment),
    .trim_sign          (stored_trim_sign),
    .trim_code          (stored_trim_code),
    .delay_code         (stored_delay_code),
    .rotation           (stored_rotation),
    .trim_store         (trim_store),
    .trained_trim_sign  (trial_trim_sign),
    .trained_trim_code  (trial_trim_code),
    .delay_store        (delay_store),
    .trained_delay_code (trial_delay_code),
    .rotation_store     (rotation_store),
    .trained_rotation   (trial_rotation),
    .path_fail          (path_fail),
    .offset_timeout     (offset_timeout),
    .delay_fail         (delay_fail),
    .delay_timeout      (delay_timeout),
    .rotation_fail      (rotation_fail),
    .rotation_timeout   (rotation_timeout),
    .busy               (busy),
    .done               (done),
    .running            (running),
    .wake_words         (wake_words),
    .wake_valid         (wake_valid),
    .checked            (word_checked),
    .error_bits         (error_bits)
  );

  train_seq sequencer (
    .clock             (clock),
    .reset_n           (word_reset_n),
    .idle              (idle),
    .train_request     (train_request),
    .calibrate_request (calibrate_request),
    .bias_wait         (bias_wait),
    .cal_wait          (cal_wait),
    .dwell_timeout     (dwell_timeout),
    .loop_timeout      (loop_timeout),
    .delay_stored      (stored_delay_code),
    .word_valid        (word_valid),
    .raw_word          (raw_word),
    .checked           (word_checked),
    .word_error        (word_error),
    .bias_enable       (bias_enable),
    .divider_reset     (divider_reset),
    .cal               (calibrating),
    .local_clock       (calibrating_clock),
    .self_sync         (self_sync),
    .running           (running),
    .trim_active       (trim_active),
    .trim_sign         (trial_trim_sign),
    .trim_code         (trial_trim_code),
    .delay_active      (delay_active),
    .delay_code        (trial_delay_code),
    .rotation_active   (rotation_active),
    .rotation          (trial_rotation),
    .trim_store        (trim_store),
    .delay_store       (delay_store),
    .rotation_store    (rotation_store),
    .path_fail         (path_fail),
    .offset_timeout    (offset_timeout),
    .delay_fail        (delay_fail),
    .delay_timeout     (delay_timeout),
    .rotation_fail     (rotation_fail),
    .rotation_timeout  (rotation_timeout),
    .busy              (busy),
    .done              (done),
    .wake_words        (wake_words),
    .wake_valid        (wake_valid)
  );

  rx_deser deserialiser (
    .ck_rd2        (ck_rd2),
    .ck_rd4        (ck_rd4),
    .reset         (divider_reset),
    .rx_data       (rx_data),
    .word_write    (deser_write),
    .raw_word      (deser_raw),
    .previous_word (deser_previous)
  );

  rx_fifo #(.WIDTH(32)) fifo (
    .write_clock (ck_rd4),
    .write_reset (divider_reset),
    .write       (deser_write),
    .write_data  ({deser_previous, deser_raw}),
    .clock       (clock),
    .reset_n     (word_reset_n),
    .flush       (divider_reset),
    .read_valid  (word_valid),
    .read_data   ({previous_word, raw_word})
  );

  // Two-word barrel shift on the word clock, a whole period before the checker's registers
  function automatic logic [15:0] rotate(input logic [15:0] current, input logic [15:0] previous,
                                         input logic [3:0] amount);
    logic [31:0] both;
    both = {current, previous};
    rotate = both[5'd16 - {1'b0, amount} +: 16];
  endfunction

  assign aligned_word = rotate(raw_word, previous_word, rotation);

  // The deserialiser writes its first word one word after the demux's first complete one.
  prbs_gen #(.START_WORD(PREAMBLE_WORDS - 1)) generator (
    .clock      (clock),
    .reset_n    (word_reset_n),
    .restart    (divider_reset),
    .word_valid (word_valid),
    .active     (pattern_active),
    .pattern    (pattern)
  );

  prbs_check pattern_checker (
    .clock          (clock),
    .reset_n        (word_reset_n),
    .restart        (divider_reset),
    .self_sync      (self_sync),
    .word_valid     (word_valid),
    .word           (aligned_word),
    .expected_valid (pattern_active),
    .expected       (pattern),
    .checked        (word_checked),
    .word_error     (word_error),
    .error_bits     (error_bits)
  );

endmodule
