`timescale 1ns / 1ps

module fifo_lane #(
  parameter real WRITE_PERIOD = 8.0,
  parameter real READ_PHASE = 0.0,
  parameter bit PAUSE = 1'b0,
  parameter bit EXPECT_OVERFLOW = 1'b0
) (
  input  logic rst_n,
  input  logic done,
  output int   failures
);

  localparam real READ_PERIOD = 8.0;

  logic write_clock = 1'b0;
  logic read_clock = 1'b0;
  logic write_reset_n, read_reset_n;
  logic write_run = 1'b1;
  logic [15:0] write_data, read_data;
  logic read_valid, overflow;

  always begin
    #(WRITE_PERIOD / 2);
    if (write_run) write_clock = !write_clock;
  end

  initial begin
    #(READ_PHASE);
    forever #(READ_PERIOD / 2) read_clock = !read_clock;
  end

  hydas_reset_sync write_reset (.clock(write_clock), .rst_n, .reset_n(write_reset_n));
  hydas_reset_sync read_reset (.clock(read_clock), .rst_n, .reset_n(read_reset_n));

  always_ff @(posedge write_clock or negedge write_reset_n)
    if (!write_reset_n) write_data <= 16'd1;
    else write_data <= write_data + 16'd1;

  hydas_fifo #(.WIDTH(16)) fifo (.*);

  // the word clock stops for a while, as in idle
  if (PAUSE) begin : pause
    initial begin
      #2000;
      @(negedge write_clock);
      write_run = 1'b0;
      #813.7;
      write_run = 1'b1;
    end
  end

  // With a fast writer the words read just before an overflow may already
  // have been overwritten, so a break in the sequence must sit within four
  // read clocks of an overflow.
  int received, overflows, since_overflow, unexplained;
  logic [15:0] last;

  initial begin
    failures = 0;
    received = 0;
    overflows = 0;
    since_overflow = 1000;
    unexplained = 0;
    last = '0;
  end

  always @(posedge read_clock) begin
    since_overflow++;
    if (overflow) begin
      overflows++;
      since_overflow = 0;
      unexplained = 0;
    end
    if (unexplained > 0 && ++unexplained > 4) begin
      $display("write period %0.2f, phase %0.2f: break in the words without an overflow", WRITE_PERIOD, READ_PHASE);
      failures++;
      unexplained = 0;
    end
    if (read_valid) begin
      if (read_data != last + 16'd1)
        if (!EXPECT_OVERFLOW) begin
          $display("write period %0.2f, phase %0.2f: word %0d after %0d", WRITE_PERIOD, READ_PHASE, read_data, last);
          failures++;
        end else if (since_overflow > 4 && unexplained == 0) unexplained = 1;
      last = read_data;
      received++;
    end
  end

  always @(posedge done) begin
    if (received < 400) begin
      $display("write period %0.2f, phase %0.2f: only %0d words", WRITE_PERIOD, READ_PHASE, received);
      failures++;
    end
    if ((overflows > 0) != EXPECT_OVERFLOW) begin
      $display("write period %0.2f, phase %0.2f: %0d overflows", WRITE_PERIOD, READ_PHASE, overflows);
      failures++;
    end
  end

endmodule

module fifo_tb;

  logic rst_n = 1'b0;
  logic done = 1'b0;
  int failures [11];

  for (genvar k = 0; k < 8; k++) begin : phases
    fifo_lane #(.READ_PHASE(0.05 + k)) lane (.rst_n, .done, .failures(failures[k]));
  end
  fifo_lane #(.READ_PHASE(3.7), .PAUSE(1'b1)) paused (.rst_n, .done, .failures(failures[8]));
  fifo_lane #(.READ_PHASE(0.05), .PAUSE(1'b1)) paused_near (.rst_n, .done, .failures(failures[9]));
  fifo_lane #(.WRITE_PERIOD(7.9), .READ_PHASE(2.2), .EXPECT_OVERFLOW(1'b1)) fast (.rst_n, .done, .failures(failures[10]));

  initial begin
    int total;
    #35 rst_n = 1'b1;
    #8000 done = 1'b1;
    #1;
    total = 0;
    for (int k = 0; k < 11; k++) total += failures[k];
    $display("failures = %0d", total);
    $finish;
  end

endmodule
