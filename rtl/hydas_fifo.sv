module hydas_fifo #(
  parameter int WIDTH = 256
) (
  input  logic             write_clock,
  input  logic             write_reset_n,
  input  logic [WIDTH-1:0] write_data,
  input  logic             read_clock,
  input  logic             read_reset_n,
  output logic [WIDTH-1:0] read_data,
  output logic             read_valid,
  output logic             overflow
);

  logic [WIDTH-1:0] entries [4];
  logic [2:0] write_pointer, write_gray, write_gray_synced, write_visible;
  logic [2:0] read_pointer, distance;

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // write side: one word every word clock, never stalled
  always_ff @(posedge write_clock or negedge write_reset_n)
    if (!write_reset_n) begin
      write_pointer <= '0;
      write_gray <= '0;
    end else begin
      write_pointer <= write_pointer + 3'd1;
      write_gray <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
    end

  always_ff @(posedge write_clock)
    entries[write_pointer[1:0]] <= write_data;

  // read side
  hydas_sync #(.WIDTH(3)) write_sync (
    .clock(read_clock), .reset_n(read_reset_n), .data(write_gray), .synced(write_gray_synced)
  );

  assign write_visible = gray_to_binary(write_gray_synced);
  assign distance = write_visible - read_pointer;

  // The reader holds one or two visible words in steady state. Three or more
  // mean the writer has lapped or is about to lap the entry under the read
  // pointer, so every visible word is dropped and reading resumes behind them.
  always_ff @(posedge read_clock or negedge read_reset_n)
    if (!read_reset_n) begin
      read_pointer <= '0;
      read_data <= '0;
      read_valid <= 1'b0;
      overflow <= 1'b0;
    end else begin
      read_valid <= 1'b0;
      overflow <= 1'b0;
      if (distance >= 3'd3) begin
        read_pointer <= write_visible;
        overflow <= 1'b1;
      end else if (distance != 3'd0) begin
        read_data <= entries[read_pointer[1:0]];
        read_pointer <= read_pointer + 3'd1;
        read_valid <= 1'b1;
      end
    end

endmodule
