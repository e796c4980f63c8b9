`timescale 1ps / 1ps

module logic_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ck250;
  logic [7:0][23:0] q = '0;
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

  hydas_standin standin (
    .wck(dut.wck), .start(dut.start_train || dut.start_retrain),
    .boost, .dac_code, .trim, .dly, .hs, .en, .ck250, .q
  );

  // clk at an arbitrary phase to the word clock
  initial begin
    #1300;
    forever #4000 clk = !clk;
  end

  localparam logic [9:0] CTRL = 10'h000;
  localparam logic [9:0] STATE = 10'h001;
  localparam logic [9:0] WAIT = 10'h002;
  localparam logic [9:0] TIMEOUT = 10'h003;
  localparam logic [9:0] WEIGHTS = 10'h004;
  localparam logic [9:0] DELAY = 10'h005;
  localparam logic [9:0] WORDS = 10'h006;

  string folder, name;
  int failures = 0;
  int limit_reset, limit_retrain;
  longint words_seen = 0;

  always @(posedge dut.wck) words_seen <= words_seen + 1;

  task automatic abandon(input string reason);
    $display("%s: %s", name, reason);
    $display("case %s incomplete", name);
    $finish;
  endtask

  // register port
  task automatic access(input logic write, input logic [9:0] address, input logic [31:0] data,
                        output logic [31:0] value);
    int cycles;
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = write;
    reg_re = !write;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
      if (cycles > 1000) abandon($sformatf("no reg_ready for address 0x%03h", address));
    end while (!reg_ready);
    value = reg_rdata;
    reg_we = 1'b0;
    reg_re = 1'b0;
  endtask

  task automatic write_register(input logic [9:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    access(1'b1, address, data, ignored);
  endtask

  task automatic read_register(input logic [9:0] address, output logic [31:0] value);
    access(1'b0, address, '0, value);
  endtask

  // training runs to its end, limited by word clocks
  task automatic await_done(input int limit);
    logic [31:0] state;
    longint first;
    int polls;
    first = words_seen;
    polls = 0;
    forever begin
      repeat (64) @(negedge clk);
      read_register(STATE, state);
      if (state[1] && !state[0]) break;
      // clk keeps time even when the word clock stops
      polls++;
      if (words_seen - first > longint'(limit) || polls > limit / 64 + 1000)
        abandon($sformatf("training not done after %0d word clocks", limit));
    end
  endtask

  task automatic check(input int phase, input int bit_index, input string field, input int seen, input int expected);
    if (seen != expected) begin
      failures++;
      if (bit_index < 0) $display("%s phase %0d %s: rtl %0d, expected %0d", name, phase, field, seen, expected);
      else $display("%s phase %0d bit %0d %s: rtl %0d, expected %0d", name, phase, bit_index, field, seen, expected);
    end
  endtask

  function automatic int signed8(input logic [7:0] code);
    return int'(signed'(code));
  endfunction

  // results of a phase against the reference, and into results.txt
  int expected_file, results_file;

  task automatic compare(input int phase);
    int read_phase, word_clocks, delay, count;
    int bit_index, boost_code, status, evaluations;
    int codes [6], zeros [6], margins [3], densities [6];
    logic [31:0] value;
    int seen_words, seen_delay;

    count = $fscanf(expected_file, " phase %d word_clocks %d delay %d", read_phase, word_clocks, delay);
    if (count != 3 || read_phase != phase) abandon($sformatf("expected.txt has no phase %0d", phase));
    read_register(WORDS, value);
    seen_words = int'(value[19:0]);
    read_register(DELAY, value);
    seen_delay = int'(value[5:0]);
    check(phase, -1, "word_clocks", seen_words, word_clocks);
    check(phase, -1, "delay", seen_delay, delay);
    $fdisplay(results_file, "phase %0d word_clocks %0d delay %0d", phase, seen_words, seen_delay);
    $display("%s phase %0d words %0d", name, phase, seen_words);

    for (int n = 0; n < 8; n++) begin
      logic [9:0] base;
      int seen_codes [6], seen_zeros [6], seen_margins [3], seen_densities [6];
      int seen_boost, seen_status, seen_evaluations;
      string line;
      count = $fscanf(expected_file,
                      " bit %d boost %d status %d evaluations %d codes %d %d %d %d %d %d zeros %d %d %d %d %d %d margins %d %d %d density %d %d %d %d %d %d",
                      bit_index, boost_code, status, evaluations, codes[0], codes[1], codes[2], codes[3], codes[4],
                      codes[5], zeros[0], zeros[1], zeros[2], zeros[3], zeros[4], zeros[5], margins[0], margins[1],
                      margins[2], densities[0], densities[1], densities[2], densities[3], densities[4], densities[5]);
      if (count != 25 || bit_index != n) abandon($sformatf("expected.txt phase %0d has no line for bit %0d", phase, n));

      base = 10'h040 + 10'(n) * 10'h020;
      read_register(base, value);
      seen_status = int'(value[2:0]);
      read_register(base + 10'd1, value);
      seen_boost = int'(value[2:0]);
      for (int s = 0; s < 6; s++) begin
        read_register(base + 10'd2 + 10'(s), value);
        seen_codes[s] = int'(value[6:0]);
        read_register(base + 10'd8 + 10'(s), value);
        seen_zeros[s] = int'(value[6:0]);
        read_register(base + 10'd14 + 10'(s), value);
        seen_densities[s] = signed8(value[7:0]);
      end
      read_register(base + 10'd20, value);
      for (int l = 0; l < 3; l++) seen_margins[l] = signed8(value[8*l +: 8]);
      read_register(base + 10'd21, value);
      seen_evaluations = int'(value[9:0]);

      // the register port against the core's own outputs
      check(phase, n, "boost port", int'(boost[n]), seen_boost);
      for (int s = 0; s < 6; s++) check(phase, n, $sformatf("dac_code port %0d", s), int'(dac_code[n][s]), seen_codes[s]);

      check(phase, n, "boost", seen_boost, boost_code);
      check(phase, n, "status", seen_status, status);
      check(phase, n, "evaluations", seen_evaluations, evaluations);
      for (int s = 0; s < 6; s++) check(phase, n, $sformatf("code %0d", s), seen_codes[s], codes[s]);
      for (int s = 0; s < 6; s++) check(phase, n, $sformatf("zero %0d", s), seen_zeros[s], zeros[s]);
      for (int l = 0; l < 3; l++) check(phase, n, $sformatf("margin %0d", l), seen_margins[l], margins[l]);
      for (int s = 0; s < 6; s++) check(phase, n, $sformatf("density %0d", s), seen_densities[s], densities[s]);

      line = $sformatf("bit %0d boost %0d status %0d evaluations %0d codes", n, seen_boost, seen_status,
                       seen_evaluations);
      for (int s = 0; s < 6; s++) line = {line, $sformatf(" %0d", seen_codes[s])};
      line = {line, " zeros"};
      for (int s = 0; s < 6; s++) line = {line, $sformatf(" %0d", seen_zeros[s])};
      line = {line, " margins"};
      for (int l = 0; l < 3; l++) line = {line, $sformatf(" %0d", seen_margins[l])};
      line = {line, " density"};
      for (int s = 0; s < 6; s++) line = {line, $sformatf(" %0d", seen_densities[s])};
      $fdisplay(results_file, "%s", line);
    end
  endtask

  // case settings
  int wait_words = 24, timeout_reset = 266, timeout_retrain = 39, reset_at = 0, settle_ps = 0, phases = 0;
  int weights [3] = '{0, 0, 0};
  string events [8];

  task automatic read_case();
    int fd, count, index;
    string key, event_name;
    fd = $fopen({folder, "/case.txt"}, "r");
    if (fd == 0) begin
      $display("case.txt missing in %s", folder);
      $finish;
    end
    name = "";
    while (!$feof(fd)) begin
      count = $fscanf(fd, " %s", key);
      if (count != 1) break;
      case (key)
        "case": count = $fscanf(fd, " %s", name);
        "wait": count = $fscanf(fd, " %d", wait_words);
        "timeout_reset": count = $fscanf(fd, " %d", timeout_reset);
        "timeout_retrain": count = $fscanf(fd, " %d", timeout_retrain);
        "weights_log2": count = $fscanf(fd, " %d %d %d", weights[0], weights[1], weights[2]);
        "reset_at": count = $fscanf(fd, " %d", reset_at);
        "settle_ps": count = $fscanf(fd, " %d", settle_ps);
        "phases": count = $fscanf(fd, " %d", phases);
        "phase": begin
          count = $fscanf(fd, " %d %s", index, event_name);
          if (count == 2 && index >= 0 && index < 8) events[index] = event_name;
          else count = 0;
        end
        default: count = 0;
      endcase
      if (count < 1) begin
        $display("case.txt in %s: unreadable line at %s", folder, key);
        $finish;
      end
    end
    $fclose(fd);
    if (name == "" || phases < 1 || phases > 8) begin
      $display("case.txt in %s: no case name or phases", folder);
      $finish;
    end
  endtask

  logic [31:0] value;
  logic hs_setting = 1'b0;

  initial begin
    if (!$value$plusargs("case=%s", folder)) begin
      $display("no +case=FOLDER");
      $finish;
    end
    if (!$value$plusargs("limit_reset=%d", limit_reset)) limit_reset = 250000;
    if (!$value$plusargs("limit_retrain=%d", limit_retrain)) limit_retrain = 50000;
    read_case();
    expected_file = $fopen({folder, "/expected.txt"}, "r");
    results_file = $fopen({folder, "/results.txt"}, "w");
    if (expected_file == 0 || results_file == 0) abandon("expected.txt or results.txt cannot be opened");

    // reset, and training from reset with the register defaults
    standin.load(folder, 0, real'(settle_ps));
    #20000;
    rst_n = 1'b1;
    if (reset_at > 0) begin
      wait (dut.core.sequencer.words == 20'(reset_at) && dut.busy);
      @(negedge clk);
      rst_n = 1'b0;
      repeat (8) @(negedge clk);
      rst_n = 1'b1;
    end
    await_done(limit_reset);

    // settings and their read-back
    write_register(WAIT, 32'(wait_words));
    write_register(TIMEOUT, {6'd0, 10'(timeout_retrain), 6'd0, 10'(timeout_reset)});
    write_register(WEIGHTS, {26'd0, 2'(weights[2]), 2'(weights[1]), 2'(weights[0])});
    read_register(WAIT, value);
    check(0, -1, "WAIT read-back", int'(value), wait_words);
    read_register(TIMEOUT, value);
    check(0, -1, "TIMEOUT read-back reset", int'(value[9:0]), timeout_reset);
    check(0, -1, "TIMEOUT read-back retrain", int'(value[25:16]), timeout_retrain);
    read_register(WEIGHTS, value);
    check(0, -1, "WEIGHTS read-back", int'(value), weights[2] * 16 + weights[1] * 4 + weights[0]);
    if (wait_words != 24 || timeout_reset != 266 || timeout_retrain != 39 || weights[0] != 0 || weights[1] != 0
        || weights[2] != 0) begin
      write_register(CTRL, 32'h1);
      await_done(limit_reset);
    end
    compare(0);

    for (int phase = 1; phase < phases; phase++) begin
      case (events[phase])
        "retrain": begin
          write_register(CTRL, {29'd0, hs_setting, 2'b10});
          repeat (200) @(negedge clk);
          standin.load(folder, phase, real'(settle_ps));
          write_register(CTRL, {29'd0, hs_setting, 2'b00});
          await_done(limit_retrain);
        end
        "hs_on", "hs_off": begin
          standin.load(folder, phase, real'(settle_ps));
          hs_setting = events[phase] == "hs_on";
          write_register(CTRL, {29'd0, hs_setting, 2'b00});
          await_done(limit_reset);
        end
        default: abandon($sformatf("unknown event %s", events[phase]));
      endcase
      compare(phase);
    end

    $fclose(results_file);
    $display("case %s failures %0d", name, failures);
    $finish;
  end

endmodule
