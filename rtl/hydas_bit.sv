module hydas_bit (
  input  logic               wck,
  input  logic               rst_n,
  input  logic [47:0]        dec,
  input  logic [6:0]         window,

  input  logic               start,
  input  logic               retrain,
  input  logic               retry,
  input  logic [1:0]         slicer_mode,
  input  logic [1:0]         present,
  input  logic               init,
  input  logic               counting,
  input  logic               probe_end,
  input  logic [3:0]         probe,
  input  logic [1:0]         purpose,
  input  logic               capture,
  input  logic               search,

  input  logic [1:0]         source,
  input  logic [1:0]         column,
  input  logic [3:0]         row,
  input  logic               take_valid,
  input  logic signed [11:0] take [4],
  input  logic signed [11:0] outcome [4],
  input  logic               eval_load,
  input  logic               result_load,
  input  logic               row_update,
  input  logic               row_chosen,
  input  logic               symbol_later,
  input  logic               symbol_earlier,
  input  logic               finish_done,
  input  logic               timed_out,
  input  logic [5:0]         weights_log2,

  output logic [2:0]         boost,
  output logic [6:0]         dac_code [6],
  output logic [8:0]         centre_errors,
  output logic signed [11:0] start_vertex [4],
  output logic [6:0]         zero [6],
  output logic               evaluated,
  output logic signed [11:0] result_vertex [4],
  output logic               result_feasible,
  output logic signed [9:0]  result_margin [3],
  output logic [13:0]        result_excess,
  output logic signed [9:0]  row_worst,
  output logic signed [11:0] row_sum,
  output logic [2:0]         status,
  output logic [7:0]         density [6],
  output logic [7:0]         margin [3]
);

  localparam logic [1:0] PRESENT_SLICER = 2'd1;
  localparam logic [1:0] PRESENT_CENTRE = 2'd2;
  localparam logic [1:0] PRESENT_ALIGN = 2'd3;
  localparam logic [1:0] SEED = 2'd0;
  localparam logic [1:0] OUTER = 2'd1;
  localparam logic [1:0] DENSITY = 2'd2;
  localparam logic [1:0] TAKE = 2'd0;
  localparam logic [1:0] FINAL = 2'd2;
  localparam logic signed [9:0] NO_PASS = -10'sd128;

  function automatic logic [6:0] clip(input logic signed [13:0] value);
    if (value < 0) return 7'd0;
    if (value > 127) return 7'd127;
    return 7'(value);
  endfunction

  function automatic logic signed [11:0] divide_round_two(input logic signed [11:0] total);
    return (total + 12'sd1) >>> 1;
  endfunction

  // checker and reference
  logic [6:0] expected_window;
  logic [5:0] mismatch;
  logic [3:0] ones [6];
  logic [3:0] sync_errors [2];
  logic [1:0] sync_one;

  hydas_checker check (
    .wck, .rst_n, .dec, .window(expected_window),
    .mismatch, .ones, .sync_errors, .sync_one
  );

  // slicers
  logic [6:0] set_code [6], slicer_code [6], cross_first [6], cross_next [6];
  logic [5:0] target [6];
  logic [5:0] rail, pass_set, found;
  logic [7:0] up [6], down [6];
  logic [6:0] nearest [6];

  for (genvar s = 0; s < 6; s++) begin : slicers
    localparam int LEVEL = s % 3;

    // density targets: inner crossings first, then outer
    assign target[s] = probe < 4'd7 ? 6'(56 - 16*LEVEL) : 6'(40 - 16*LEVEL);

    hydas_slicer slicer (
      .wck, .rst_n, .mode(slicer_mode), .init, .load(eval_load), .set_code(set_code[s]),
      .counting, .probe_end, .probe, .target(target[s]), .ones(ones[s]), .mismatch(mismatch[s]),
      .code(slicer_code[s]), .zero(zero[s]), .rail(rail[s]), .cross_first(cross_first[s]),
      .cross_next(cross_next[s]), .pass_set(pass_set[s]), .up(up[s]), .down(down[s]),
      .found(found[s]), .nearest(nearest[s])
    );
  end

  // plateaus and seeds
  logic signed [7:0] plateau [6], mid_seed [2], outer_lower [2], outer_upper [2], density_code [6];
  logic signed [9:0] base [6];
  logic [6:0] final_code [6];
  logic reseed;

  always_comb
    for (int s = 0; s < 6; s++)
      plateau[s] = 8'((9'(cross_first[s]) + 9'(cross_next[s]) + 9'd1) >> 1) - 8'(zero[s]);

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      for (int b = 0; b < 2; b++) begin
        mid_seed[b] <= '0;
        outer_lower[b] <= '0;
        outer_upper[b] <= '0;
      end
      for (int s = 0; s < 6; s++) begin
        density_code[s] <= '0;
        base[s] <= '0;
      end
    end else begin
      // stored codes relative to their zeros and densities, before the retrain trims again
      if (start && retrain)
        for (int s = 0; s < 6; s++)
          base[s] <= 10'(dac_final(s)) - 10'(zero[s]) - 10'(density_code[s]);
      if (probe_end && slicer_mode == 2'd2 && probe == 4'd13)
        case (purpose)
          SEED:
            if (reseed)
              for (int b = 0; b < 2; b++) mid_seed[b] <= plateau[b*3 + 1];
          OUTER:
            for (int b = 0; b < 2; b++) begin
              outer_lower[b] <= plateau[b*3];
              outer_upper[b] <= plateau[b*3 + 2];
            end
          DENSITY:
            for (int s = 0; s < 6; s++) density_code[s] <= plateau[s];
          default: ;
        endcase
    end

  function automatic logic [6:0] dac_final(input int s);
    return final_code[s];
  endfunction

  // start vertex
  logic signed [11:0] seed [6];
  logic signed [11:0] level_code [3], level_low [3], level_high [3];

  always_comb begin
    for (int b = 0; b < 2; b++) begin
      seed[b*3] = 12'(outer_lower[b]);
      seed[b*3 + 1] = 12'(mid_seed[b]);
      seed[b*3 + 2] = 12'(outer_upper[b]);
      if (retrain)
        for (int l = 0; l < 3; l++) seed[b*3 + l] = seed[b*3 + l] + 12'(base[b*3 + l]);
    end
    start_vertex[0] = 12'(boost);
    for (int l = 0; l < 3; l++) begin
      level_code[l] = divide_round_two(seed[l] + seed[3 + l]);
      level_low[l] = zero[l] < zero[3 + l] ? -12'(zero[l]) : -12'(zero[3 + l]);
      level_high[l] = 12'sd127 - (zero[l] > zero[3 + l] ? 12'(zero[l]) : 12'(zero[3 + l]));
      start_vertex[3 - l] = level_code[l] < level_low[l] ? level_low[l]
                          : level_code[l] > level_high[l] ? level_high[l] : level_code[l];
    end
  end

  // alignment
  logic [6:0] captured, test_window;
  logic aligned;

  function automatic logic [6:0] advance(input logic [6:0] window_bits, input int count);
    logic [47:0] sequence_bits;
    sequence_bits = '0;
    sequence_bits[6:0] = window_bits;
    for (int k = 7; k < 48; k++) sequence_bits[k] = sequence_bits[k-7] ^ sequence_bits[k-6];
    return sequence_bits[count +: 7];
  endfunction

  logic [47:0] test_bits;
  logic test_match;

  always_comb begin
    test_bits = '0;
    test_bits[6:0] = test_window;
    for (int k = 7; k < 48; k++) test_bits[k] = test_bits[k-7] ^ test_bits[k-6];
    test_match = 1'b1;
    // bank 0's decision i is symbol 2i + 1 of the word, whose MSB is bit 4i + 2
    for (int i = 0; i < 7; i++)
      if (test_bits[4*i + 2] != captured[i]) test_match = 1'b0;
  end

  // the expected stream moves on a word each clock, and one symbol more for
  // every rotation that the search rejects. The finish moves it one symbol
  // either way to judge the eye one UI later or earlier.
  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      captured <= '0;
      test_window <= 7'h7f;
      expected_window <= 7'h7f;
      aligned <= 1'b0;
    end else if (capture) begin
      captured <= dec[14:8];
      test_window <= window;
      expected_window <= advance(window, 32);
      aligned <= 1'b0;
    end else if (search && !aligned && !test_match) begin
      test_window <= test_bits[8:2];
      expected_window <= advance(expected_window, 34);
    end else if (symbol_later) expected_window <= advance(expected_window, 34);
    else if (symbol_earlier) expected_window <= advance(expected_window, 30);
    else begin
      if (search && test_match) aligned <= 1'b1;
      expected_window <= advance(expected_window, 32);
    end

  // centring errors of both banks
  logic [7:0] sync_sum [2];
  logic [1:0] sync_any;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      sync_sum[0] <= '0;
      sync_sum[1] <= '0;
      sync_any <= '0;
    end else if (probe_end || init) begin
      sync_sum[0] <= '0;
      sync_sum[1] <= '0;
      sync_any <= '0;
    end else if (counting) begin
      sync_sum[0] <= sync_sum[0] + 8'(sync_errors[0]);
      sync_sum[1] <= sync_sum[1] + 8'(sync_errors[1]);
      sync_any <= sync_any | sync_one;
    end

  // a window without a one counts as wholly wrong
  always_comb begin
    centre_errors = '0;
    for (int b = 0; b < 2; b++)
      centre_errors = centre_errors + (sync_any[b] || sync_one[b] ? 9'(sync_sum[b]) + 9'(sync_errors[b]) : 9'd128);
  end

  // vertex under evaluation
  logic signed [11:0] vertex [4], chosen [4];
  logic [13:0] excess, chosen_excess;
  logic feasible, chosen_valid;
  logic [1:0] row_column [9], chosen_column;
  logic signed [9:0] row_best [9];
  logic signed [11:0] row_best_sum [9];
  logic [1:0] offset_column;

  // finish columns move the boost by 0, -1 and +1
  assign offset_column = source == FINAL ? chosen_column : column;

  always_comb begin
    for (int k = 0; k < 4; k++) chosen[k] = outcome[k];
    chosen_valid = 1'b1;
    if (source == TAKE) begin
      for (int k = 0; k < 4; k++) chosen[k] = take[k];
      chosen_valid = take_valid;
    end else if (offset_column == 2'd1) chosen[0] = outcome[0] - 12'sd1;
    else if (offset_column == 2'd2) chosen[0] = outcome[0] + 12'sd1;
  end

  always_comb begin
    logic signed [13:0] code;
    chosen_excess = '0;
    if (chosen[0] < 0) chosen_excess = chosen_excess + 14'(-chosen[0]);
    if (chosen[0] > 7) chosen_excess = chosen_excess + 14'(chosen[0] - 12'sd7);
    for (int s = 0; s < 6; s++) begin
      code = 14'(zero[s]) + 14'(chosen[3 - s % 3]);
      if (code < 0) chosen_excess = chosen_excess + 14'(-code);
      if (code > 127) chosen_excess = chosen_excess + 14'(code - 14'sd127);
    end
  end

  always_comb
    for (int s = 0; s < 6; s++) set_code[s] = 7'(14'(zero[s]) + 14'(chosen[3 - s % 3]));

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) vertex[k] <= '0;
      excess <= '0;
      feasible <= 1'b0;
      evaluated <= 1'b0;
    end else if (start) evaluated <= 1'b0;
    else if (eval_load) begin
      for (int k = 0; k < 4; k++) vertex[k] <= chosen[k];
      excess <= chosen_excess;
      feasible <= chosen_excess == 0;
      evaluated <= chosen_valid;
    end

  // record of an evaluation
  // each level moves to the middle of the span that both banks pass, and its
  // margin is taken at the moved code.
  logic signed [11:0] moved [4];
  logic signed [9:0] level_margin [3];

  function automatic logic signed [9:0] span_margin(input logic signed [9:0] low, input logic signed [9:0] high,
                                                     input logic signed [9:0] code);
    if (code < low) return code - low;
    if (code > high) return high - code;
    return (high - code) < (code - low) ? high - code + 10'sd1 : code - low + 10'sd1;
  endfunction

  logic signed [9:0] code [2], span_low [2], span_high [2], distance [2];
  logic signed [9:0] low, high, middle, first, second;

  always_comb begin
    low = '0;
    high = '0;
    middle = '0;
    first = '0;
    second = '0;
    for (int l = 0; l < 3; l++) level_margin[l] = '0;
    moved[0] = vertex[0];
    for (int l = 0; l < 3; l++) begin
      for (int b = 0; b < 2; b++) begin
        code[b] = 10'(zero[b*3 + l]) + 10'(vertex[3 - l]);
        span_low[b] = code[b] - 10'(down[b*3 + l]) + 10'sd1;
        span_high[b] = code[b] + 10'(up[b*3 + l]) - 10'sd1;
        if (pass_set[b*3 + l])
          distance[b] = up[b*3 + l] < down[b*3 + l] ? 10'(up[b*3 + l]) : 10'(down[b*3 + l]);
        else
          distance[b] = found[b*3 + l] ? -10'(nearest[b*3 + l]) : NO_PASS;
      end
      if (pass_set[l] && pass_set[3 + l]) begin
        first = span_low[0] - 10'(zero[l]);
        second = span_low[1] - 10'(zero[3 + l]);
        low = first > second ? first : second;
        first = span_high[0] - 10'(zero[l]);
        second = span_high[1] - 10'(zero[3 + l]);
        high = first < second ? first : second;
        middle = (low + high) >>> 1;
        moved[3 - l] = 12'(middle);
        first = span_margin(span_low[0], span_high[0], 10'(zero[l]) + middle);
        second = span_margin(span_low[1], span_high[1], 10'(zero[3 + l]) + middle);
        level_margin[l] = first < second ? first : second;
      end else begin
        moved[3 - l] = vertex[3 - l];
        level_margin[l] = distance[0] < distance[1] ? distance[0] : distance[1];
      end
    end
  end

  function automatic logic signed [9:0] worst_of(input logic feasible_record, input logic signed [9:0] lower,
                                                  input logic signed [9:0] mid, input logic signed [9:0] upper);
    logic signed [9:0] value;
    if (!feasible_record) return NO_PASS;
    value = lower;
    if (mid < value) value = mid;
    if (upper < value) value = upper;
    return value;
  endfunction

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) result_vertex[k] <= '0;
      for (int l = 0; l < 3; l++) result_margin[l] <= NO_PASS;
      result_feasible <= 1'b0;
      result_excess <= '0;
    end else if (result_load) begin
      for (int k = 0; k < 4; k++) result_vertex[k] <= feasible ? moved[k] : vertex[k];
      for (int l = 0; l < 3; l++) result_margin[l] <= feasible ? level_margin[l] : NO_PASS;
      result_feasible <= feasible;
      result_excess <= excess;
    end

  logic signed [9:0] result_worst;
  logic signed [11:0] result_sum;

  assign result_worst = worst_of(result_feasible, result_margin[0], result_margin[1], result_margin[2]);

  // weights are powers of two
  always_comb begin
    result_sum = '0;
    for (int l = 0; l < 3; l++) result_sum = result_sum + (12'(result_margin[l]) <<< weights_log2[2*l +: 2]);
  end

  // finish
  // each row keeps the best of its boost columns by worst margin and then
  // weighted sum, the first column on a tie, and the last evaluation puts
  // every slicer at the middle of its own passing span. The column of the
  // byte's best row is kept as the row is chosen, because the other eye's
  // rows reuse the row keys.
  logic [2:0] final_status;
  logic signed [9:0] final_margin [3];
  logic signed [9:0] settle_margin [6];
  logic [6:0] settle_code [6];
  logic column_better;

  assign column_better = column == 2'd0 || result_worst > row_best[row]
                         || (result_worst == row_best[row] && result_sum > row_best_sum[row]);
  assign row_worst = column_better ? result_worst : row_best[row];
  assign row_sum = column_better ? result_sum : row_best_sum[row];

  always_comb
    for (int s = 0; s < 6; s++) begin
      settle_code[s] = clip(14'(zero[s]) + 14'(result_vertex[3 - s % 3]));
      settle_margin[s] = NO_PASS;
      if (result_feasible) begin
        if (pass_set[s]) begin
          settle_code[s] = 7'((10'(set_latched(s)) * 10'd2 + 10'(up[s]) - 10'(down[s])) >> 1);
          settle_margin[s] = span_margin(10'(set_latched(s)) - 10'(down[s]) + 10'sd1,
                                         10'(set_latched(s)) + 10'(up[s]) - 10'sd1, 10'(settle_code[s]));
        end else settle_margin[s] = found[s] ? -10'(nearest[s]) : NO_PASS;
      end
    end

  logic signed [9:0] settle_worst;

  always_comb begin
    settle_worst = settle_margin[0];
    for (int s = 1; s < 6; s++)
      if (settle_margin[s] < settle_worst) settle_worst = settle_margin[s];
  end

  function automatic logic [6:0] set_latched(input int s);
    return 7'(14'(zero[s]) + 14'(vertex[3 - s % 3]));
  endfunction

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      for (int l = 0; l < 3; l++) final_margin[l] <= NO_PASS;
      for (int s = 0; s < 6; s++) final_code[s] <= 7'd64;
      for (int r = 0; r < 9; r++) begin
        row_best[r] <= NO_PASS;
        row_best_sum[r] <= '0;
        row_column[r] <= '0;
      end
      chosen_column <= '0;
      final_status <= '0;
    end else begin
      if (row_update && column_better) begin
        row_best[row] <= result_worst;
        row_best_sum[row] <= result_sum;
        row_column[row] <= column;
      end
      if (row_chosen) chosen_column <= column_better ? column : row_column[row];
      if (finish_done) begin
        for (int s = 0; s < 6; s++) final_code[s] <= settle_code[s];
        for (int l = 0; l < 3; l++)
          final_margin[l] <= settle_margin[l] < settle_margin[3 + l] ? settle_margin[l] : settle_margin[3 + l];
        final_status <= {|rail, settle_worst <= 0, timed_out};
      end
    end

  // boost
  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) boost <= 3'd4;
    else if (start && !retrain) boost <= 3'd4;
    else if (retry) boost <= 3'd7;
    else if (eval_load && chosen_valid && chosen_excess == 0) boost <= 3'(chosen[0]);
    else if (finish_done) boost <= 3'(result_vertex[0]);

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) reseed <= 1'b1;
    else if (start) reseed <= 1'b1;
    else if (init && slicer_mode == 2'd0 && present == PRESENT_CENTRE) reseed <= retry;

  // presented codes
  always_comb
    for (int s = 0; s < 6; s++)
      case (present)
        PRESENT_SLICER: dac_code[s] = slicer_code[s];
        PRESENT_CENTRE: dac_code[s] = s % 3 == 1 ? clip(14'(zero[s]) + 14'(mid_seed[s / 3])) : 7'd64;
        PRESENT_ALIGN: dac_code[s] = clip(14'(zero[s]) + 14'(start_vertex[3 - s % 3]));
        default: dac_code[s] = dac_final(s);
      endcase

  // registers
  assign status = final_status;

  always_comb begin
    for (int s = 0; s < 6; s++) density[s] = density_code[s];
    for (int l = 0; l < 3; l++) margin[l] = 8'(final_margin[l]);
  end

endmodule
