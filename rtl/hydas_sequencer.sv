module hydas_sequencer (
  input  logic              wck,
  input  logic              rst_n,
  input  logic              start_train,
  input  logic              start_retrain,
  input  logic [5:0]        wait_words,

  input  logic [8:0]        centre_errors [8],
  input  logic [7:0]        boost_retry,
  input  logic [7:0]        stopped,
  input  logic [7:0]        counted,
  input  logic signed [9:0] row_worst [8],
  input  logic signed [11:0] row_sum [8],

  output logic              start,
  output logic              retrain,
  output logic [7:0]        retry,
  output logic [1:0]        slicer_mode,
  output logic [1:0]        present,
  output logic              init,
  output logic              counting,
  output logic              probe_end,
  output logic [3:0]        probe,
  output logic [1:0]        purpose,
  output logic              capture,
  output logic              search,
  output logic [1:0]        source,
  output logic [1:0]        column,
  output logic [3:0]        row,
  output logic              begin_search,
  output logic              eval_load,
  output logic              result_load,
  output logic              result_valid,
  output logic              row_update,
  output logic              row_chosen,
  output logic              symbol_later,
  output logic              symbol_earlier,
  output logic              finish_done,
  output logic [6:0]        window,
  output logic              trim,
  output logic [5:0]        dly,
  output logic              busy,
  output logic              done,
  output logic [19:0]       word_clocks
);

  localparam logic [1:0] MODE_TRIM = 2'd1;
  localparam logic [1:0] MODE_CROSS = 2'd2;
  localparam logic [1:0] MODE_EVAL = 2'd3;
  localparam logic [1:0] PRESENT_FINAL = 2'd0;
  localparam logic [1:0] PRESENT_SLICER = 2'd1;
  localparam logic [1:0] PRESENT_CENTRE = 2'd2;
  localparam logic [1:0] PRESENT_ALIGN = 2'd3;
  localparam logic [1:0] SEED = 2'd0;
  localparam logic [1:0] OUTER = 2'd1;
  localparam logic [1:0] DENSITY = 2'd2;
  localparam logic [1:0] TAKE = 2'd0;
  localparam logic [1:0] OUTCOME = 2'd1;
  localparam logic [1:0] FINAL = 2'd2;

  // the PRBS7 window of the word issued two clocks before word 0
  localparam logic [6:0] FIRST_WINDOW = 7'b1001000;
  localparam logic [5:0] RESET_DELAY = 6'd32;

  typedef enum logic [2:0] {
    IDLE, BIAS, TRIM, PLATEAU, CENTRE, ALIGN, SLOTS, DONE
  } step_t;

  step_t step;
  logic retrain_held;
  logic [19:0] words;
  logic [10:0] tick;
  logic [10:0] probe_words, count_from;
  logic [3:0] last_probe;
  logic [5:0] dly_held, dly_initial;
  logic retried, finishing;

  assign start = start_train || start_retrain;
  assign retrain = start ? start_retrain : retrain_held;
  assign busy = step != IDLE && step != DONE;
  assign done = step == DONE;

  // probe structure of each step
  always_comb begin
    probe_words = 11'(wait_words) + 11'd16;
    count_from = 11'(wait_words);
    last_probe = 4'd14;
    case (step)
      TRIM: begin
        probe_words = 11'(wait_words) + 11'd4;
        last_probe = 4'd6;
      end
      PLATEAU: begin
        probe_words = 11'(wait_words) + 11'd8;
        last_probe = 4'd13;
      end
      default: ;
    endcase
  end

  logic in_probe, last_word, probe_over;
  logic [10:0] probe_tick;

  // slots begin with eight words of bookkeeping
  assign in_probe = step == TRIM || step == PLATEAU || (step == SLOTS && tick >= 11'd8);
  assign probe_over = in_probe && probe_tick == probe_words - 11'd1;

  // centring sweep, arrivals two words behind the presented code
  logic [5:0] sweep_code [3];
  logic [4:0] sweep_phase [3];
  logic [2:0] sweep_on;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 3; k++) begin
        sweep_code[k] <= '0;
        sweep_phase[k] <= '0;
      end
      sweep_on <= '0;
    end else begin
      if (step == CENTRE && tick == 11'(wait_words) - 11'd3) begin
        sweep_on[0] <= 1'b1;
        sweep_code[0] <= '0;
        sweep_phase[0] <= '0;
      end else if (step != CENTRE) sweep_on[0] <= 1'b0;
      else if (sweep_on[0]) begin
        sweep_phase[0] <= sweep_phase[0] == 5'd16 ? 5'd0 : sweep_phase[0] + 5'd1;
        if (sweep_phase[0] == 5'd16) sweep_code[0] <= sweep_code[0] + 6'd1;
      end
      for (int k = 1; k < 3; k++) begin
        sweep_on[k] <= sweep_on[k-1] && step == CENTRE;
        sweep_code[k] <= sweep_code[k-1];
        sweep_phase[k] <= sweep_phase[k-1];
      end
    end

  logic sweep_count, sweep_end, sweep_last;

  assign sweep_count = step == CENTRE && sweep_on[2] && sweep_phase[2] != 5'd0;
  assign sweep_end = step == CENTRE && sweep_on[2] && sweep_phase[2] == 5'd16;
  assign sweep_last = sweep_end && sweep_code[2] == 6'd63;

  assign counting = (in_probe && probe_tick >= count_from) || sweep_count;
  assign probe_end = probe_over || sweep_end;
  assign last_word = probe_over && probe == last_probe;

  // sweep results per code
  // every bit keeps its own clean flags and errors, because the window is
  // common only to the bits that found a clean code of their own.
  logic [7:0] clean_now, live, live_next, counted_bits;
  logic [3:0] post;
  logic [7:0] clean_map [64];
  logic [8:0] error_map [64][8];

  always_comb
    for (int b = 0; b < 8; b++) clean_now[b] = centre_errors[b] == 9'd0;

  assign live_next = (sweep_code[2] == 6'd0 ? 8'd0 : live) | clean_now;
  assign counted_bits = live == 8'd0 ? 8'hff : live;

  // codes shift in one at a time and out eight at a time, so that no wide
  // read multiplexer is needed
  always_ff @(posedge wck)
    if (sweep_end) begin
      for (int d = 0; d < 63; d++) begin
        clean_map[d] <= clean_map[d + 1];
        for (int b = 0; b < 8; b++) error_map[d][b] <= error_map[d + 1][b];
      end
      clean_map[63] <= clean_now;
      for (int b = 0; b < 8; b++) error_map[63][b] <= centre_errors[b];
    end else if (post[3])
      for (int d = 0; d < 56; d++) begin
        clean_map[d] <= clean_map[d + 8];
        for (int b = 0; b < 8; b++) error_map[d][b] <= error_map[d + 8][b];
      end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) live <= '0;
    else if (sweep_end) live <= live_next;

  // widest window and the widest of the other runs, eight codes a clock
  // after the sweep. Runs rank by length, the first of equal runs in sweep
  // order, and each keeps its place among the runs.
  logic [11:0] least_errors, next_least, code_errors;
  logic [5:0] least_code, run_start, best_start, best_end, next_least_code, next_run_start;
  logic [5:0] next_best_start, next_best_end, code_index, run_end;
  logic in_run, found_run, next_in_run, next_found_run, code_clean, run_closes;
  logic [6:0] run_length, best_length;
  logic [5:0] runs, next_runs, best_place, next_best_place, other_place, next_other_place;
  logic [5:0] other_start, other_end, next_other_start, next_other_end;
  logic [6:0] other_length, next_other_length;
  logic found_other, next_found_other;

  always_comb begin
    next_least = least_errors;
    next_least_code = least_code;
    next_in_run = in_run;
    next_run_start = run_start;
    next_found_run = found_run;
    next_best_start = best_start;
    next_best_end = best_end;
    next_runs = runs;
    next_best_place = best_place;
    next_found_other = found_other;
    next_other_place = other_place;
    next_other_start = other_start;
    next_other_end = other_end;
    next_other_length = other_length;
    code_errors = '0;
    code_clean = 1'b0;
    code_index = '0;
    run_closes = 1'b0;
    run_end = '0;
    run_length = '0;
    best_length = '0;
    for (int k = 0; k < 8; k++) begin
      code_index = 6'(post[2:0]) * 6'd8 + 6'(k);
      code_clean = &(clean_map[k] | ~counted_bits) && live != 8'd0;
      code_errors = '0;
      for (int b = 0; b < 8; b++)
        if (counted_bits[b]) code_errors = code_errors + 12'(error_map[k][b]);
      if (code_index == 6'd0 || code_errors < next_least) begin
        next_least = code_errors;
        next_least_code = code_index;
      end
      if (code_clean && !next_in_run) next_run_start = code_index;

      // a run closes at the first dirty code, or after the last code
      run_closes = (next_in_run && !code_clean) || (code_clean && code_index == 6'd63);
      run_end = code_clean ? 6'd63 : code_index - 6'd1;
      run_length = 7'(run_end) - 7'(next_run_start) + 7'd1;
      best_length = 7'(next_best_end) - 7'(next_best_start) + 7'd1;
      if (run_closes) begin
        if (!next_found_run || run_length > best_length) begin
          if (next_found_run) begin
            next_found_other = 1'b1;
            next_other_place = next_best_place;
            next_other_start = next_best_start;
            next_other_end = next_best_end;
            next_other_length = best_length;
          end
          next_found_run = 1'b1;
          next_best_start = next_run_start;
          next_best_end = run_end;
          next_best_place = next_runs;
        end else if (!next_found_other || run_length > next_other_length) begin
          next_found_other = 1'b1;
          next_other_place = next_runs;
          next_other_start = next_run_start;
          next_other_end = run_end;
          next_other_length = run_length;
        end
        next_runs = next_runs + 6'd1;
      end
      next_in_run = code_clean;
    end
  end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      least_errors <= '0;
      least_code <= '0;
      run_start <= '0;
      best_start <= '0;
      best_end <= '0;
      in_run <= 1'b0;
      found_run <= 1'b0;
      runs <= '0;
      best_place <= '0;
      found_other <= 1'b0;
      other_place <= '0;
      other_start <= '0;
      other_end <= '0;
      other_length <= '0;
    end else if (step == CENTRE && sweep_last) begin
      in_run <= 1'b0;
      found_run <= 1'b0;
      runs <= '0;
      found_other <= 1'b0;
    end else if (post[3]) begin
      least_errors <= next_least;
      least_code <= next_least_code;
      run_start <= next_run_start;
      best_start <= next_best_start;
      best_end <= next_best_end;
      in_run <= next_in_run;
      found_run <= next_found_run;
      runs <= next_runs;
      best_place <= next_best_place;
      found_other <= next_found_other;
      other_place <= next_other_place;
      other_start <= next_other_start;
      other_end <= next_other_end;
      other_length <= next_other_length;
    end

  logic [5:0] centre_code;

  assign centre_code = next_found_run ? 6'((7'(next_best_start) + 7'(next_best_end)) >> 1) : next_least_code;

  // the other eye is the next symbol's or the one before, whatever runs lie
  // between. A run cut off by an end of the line is centred half the widest
  // run from its inner edge, because its eye goes on past the end.
  logic signed [2:0] eye_shift;
  logic [5:0] other_centre, best_half;
  logic other_eye;

  assign eye_shift = other_place > best_place ? 3'sd1 : -3'sd1;
  assign other_eye = found_other;

  always_comb begin
    best_half = 6'((7'(best_end) - 7'(best_start) + 7'd1) >> 1);
    other_centre = 6'((7'(other_start) + 7'(other_end)) >> 1);
    if (other_start == 6'd0 && other_end != 6'd63)
      other_centre = other_end < best_half ? 6'd0 : other_end - best_half;
    else if (other_end == 6'd63 && other_start != 6'd0)
      other_centre = 7'(other_start) + 7'(best_half) > 7'd63 ? 6'd63 : other_start + best_half;
  end

  // finish: DLY rows around the centre of the widest run and then around the
  // other eye's, boost columns 0, -1 and +1
  logic [5:0] centre_held, slot_centre, next_centre, next_low, chosen_dly, candidate;
  logic signed [9:0] byte_worst, chosen_worst;
  logic signed [14:0] byte_sum, chosen_sum;
  logic [5:0] candidate_distance, chosen_distance;
  logic [1:0] slot_column, next_column, last_column;
  logic [3:0] slot_row, next_row;
  logic slot_final, next_final, finish_eval, slot_other, next_other, chosen_other, row_better;

  function automatic logic [5:0] finish_low(input logic [5:0] centre);
    return centre < 6'd4 ? 6'd0 : centre > 6'd59 ? 6'd55 : centre - 6'd4;
  endfunction

  assign last_column = retrain ? 2'd0 : 2'd2;

  always_comb begin
    byte_worst = 10'sd511;
    byte_sum = '0;
    for (int b = 0; b < 8; b++)
      if (counted == 8'd0 || counted[b]) begin
        if (row_worst[b] < byte_worst) byte_worst = row_worst[b];
        byte_sum = byte_sum + 15'(row_sum[b]);
      end
    slot_centre = slot_other ? other_centre : centre_held;
    next_centre = next_other ? other_centre : centre_held;
    next_low = finish_low(next_centre);
    candidate = finish_low(slot_centre) + 6'(slot_row);
    candidate_distance = candidate > slot_centre ? candidate - slot_centre : slot_centre - candidate;
  end

  // rows rank by byte worst, byte sum, the widest run's eye, and then nearness
  // to their own eye's centre
  assign row_better = (slot_row == 4'd0 && !slot_other) || byte_worst > chosen_worst
                      || (byte_worst == chosen_worst && (byte_sum > chosen_sum
                                                         || (byte_sum == chosen_sum && slot_other == chosen_other
                                                             && candidate_distance < chosen_distance)));

  // strobes of the slot after the last one
  logic [1:0] tail;

  assign result_load = (step == SLOTS && tick == 11'd0) || tail[0];
  assign result_valid = step == SLOTS && tick == 11'd1 && !finishing;
  assign row_update = step == SLOTS && finishing && tick == 11'd1 && finish_eval;
  assign row_chosen = row_update && slot_column == last_column && row_better;
  assign finish_done = tail[1];
  assign eval_load = step == SLOTS && tick == 11'd7;
  assign source = !finishing && !(&stopped) ? TAKE : next_final ? FINAL : OUTCOME;
  assign column = tick == 11'd7 ? next_column : slot_column;
  assign row = tick == 11'd7 ? next_row : slot_row;

  logic first_slot;

  assign begin_search = step == SLOTS && tick == 11'd0 && first_slot;

  // expected streams moved by the other eye's place against the widest run.
  // A slot's shift is set with its codes and moves one symbol a clock from
  // the first probe word, so its one step is over within the shortest probe
  // wait of three words.
  logic signed [2:0] shift, shift_target;

  assign symbol_later = shift < shift_target;
  assign symbol_earlier = shift > shift_target;

  // what the bits run and show
  always_comb begin
    slicer_mode = 2'd0;
    present = PRESENT_FINAL;
    case (step)
      TRIM: begin
        slicer_mode = MODE_TRIM;
        present = PRESENT_SLICER;
      end
      PLATEAU: begin
        slicer_mode = MODE_CROSS;
        present = PRESENT_SLICER;
      end
      CENTRE: present = PRESENT_CENTRE;
      ALIGN: present = PRESENT_ALIGN;
      SLOTS: begin
        slicer_mode = MODE_EVAL;
        present = PRESENT_SLICER;
      end
      default: ;
    endcase
  end

  assign trim = step == TRIM;
  assign capture = step == ALIGN && tick == 11'(wait_words);
  assign search = step == ALIGN && tick > 11'(wait_words);
  assign dly = step == CENTRE ? (sweep_on[0] ? sweep_code[0] : 6'd0) : dly_held;

  logic centre_retry;

  assign retry = sweep_last && !retried ? ~live_next & ~boost_retry : 8'd0;
  assign centre_retry = retry != 8'd0;

  // next step
  logic step_over;
  logic [10:0] step_words;

  always_comb begin
    step_words = 11'd64;
    if (step == CENTRE) step_words = 11'(wait_words) + 11'd1088;
    if (step == ALIGN) step_words = 11'(wait_words) + 11'd128;
    if (step == SLOTS) step_words = 11'd8 + 11'd15 * probe_words;
  end

  assign step_over = (step == BIAS && tick == 11'd63) || last_word || (step == CENTRE && sweep_last)
                     || (step == ALIGN && tick == step_words - 11'd1);

  assign init = start_train || (step == BIAS && step_over) || ((step == TRIM || step == PLATEAU) && last_word)
                || (step == CENTRE && sweep_last);

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      step <= IDLE;
      tick <= '0;
      probe_tick <= '0;
      probe <= '0;
      purpose <= SEED;
      retrain_held <= 1'b0;
      retried <= 1'b0;
      finishing <= 1'b0;
      first_slot <= 1'b0;
      dly_held <= RESET_DELAY;
      dly_initial <= RESET_DELAY;
      centre_held <= RESET_DELAY;
      chosen_dly <= '0;
      chosen_worst <= '0;
      post <= '0;
      slot_column <= '0;
      slot_row <= '0;
      slot_final <= 1'b0;
      next_column <= '0;
      next_row <= '0;
      next_final <= 1'b0;
      finish_eval <= 1'b0;
      slot_other <= 1'b0;
      next_other <= 1'b0;
      chosen_other <= 1'b0;
      chosen_sum <= '0;
      chosen_distance <= '0;
      shift <= '0;
      shift_target <= '0;
      tail <= '0;
      words <= '0;
      word_clocks <= '0;
      window <= FIRST_WINDOW;
    end else begin
      tail <= {tail[0], 1'b0};

      // the centred DLY is ready eight words into the outer seeds
      if (step == CENTRE && sweep_last && !centre_retry) post <= 4'b1000;
      else if (post[3]) begin
        post <= post[2:0] == 3'd7 ? 4'd0 : post + 4'd1;
        if (post[2:0] == 3'd7) dly_held <= centre_code;
      end

      if (busy) begin
        words <= words + 20'd1;
        window <= advance32(window);
      end

      if (symbol_later) shift <= shift + 3'sd1;
      else if (symbol_earlier) shift <= shift - 3'sd1;

      if (probe_over) probe <= probe == last_probe ? 4'd0 : probe + 4'd1;
      if (probe_over || step_over || (step == SLOTS && tick == 11'd7)) probe_tick <= '0;
      else probe_tick <= probe_tick + 11'd1;

      if (start) begin
        if (start_retrain) step <= BIAS;
        else step <= TRIM;
        tick <= '0;
        probe_tick <= '0;
        probe <= '0;
        purpose <= SEED;
        retrain_held <= start_retrain;
        retried <= 1'b0;
        finishing <= 1'b0;
        shift <= '0;
        shift_target <= '0;
        tail <= '0;
        words <= '0;
        window <= FIRST_WINDOW;
        if (start_train) dly_held <= RESET_DELAY;
        dly_initial <= start_train ? RESET_DELAY : dly_held;
      end else if (busy) begin
        tick <= tick + 11'd1;
        case (step)
          BIAS:
            if (step_over) begin
              step <= TRIM;
              tick <= '0;
            end

          TRIM:
            if (step_over) begin
              step <= PLATEAU;
              purpose <= SEED;
              tick <= '0;
            end

          PLATEAU:
            if (step_over) begin
              tick <= '0;
              case (purpose)
                SEED: step <= CENTRE;
                OUTER: step <= ALIGN;
                default: begin
                  step <= DONE;
                  word_clocks <= words + 20'd1;
                end
              endcase
            end

          CENTRE:
            if (step_over) begin
              tick <= '0;
              step <= PLATEAU;
              if (centre_retry) begin
                retried <= 1'b1;
                purpose <= SEED;
                dly_held <= dly_initial;
              end else purpose <= OUTER;
            end

          ALIGN:
            if (step_over) begin
              tick <= '0;
              step <= SLOTS;
              first_slot <= 1'b1;
              finishing <= 1'b0;
              centre_held <= dly_held;
              next_column <= '0;
              next_row <= '0;
              next_final <= 1'b0;
              slot_final <= 1'b0;
              next_other <= 1'b0;
              slot_other <= 1'b0;
            end

          SLOTS: begin
            if (tick == 11'd0) first_slot <= 1'b0;

            // the search is over once no bit takes another measurement
            if (tick == 11'd7 && (finishing || &stopped)) begin
              finishing <= 1'b1;
              finish_eval <= !next_final;
              slot_column <= next_column;
              slot_row <= next_row;
              slot_final <= next_final;
              slot_other <= next_other;
              dly_held <= next_final ? chosen_dly : next_low + 6'(next_row);
              if (next_final) shift_target <= chosen_other ? eye_shift : 3'sd0;
              else shift_target <= next_other ? eye_shift : 3'sd0;
              if (next_row == 4'd8) begin
                next_row <= '0;
                if (next_column == last_column) begin
                  next_column <= '0;
                  if (other_eye && !next_other) next_other <= 1'b1;
                  else next_final <= 1'b1;
                end else next_column <= next_column + 2'd1;
              end else next_row <= next_row + 4'd1;
            end

            // a row is judged once its last column is in
            if (row_chosen) begin
              chosen_worst <= byte_worst;
              chosen_sum <= byte_sum;
              chosen_other <= slot_other;
              chosen_distance <= candidate_distance;
              chosen_dly <= candidate;
            end

            if (tick == step_words - 11'd1) begin
              tick <= '0;
              if (finishing && slot_final) begin
                tail <= 2'b01;
                finishing <= 1'b0;
                step <= PLATEAU;
                purpose <= DENSITY;
              end
            end
          end

          default: ;
        endcase
      end
    end

  function automatic logic [6:0] advance32(input logic [6:0] window_bits);
    logic [38:0] sequence_bits;
    sequence_bits = '0;
    sequence_bits[6:0] = window_bits;
    for (int k = 7; k < 39; k++) sequence_bits[k] = sequence_bits[k-7] ^ sequence_bits[k-6];
    return sequence_bits[38:32];
  endfunction

endmodule
