module hydas_slicer (
  input  logic       wck,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic       init,
  input  logic       load,
  input  logic [6:0] set_code,
  input  logic       counting,
  input  logic       probe_end,
  input  logic [3:0] probe,
  input  logic [5:0] target,
  input  logic [3:0] ones,
  input  logic       mismatch,
  output logic [6:0] code,
  output logic [6:0] zero,
  output logic       rail,
  output logic [6:0] cross_first,
  output logic [6:0] cross_next,
  output logic       pass_set,
  output logic [7:0] up,
  output logic [7:0] down,
  output logic       found,
  output logic [6:0] nearest
);

  localparam logic [1:0] TRIM = 2'd1;
  localparam logic [1:0] CROSS = 2'd2;
  localparam logic [1:0] EVAL = 2'd3;

  // probe window
  logic [6:0] ones_total, ones_sum;
  logic failed_any, probe_pass;

  assign ones_total = ones_sum + 7'(ones);
  assign probe_pass = !(failed_any || mismatch);

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      ones_sum <= '0;
      failed_any <= 1'b0;
    end else if (probe_end || init || load) begin
      ones_sum <= '0;
      failed_any <= 1'b0;
    end else if (counting) begin
      ones_sum <= ones_total;
      failed_any <= failed_any || mismatch;
    end

  // trim and crossing bisections
  logic [6:0] low, high, middle;
  logic seen_one, seen_zero, trim_one, below;

  assign middle = 7'((8'(low) + 8'(high)) >> 1);
  assign trim_one = ones_total >= 7'd16;
  assign below = ones_total <= 7'(target);
  assign cross_next = below ? low : middle + 7'd1;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      low <= '0;
      high <= 7'd127;
      seen_one <= 1'b0;
      seen_zero <= 1'b0;
      zero <= 7'd64;
      rail <= 1'b0;
      cross_first <= '0;
    end else begin
      if (probe_end && mode == TRIM) begin
        if (trim_one) low <= middle + 7'd1;
        else high <= middle;
        seen_one <= seen_one || trim_one;
        seen_zero <= seen_zero || !trim_one;
        if (probe == 4'd6) begin
          zero <= trim_one ? middle + 7'd1 : low;
          rail <= ((trim_one ? middle + 7'd1 : low) == 7'd127 && !(seen_zero || !trim_one))
                  || ((trim_one ? middle + 7'd1 : low) == 7'd0 && !(seen_one || trim_one));
        end
      end else if (probe_end && mode == CROSS) begin
        if (probe == 4'd6 || probe == 4'd13) begin
          low <= '0;
          high <= 7'd127;
          if (probe == 4'd6) cross_first <= cross_next;
        end else if (below) high <= middle;
        else low <= middle + 7'd1;
      end

      // a new step starts its bisections afresh
      if (init) begin
        low <= '0;
        high <= 7'd127;
        seen_one <= 1'b0;
        seen_zero <= 1'b0;
      end
    end

  // margin engine
  // probe 0 takes the set code, probes 1 to 7 search upwards and 8 to 14
  // downwards. A passing set code is bracketed by bisection, a failing one
  // looks for the nearest pass at 1, 2, 4 .. 64 codes.
  logic [6:0] set;
  logic [7:0] passed, failing;
  logic [2:0] power;
  logic upward, spare;
  logic [7:0] distance, reach, target_code;
  logic found_down;
  logic [6:0] nearest_down;

  assign upward = probe <= 4'd7;
  assign power = upward ? 3'(probe - 4'd1) : 3'(probe - 4'd8);
  assign distance = (passed + failing) >> 1;
  assign reach = pass_set ? distance : 8'd1 << power;
  assign target_code = upward ? 8'(set) + reach : 8'(set) - reach;
  assign spare = pass_set ? failing - passed <= 8'd1
                          : (upward ? found : found_down) || target_code > 8'd127;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      set <= '0;
      pass_set <= 1'b0;
      passed <= '0;
      failing <= '0;
      up <= '0;
      down <= '0;
      found <= 1'b0;
      nearest <= '0;
      found_down <= 1'b0;
      nearest_down <= '0;
    end else if (load) begin
      set <= set_code;
      found <= 1'b0;
      found_down <= 1'b0;
    end else if (probe_end && mode == EVAL) begin
      if (probe == 4'd0) begin
        pass_set <= probe_pass;
        passed <= '0;
        failing <= 8'd128 - 8'(set);
      end else if (pass_set) begin
        if (!spare) begin
          if (probe_pass) passed <= distance;
          else failing <= distance;
        end
        if (probe == 4'd7) begin
          up <= spare || probe_pass ? failing : distance;
          passed <= '0;
          failing <= 8'(set) + 8'd1;
        end
        if (probe == 4'd14) down <= spare || probe_pass ? failing : distance;
      end else if (!spare && probe_pass) begin
        if (upward) begin
          found <= 1'b1;
          nearest <= 7'(reach);
        end else begin
          found_down <= 1'b1;
          nearest_down <= 7'(reach);
        end
      end
      // the nearest of both directions, once the downward search is over
      if (probe == 4'd14 && !pass_set) begin
        if (!spare && probe_pass && (!found || 7'(reach) < nearest)) begin
          found <= 1'b1;
          nearest <= 7'(reach);
        end else if (found_down && (!found || nearest_down < nearest)) begin
          found <= 1'b1;
          nearest <= nearest_down;
        end
      end
    end

  // presented code
  always_comb
    case (mode)
      TRIM, CROSS: code = middle;
      EVAL: code = probe == 4'd0 || spare ? set : 7'(target_code);
      default: code = set;
    endcase

endmodule
