// PRBS7 checker on aligned words.
// A valid word that holds both 0s and 1s is checked, against the generator's word or, in
// self-synchronising mode, against the bits predicted from the seven bits before each one.
// All-0 and all-1 words are never checked, so a stuck pad or a stopped strobe is never a
// pass. Results are registered one word clock after the word.
module prbs_check (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        restart,
  input  logic        self_sync,
  input  logic        word_valid,
  input  logic [15:0] word,
  input  logic        expected_valid,
  input  logic [15:0] expected,
  output logic        checked,
  output logic        word_error,
  output logic [4:0]  error_bits
);

  logic [6:0]  history;
  logic        history_valid;
  logic [22:0] stream;
  logic [15:0] predicted;
  logic [15:0] reference;
  logic [15:0] difference;
  logic        mixed;
  logic        usable;
  logic [4:0]  difference_count;

  // stream[0] is the oldest bit, seven bits before word[0]
  assign stream = {word, history};

  always_comb
    for (int i = 0; i < 16; i++)
      predicted[i] = stream[i] ^ stream[i + 1];

  assign reference  = self_sync ? predicted : expected;
  assign difference = word ^ reference;
  assign mixed      = (word != 16'h0000) && (word != 16'hFFFF);
  assign usable     = self_sync ? history_valid : expected_valid;

  always_comb begin
    difference_count = '0;
    for (int i = 0; i < 16; i++)
      difference_count = difference_count + {4'd0, difference[i]};
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      history       <= '0;
      history_valid <= 1'b0;
      checked       <= 1'b0;
      word_error    <= 1'b0;
      error_bits    <= '0;
    end else if (restart) begin
      history       <= '0;
      history_valid <= 1'b0;
      checked       <= 1'b0;
      word_error    <= 1'b0;
      error_bits    <= '0;
    end else begin
      checked    <= word_valid && mixed && usable;
      word_error <= word_valid && mixed && usable && (difference != 16'h0000);
      error_bits <= (word_valid && mixed && usable) ? difference_count : 5'd0;
      if (word_valid) begin
        history       <= word[15:9];
        history_valid <= 1'b1;
      end
    end

endmodule
