`timescale 1ns / 1ps

module registers_tb;

  logic clk = 1'b0;
  logic ck250 = 1'b0;
  logic ck250_run = 1'b1;
  logic rst_n;
  logic [191:0] q = '0;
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

  // ck250 stops while en is low, as the analog clocks do
  always #2 if (ck250_run) ck250 = !ck250;
  initial begin
    #2.9;
    forever #4 clk = !clk;
  end

  int failures = 0;

  task automatic check(input string what, input logic [31:0] seen, input logic [31:0] expected);
    if (seen !== expected) begin
      $display("%s: 0x%08h, expected 0x%08h", what, seen, expected);
      failures++;
    end
  endtask

  // bus master
  task automatic access(input logic write, input logic [9:0] address, input logic [31:0] data,
                        output logic [31:0] value);
    int cycles = 0;
    @(posedge clk);
    reg_addr <= address;
    reg_wdata <= data;
    reg_we <= write;
    reg_re <= !write;
    do begin
      @(posedge clk);
      cycles++;
    end while (!reg_ready && cycles < 100);
    if (!reg_ready) begin
      $display("access to 0x%03h: no reg_ready", address);
      failures++;
    end
    value = reg_rdata;
    reg_we <= 1'b0;
    reg_re <= 1'b0;
  endtask

  task automatic write(input logic [9:0] address, input logic [31:0] data);
    logic [31:0] unused;
    access(1'b1, address, data, unused);
  endtask

  task automatic read(input logic [9:0] address, output logic [31:0] value);
    access(1'b0, address, '0, value);
  endtask

  // start pulses into the core
  int trains = 0;
  int retrains = 0;

  always @(posedge dut.wck) begin
    if (dut.start_train) trains++;
    if (dut.start_retrain) retrains++;
  end

  // decisions: UI x of the stream carries symbol (x % 16 + x / 16) % 4, with
  // the banks in hydas_rx_demux's order: bank 1 (the CLK1 bank) carries the
  // older UI of each pair
  int word_index = 0;
  int half, symbol;

  always @(negedge ck250) begin
    half = dut.phase;
    if (!dut.phase) word_index++;
    for (int b = 0; b < 8; b++)
      for (int bank = 0; bank < 2; bank++)
        for (int t = 0; t < 4; t++) begin
          symbol = (2*(4*half + t) + 1 - bank + word_index + b) % 4;
          for (int level = 0; level < 3; level++)
            q[b*24 + (bank*3 + level)*4 + t] = symbol > level;
        end
  end

  // rd_data: symbol u in bits 2u+1:2u, Gray coded
  int words_seen = 0;
  int word_errors = 0;
  int offset;
  logic [255:0] rd_flat;

  assign rd_flat = rd_data;

  function automatic logic [1:0] gray(input int symbol);
    return symbol == 0 ? 2'b00 : symbol == 1 ? 2'b01 : symbol == 2 ? 2'b11 : 2'b10;
  endfunction

  always @(posedge clk)
    if (rd_valid) begin
      words_seen++;
      for (int b = 0; b < 8; b++) begin
        offset = rd_flat[b*32 +: 2] == 2'b00 ? 0 : rd_flat[b*32 +: 2] == 2'b01 ? 1
                 : rd_flat[b*32 +: 2] == 2'b11 ? 2 : 3;
        for (int u = 0; u < 16; u++)
          if (rd_flat[b*32 + 2*u +: 2] !== gray((u + offset) % 4)) word_errors++;
      end
    end

  logic [31:0] value;
  int trains_before;

  initial begin
    #1 rst_n = 1'b0;
    repeat (6) @(posedge clk);
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    check("start_train pulses after reset", trains, 1);

    // reset values
    read(10'h000, value);
    check("CTRL", value, 32'h0);
    read(10'h001, value);
    check("STATE.IDLE_ACTIVE", value[2], 1'b0);
    read(10'h002, value);
    check("WAIT", value, 32'd24);
    read(10'h003, value);
    check("TIMEOUT", value, {6'd0, 10'd39, 6'd0, 10'd266});
    read(10'h004, value);
    check("WEIGHTS", value, 32'h0);
    check("en", en, 1'b1);
    check("hs", hs, 1'b0);

    // write and read back through the handshake
    write(10'h002, 32'd13);
    read(10'h002, value);
    check("WAIT after write", value, 32'd13);
    check("wait_words", dut.wait_words, 6'd13);
    write(10'h003, {6'd0, 10'd120, 6'd0, 10'd640});
    read(10'h003, value);
    check("TIMEOUT after write", value, {6'd0, 10'd120, 6'd0, 10'd640});
    write(10'h004, 32'h3f);
    read(10'h004, value);
    check("WEIGHTS clamped", value, 32'h2a);

    // read-only registers against the core outputs
    read(10'h005, value);
    check("DELAY", value, {26'd0, dly});
    read(10'h006, value);
    check("WORDS", value, {12'd0, dut.word_clocks});
    read(10'h040 + 10'h20*5 + 2 + 3, value);
    check("BIT_CODE bit 5 slicer 3", value, {25'd0, dac_code[5][3]});
    read(10'h040 + 10'h20*7 + 1, value);
    check("BIT_BOOST bit 7", value, {29'd0, boost[7]});
    read(10'h040 + 10'h20*2 + 20, value);
    check("BIT_MARGIN bit 2", value, {8'd0, dut.margin[2]});
    read(10'h040 + 10'h20*0 + 22, value);
    check("unmapped", value, 32'h0);

    // training and half speed
    trains_before = trains;
    write(10'h000, 32'h1);
    repeat (20) @(posedge clk);
    check("start_train pulses after TRAIN", trains, trains_before + 1);
    write(10'h000, 32'h4);
    repeat (20) @(posedge clk);
    check("hs", hs, 1'b1);
    check("start_train pulses after HS", trains, trains_before + 2);
    write(10'h000, 32'h4);
    repeat (20) @(posedge clk);
    check("start_train pulses after an unchanged HS", trains, trains_before + 2);

    // idle: clocks stop, codes stay, and exit retrains once
    write(10'h000, 32'h6);
    check("en in idle", en, 1'b0);
    #37 ck250_run = 1'b0;
    read(10'h001, value);
    check("STATE.IDLE_ACTIVE in idle", value[2], 1'b1);
    read(10'h002, value);
    check("WAIT in idle", value, 32'h0);
    repeat (50) @(posedge clk);
    write(10'h000, 32'h4);
    check("en after idle", en, 1'b1);
    repeat (30) @(posedge clk);
    check("start_retrain before the clocks run", retrains, 0);
    ck250_run = 1'b1;
    repeat (20) @(posedge clk);
    check("start_retrain pulses after idle", retrains, 1);
    check("start_train pulses after idle", trains, trains_before + 2);
    read(10'h002, value);
    check("WAIT after idle", value, 32'd13);

    // a training asked for in idle replaces the retrain
    write(10'h000, 32'h6);
    #37 ck250_run = 1'b0;
    write(10'h000, 32'h7);
    write(10'h000, 32'h4);
    repeat (20) @(posedge clk);
    ck250_run = 1'b1;
    repeat (20) @(posedge clk);
    check("start_retrain pulses after TRAIN in idle", retrains, 1);
    check("start_train pulses after TRAIN in idle", trains, trains_before + 3);

    // read data
    repeat (50) @(posedge clk);
    read(10'h001, value);
    check("STATE.OVERFLOW", value[3], 1'b0);
    if (words_seen < 100) begin
      $display("only %0d read words", words_seen);
      failures++;
    end
    check("read word errors", word_errors, 0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("time-out");
    $finish;
  end

endmodule
