`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic ck250 = 1'b0;
  logic rst_n;
  logic [7:0][23:0] q;
  logic [9:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic reg_re = 1'b0;

  logic [7:0][2:0] boost;
  logic [7:0][5:0][6:0] dac_code;
  logic [7:0] trim;
  logic [5:0] dly;
  logic hs, en, reg_ready, rd_valid;
  logic [31:0] reg_rdata;
  logic [7:0][31:0] rd_data;

  hydas_byte dut (.*);

  // clk at an arbitrary phase to the word clock
  always #2 ck250 = !ck250;
  initial begin
    #1.3;
    forever #4 clk = !clk;
  end

  // decisions change on the falling ck250 edge, away from the sampling edge
  logic [30:0] prbs = 31'h2a5f_3c91;

  initial q = {6{prbs[31:0]}};
  always @(negedge ck250) begin
    for (int b = 0; b < 8; b++)
      for (int i = 0; i < 24; i++) begin
        prbs = {prbs[29:0], prbs[30] ^ prbs[27]};
        q[b*24 + i] = prbs[0];
      end
  end

  localparam int OUTPUT_BITS = 24 + 336 + 8 + 6 + 1 + 1 + 32 + 1 + 256 + 1;

  logic [OUTPUT_BITS-1:0] outputs;
  int unknown;

  assign outputs = {boost, dac_code, trim, dly, hs, en, reg_rdata, reg_ready, rd_data, rd_valid};

  // rst_n falls from unknown, as at power-up, so that every asynchronous
  // clear sees an edge
  initial begin
    #1 rst_n = 1'b0;
    repeat (8) @(posedge clk);
    rst_n = 1'b1;
    repeat (100) @(posedge clk);

    // one read through the word clock handshake
    reg_addr <= 10'h006;
    reg_re <= 1'b1;
    repeat (20) @(posedge clk);
    reg_re <= 1'b0;
    repeat (80) @(posedge clk);
    #1;
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
