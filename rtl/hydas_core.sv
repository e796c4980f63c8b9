module hydas_core (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        start_train,
  input  logic        start_retrain,
  input  logic [47:0] dec [8],
  input  logic [5:0]  wait_words,
  input  logic [9:0]  timeout_reset,
  input  logic [9:0]  timeout_retrain,
  input  logic [5:0]  weights_log2,
  output logic [2:0]  boost [8],
  output logic [6:0]  dac_code [8][6],
  output logic [7:0]  trim,
  output logic [5:0]  dly,
  output logic        busy,
  output logic        done,
  output logic [19:0] word_clocks,
  output logic [2:0]  status [8],
  output logic [6:0]  zero [8][6],
  output logic [7:0]  density [8][6],
  output logic [7:0]  margin [8][3],
  output logic [9:0]  evaluations [8]
);

  // byte sequence
  logic start, retrain, init, counting, probe_end, capture, search;
  logic begin_search, eval_load, result_load, result_valid, row_update, finish_done;
  logic trim_step;
  logic [1:0] slicer_mode, present, purpose, source, column;
  logic [3:0] probe, row;
  logic [6:0] window;
  logic [8:0] centre_errors [8];
  logic [7:0] boost_retry, stopped, counted, retry;
  logic signed [9:0] row_worst [8];
  logic signed [11:0] row_sum [8];
  logic row_chosen, symbol_later, symbol_earlier;

  hydas_sequencer sequencer (
    .wck, .rst_n, .start_train, .start_retrain, .wait_words,
    .centre_errors, .boost_retry, .stopped, .counted, .row_worst, .row_sum,
    .start, .retrain, .retry, .slicer_mode, .present, .init, .counting, .probe_end, .probe, .purpose,
    .capture, .search, .source, .column, .row, .begin_search, .eval_load, .result_load, .result_valid,
    .row_update, .row_chosen, .symbol_later, .symbol_earlier, .finish_done, .window, .trim(trim_step), .dly, .busy, .done,
    .word_clocks
  );

  assign trim = {8{trim_step}};

  // bits
  logic [9:0] limit;

  assign limit = retrain ? timeout_retrain : timeout_reset;

  for (genvar b = 0; b < 8; b++) begin : bits
    logic signed [11:0] take [4], outcome [4], start_vertex [4], result_vertex [4];
    logic signed [9:0] result_margin [3], outcome_worst;
    logic [13:0] result_excess;
    logic result_feasible, take_valid, converged, evaluated;
    logic [6:0] bit_code [6], bit_zero [6];
    logic [7:0] bit_density [6];
    logic [7:0] bit_margin [3];

    hydas_bit dq (
      .wck, .rst_n, .dec(dec[b]), .window,
      .start, .retrain, .retry(retry[b]), .slicer_mode, .present, .init, .counting, .probe_end, .probe,
      .purpose, .capture, .search, .source, .column, .row, .take_valid, .take, .outcome, .eval_load,
      .result_load, .row_update, .row_chosen, .symbol_later, .symbol_earlier, .finish_done,
      .timed_out(!converged),
      .weights_log2,
      .boost(boost[b]), .dac_code(bit_code), .centre_errors(centre_errors[b]), .start_vertex,
      .zero(bit_zero), .evaluated, .result_vertex, .result_feasible, .result_margin, .result_excess,
      .row_worst(row_worst[b]), .row_sum(row_sum[b]), .status(status[b]), .density(bit_density),
      .margin(bit_margin)
    );

    hydas_simplex simplex (
      .wck, .rst_n, .begin_search, .retrain, .limit, .weights_log2, .start(start_vertex), .zero(bit_zero),
      .taken(eval_load), .result_valid(result_valid && evaluated), .result_vertex, .result_feasible,
      .result_margin, .result_excess, .take_valid, .take, .stopped(stopped[b]), .converged,
      .evaluations(evaluations[b]), .outcome, .outcome_worst
    );

    assign counted[b] = outcome_worst > 0;

    assign boost_retry[b] = boost[b] == 3'd7;

    for (genvar s = 0; s < 6; s++) begin : slicers
      assign dac_code[b][s] = bit_code[s];
      assign zero[b][s] = bit_zero[s];
      assign density[b][s] = bit_density[s];
    end

    for (genvar l = 0; l < 3; l++) begin : levels
      assign margin[b][l] = bit_margin[l];
    end
  end

endmodule
