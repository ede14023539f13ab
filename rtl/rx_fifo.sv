// Four-entry mesochronous FIFO from ck_rd4 to the word clock.
// Pointers cross in Gray code through two flip-flops. The read side drains a word on
// every word clock in which the FIFO holds one, so at equal rates the FIFO holds at most
// three words and the write side needs no full flag. At 6.4 Gb/s a word arrives every
// second word clock, and read_valid marks the clocks that carry one.
module rx_fifo #(
  parameter int WIDTH = 32
) (
  input  logic             write_clock,
  input  logic             write_reset,
  input  logic             write,
  input  logic [WIDTH-1:0] write_data,
  input  logic             clock,
  input  logic             reset_n,
  input  logic             flush,
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data
);

  logic [WIDTH-1:0] entries [4];
  logic [2:0] write_binary;
  logic [2:0] write_gray;
  logic [2:0] write_gray_meta;
  logic [2:0] write_gray_sync;
  logic [2:0] read_binary;
  logic [2:0] read_gray;
  logic [2:0] read_next;

  // write side
  always_ff @(posedge write_clock or posedge write_reset)
    if (write_reset) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (write) begin
      write_binary <= write_binary + 3'd1;
      write_gray   <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
    end

  always_ff @(posedge write_clock)
    if (write)
      entries[write_binary[1:0]] <= write_data;

  // read side
  assign read_next = read_binary + 3'd1;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_binary     <= '0;
      read_gray       <= '0;
      read_valid      <= 1'b0;
      read_data       <= '0;
    end else if (flush) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_binary     <= '0;
      read_gray       <= '0;
      read_valid      <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      read_valid      <= read_gray != write_gray_sync;
      if (read_gray != write_gray_sync) begin
        read_data   <= entries[read_binary[1:0]];
        read_binary <= read_next;
        read_gray   <= read_next ^ (read_next >> 1);
      end
    end

endmodule
