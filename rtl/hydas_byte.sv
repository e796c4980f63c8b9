module hydas_byte (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 ck250,
  input  logic [7:0][23:0]     q,
  output logic [7:0][2:0]      boost,
  output logic [7:0][5:0][6:0] dac_code,
  output logic [7:0]           trim,
  output logic [5:0]           dly,
  output logic                 hs,
  output logic                 en,
  input  logic [9:0]           reg_addr,
  input  logic [31:0]          reg_wdata,
  input  logic                 reg_we,
  input  logic                 reg_re,
  output logic [31:0]          reg_rdata,
  output logic                 reg_ready,
  output logic [7:0][31:0]     rd_data,
  output logic                 rd_valid
);

  // clocks and resets
  logic ck250_reset_n, wck_reset_n, clk_reset_n;
  logic wck, phase;

  hydas_reset_sync ck250_reset (.clock(ck250), .rst_n, .reset_n(ck250_reset_n));
  hydas_reset_sync word_reset (.clock(wck), .rst_n, .reset_n(wck_reset_n));
  hydas_reset_sync controller_reset (.clock(clk), .rst_n, .reset_n(clk_reset_n));

  // phase is a copy of the divider that feeds data pins only, so the word
  // clock net drives clock pins alone
  always_ff @(posedge ck250 or negedge ck250_reset_n)
    if (!ck250_reset_n) begin
      wck <= 1'b0;
      phase <= 1'b0;
    end else begin
      wck <= !wck;
      phase <= !phase;
    end

  // 2:1 stage and read data
  logic [7:0][47:0] decisions;
  logic [7:0][31:0] words;

  for (genvar b = 0; b < 8; b++) begin : bits
    hydas_gearbox gearbox (.ck250, .phase, .wck, .q(q[b]), .dec(decisions[b]));
    hydas_gray gray (.dec(decisions[b]), .word(words[b]));
  end

  logic overflow;

  hydas_fifo #(.WIDTH(256)) read_fifo (
    .write_clock(wck), .write_reset_n(wck_reset_n), .write_data(words),
    .read_clock(clk), .read_reset_n(clk_reset_n), .read_data(rd_data), .read_valid(rd_valid),
    .overflow
  );

  // register block
  logic command_request, command_train, command_acknowledge;
  logic access_request, access_write, access_acknowledge;
  logic [31:0] access_data;
  logic busy_report, done_report;

  hydas_control control (
    .clk, .reset_n(clk_reset_n),
    .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata, .reg_ready,
    .hs, .en,
    .command_request, .command_train, .command_acknowledge,
    .access_request, .access_write, .access_acknowledge, .access_data,
    .busy_report, .done_report, .overflow
  );

  logic start_train, start_retrain, busy, done;
  logic [5:0] wait_words, weights_log2;
  logic [9:0] timeout_reset, timeout_retrain;
  logic [19:0] word_clocks;
  logic [7:0][2:0] status;
  logic [7:0][5:0][6:0] zero;
  logic [7:0][5:0][7:0] density;
  logic [7:0][2:0][7:0] margin;
  logic [7:0][9:0] evaluations;

  hydas_registers registers (
    .wck, .reset_n(wck_reset_n),
    .command_request, .command_train, .command_acknowledge, .start_train, .start_retrain,
    .access_request, .access_write, .access_acknowledge,
    .address(reg_addr), .write_data(reg_wdata), .read_data(access_data),
    .busy, .done, .busy_report, .done_report,
    .wait_words, .timeout_reset, .timeout_retrain, .weights_log2,
    .dly, .word_clocks, .status, .boost, .dac_code, .zero, .density, .margin, .evaluations
  );

  // training core
  logic [47:0] core_dec [8];
  logic [2:0] core_boost [8];
  logic [6:0] core_dac_code [8][6];
  logic [2:0] core_status [8];
  logic [6:0] core_zero [8][6];
  logic [7:0] core_density [8][6];
  logic [7:0] core_margin [8][3];
  logic [9:0] core_evaluations [8];

  hydas_core core (
    .wck, .rst_n(wck_reset_n), .start_train, .start_retrain,
    .dec(core_dec), .wait_words, .timeout_reset, .timeout_retrain, .weights_log2,
    .boost(core_boost), .dac_code(core_dac_code), .trim, .dly, .busy, .done, .word_clocks,
    .status(core_status), .zero(core_zero), .density(core_density), .margin(core_margin),
    .evaluations(core_evaluations)
  );

  for (genvar b = 0; b < 8; b++) begin : core_bits
    assign core_dec[b] = decisions[b];
    assign boost[b] = core_boost[b];
    assign status[b] = core_status[b];
    assign evaluations[b] = core_evaluations[b];
    for (genvar s = 0; s < 6; s++) begin : slicers
      assign dac_code[b][s] = core_dac_code[b][s];
      assign zero[b][s] = core_zero[b][s];
      assign density[b][s] = core_density[b][s];
    end
    for (genvar l = 0; l < 3; l++) begin : levels
      assign margin[b][l] = core_margin[b][l];
    end
  end

endmodule
