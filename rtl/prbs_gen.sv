// 16-bit parallel PRBS7 generator with a fixed seed.
// x^7 + x^6 + 1, the new bit shifted in at bit 0 and sent first, as the DRAM sends it.
// After a restart the generator counts valid words and starts at word START_WORD,
// where the first PRBS7 word of the burst arrives, then steps 16 bits a valid word.
module prbs_gen #(
  parameter logic [6:0] SEED = 7'h7F,
  parameter int START_WORD = 1
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        restart,
  input  logic        word_valid,
  output logic        active,
  output logic [15:0] pattern
);

  logic [6:0] state;
  logic [6:0] next_state;
  logic [3:0] words_before;

  // sixteen steps of the shift register: {state after them, bits sent}
  function automatic logic [22:0] sixteen_steps(input logic [6:0] start);
    logic [6:0]  shift;
    logic [15:0] bits;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  assign {next_state, pattern} = sixteen_steps(state);

  assign active = words_before == 4'(START_WORD);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= SEED;
      words_before <= '0;
    end else if (restart) begin
      state        <= SEED;
      words_before <= '0;
    end else if (word_valid) begin
      if (active)
        state <= next_state;
      else
        words_before <= words_before + 4'd1;
    end

endmodule
