// 8:16 deserialiser.
// rx_data is captured on the falling edge of ck_rd2, opposite to the demux's launch edge,
// and the last two captures form a 16-bit word on each rising edge of ck_rd4 (rx0 of the
// even word is bit 0). Each word goes to the FIFO with the one before it, so that the
// word clock side can rotate across the boundary; no logic sits in the half ck_rd2
// period from the capture registers to ck_rd4.
module rx_deser (
  input  logic        ck_rd2,
  input  logic        ck_rd4,
  input  logic        reset,
  input  logic [7:0]  rx_data,
  output logic        word_write,
  output logic [15:0] raw_word,
  output logic [15:0] previous_word
);

  logic [7:0]  late_half;
  logic [7:0]  early_half;
  logic [1:0]  release_sync;

  // capture on the falling edge
  always_ff @(negedge ck_rd2 or posedge reset)
    if (reset) begin
      late_half  <= '0;
      early_half <= '0;
    end else begin
      late_half  <= rx_data;
      early_half <= late_half;
    end

  always_ff @(posedge ck_rd4 or posedge reset)
    if (reset) begin
      release_sync  <= '0;
      word_write    <= 1'b0;
      raw_word      <= '0;
      previous_word <= '0;
    end else begin
      release_sync  <= {release_sync[0], 1'b1};
      word_write    <= release_sync[1];
      raw_word      <= {late_half, early_half};
      previous_word <= raw_word;
    end

endmodule
