// 8:16 deserialiser with a two-word barrel shift.
// rx_data is captured on the falling edge of ck_rd2, opposite to the demux's launch edge,
// and the last two captures form a 16-bit word on each rising edge of ck_rd4 (rx0 of the
// even word is bit 0). The aligned word takes 16 bits from the current and the previous
// word, moved by the rotation, and both words go to the FIFO with a write strobe.
module rx_deser (
  input  logic        ck_rd2,
  input  logic        ck_rd4,
  input  logic        reset,
  input  logic [7:0]  rx_data,
  input  logic [3:0]  rotation,
  output logic        word_write,
  output logic [15:0] raw_word,
  output logic [15:0] aligned_word
);

  logic [7:0]  late_half;
  logic [7:0]  early_half;
  logic [15:0] current_word;
  logic [15:0] previous_word;
  logic [1:0]  release_sync;
  logic [3:0]  rotation_meta;
  logic [3:0]  rotation_sync;

  // capture on the falling edge
  always_ff @(negedge ck_rd2 or posedge reset)
    if (reset) begin
      late_half  <= '0;
      early_half <= '0;
    end else begin
      late_half  <= rx_data;
      early_half <= late_half;
    end

  assign current_word = {late_half, early_half};

  function automatic logic [15:0] rotate(input logic [15:0] current, input logic [15:0] previous,
                                         input logic [3:0] amount);
    logic [31:0] both;
    both = {current, previous};
    rotate = both[5'd16 - {1'b0, amount} +: 16];
  endfunction

  // The rotation comes from the word clock domain and changes only between dwells,
  // whose settling words cover a word taken during a change.
  always_ff @(posedge ck_rd4 or posedge reset)
    if (reset) begin
      release_sync  <= '0;
      rotation_meta <= '0;
      rotation_sync <= '0;
      previous_word <= '0;
      word_write    <= 1'b0;
      raw_word      <= '0;
      aligned_word  <= '0;
    end else begin
      release_sync  <= {release_sync[0], 1'b1};
      rotation_meta <= rotation;
      rotation_sync <= rotation_meta;
      previous_word <= current_word;
      word_write    <= release_sync[1];
      raw_word      <= current_word;
      aligned_word  <= rotate(current_word, previous_word, rotation_sync);
    end

endmodule
