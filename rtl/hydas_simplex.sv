module hydas_simplex (
  input  logic               wck,
  input  logic               rst_n,
  input  logic               begin_search,
  input  logic               retrain,
  input  logic [9:0]         limit,
  input  logic [5:0]         weights_log2,
  input  logic signed [11:0] start [4],
  input  logic [6:0]         zero [6],
  input  logic               taken,
  input  logic               result_valid,
  input  logic signed [11:0] result_vertex [4],
  input  logic               result_feasible,
  input  logic signed [9:0]  result_margin [3],
  input  logic [13:0]        result_excess,
  output logic               take_valid,
  output logic signed [11:0] take [4],
  output logic               stopped,
  output logic               converged,
  output logic [9:0]         evaluations,
  output logic signed [11:0] outcome [4],
  output logic signed [9:0]  outcome_worst
);

  localparam logic signed [9:0] NO_PASS = -10'sd128;

  typedef enum logic [3:0] {
    IDLE, WAIT, COST_A, COST_B, DECIDE, SORT, TOP, STOP
  } state_t;

  typedef enum logic [2:0] {
    INITIAL, REFLECT, EXPAND, CONTRACT, SHRINK, RESTART
  } phase_t;

  state_t state;
  phase_t phase;

  // vertices in rank order, with their records and costs
  logic signed [11:0] vertex [5][4];
  logic signed [9:0] margin [5][3];
  logic feasible [5];
  logic [13:0] excess [5];
  logic signed [41:0] cost [5];

  logic signed [11:0] pending_vertex [4], reflected_vertex [4], origin [4], anchor [4];
  logic signed [9:0] pending_margin [3], reflected_margin [3];
  logic pending_feasible, reflected_feasible;
  logic [13:0] pending_excess, reflected_excess;
  logic signed [41:0] pending_cost, reflected_cost, bound;
  logic signed [3:0] step [4];
  logic [2:0] index, held;
  logic [1:0] quiet;
  logic sign, anchored, inclusive;
  logic signed [9:0] best;

  // objective
  function automatic logic signed [41:0] cost_of(input logic feasible_record, input logic signed [9:0] lower,
                                                 input logic signed [9:0] mid, input logic signed [9:0] upper,
                                                 input logic [13:0] excess_record, input logic signed [10:0] mask,
                                                 input logic [5:0] weight_bits);
    logic signed [10:0] shortfall [3];
    logic signed [10:0] level [3];
    logic [23:0] penalty;
    logic signed [41:0] total;
    if (!feasible_record) return (42'sd1 <<< 40) + 42'(excess_record);
    level[0] = 11'(lower);
    level[1] = 11'(mid);
    level[2] = 11'(upper);
    penalty = '0;
    total = '0;
    for (int l = 0; l < 3; l++) begin
      shortfall[l] = mask > level[l] ? mask - level[l] : 11'sd0;
      penalty = penalty + 24'(shortfall[l] * shortfall[l]);
      total = total - (42'(level[l]) <<< weight_bits[2*l +: 2]);
    end
    return total + (42'(penalty) <<< 12);
  endfunction

  // four objective units serve the seven costs in two clocks
  logic signed [11:0] unit_mask;
  logic signed [9:0] unit_margin [4][3];
  logic unit_feasible [4];
  logic [13:0] unit_excess [4];
  logic signed [41:0] unit_cost [4];

  assign unit_mask = 11'(best) + 11'sd1;

  always_comb
    for (int u = 0; u < 4; u++) begin
      for (int l = 0; l < 3; l++) unit_margin[u][l] = margin[u][l];
      unit_feasible[u] = feasible[u];
      unit_excess[u] = excess[u];
      if (state == COST_B) begin
        if (u == 0) begin
          for (int l = 0; l < 3; l++) unit_margin[u][l] = margin[4][l];
          unit_feasible[u] = feasible[4];
          unit_excess[u] = excess[4];
        end else if (u == 1) begin
          for (int l = 0; l < 3; l++) unit_margin[u][l] = pending_margin[l];
          unit_feasible[u] = pending_feasible;
          unit_excess[u] = pending_excess;
        end else begin
          for (int l = 0; l < 3; l++) unit_margin[u][l] = reflected_margin[l];
          unit_feasible[u] = reflected_feasible;
          unit_excess[u] = reflected_excess;
        end
      end
      unit_cost[u] = cost_of(unit_feasible[u], unit_margin[u][0], unit_margin[u][1], unit_margin[u][2],
                             unit_excess[u], 11'(unit_mask), weights_log2);
    end

  // simplex geometry
  logic signed [13:0] total [4];
  logic signed [11:0] reflected [4], expanded [4], contracted_out [4], contracted_in [4];
  logic [3:0] spread_small;

  function automatic logic signed [11:0] combine(input logic signed [13:0] sum, input logic signed [11:0] worst,
                                                 input int scale_sum, input int scale_worst, input int shift);
    logic signed [21:0] value;
    value = 22'(scale_sum) * 22'(sum) + 22'(scale_worst) * 22'(worst);
    value = (value <<< 1) + (22'sd1 <<< (shift - 1));
    return 12'(value >>> shift);
  endfunction

  // shrink: half way to the best vertex, the half rounded toward it
  function automatic logic signed [11:0] halfway(input logic signed [11:0] best, input logic signed [11:0] other);
    logic signed [11:0] difference;
    difference = other - best;
    return best + (difference < 0 ? -((-difference) >>> 1) : difference >>> 1);
  endfunction

  logic signed [11:0] high [4], low [4];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      total[k] = 14'(vertex[0][k]) + 14'(vertex[1][k]) + 14'(vertex[2][k]) + 14'(vertex[3][k]);
      reflected[k] = combine(total[k], vertex[4][k], 2, -4, 3);
      expanded[k] = combine(total[k], vertex[4][k], 3, -8, 3);
      contracted_out[k] = combine(total[k], vertex[4][k], 3, -4, 4);
      contracted_in[k] = combine(total[k], vertex[4][k], 1, 4, 4);
      high[k] = vertex[0][k];
      low[k] = vertex[0][k];
      for (int v = 1; v < 5; v++) begin
        if (vertex[v][k] > high[k]) high[k] = vertex[v][k];
        if (vertex[v][k] < low[k]) low[k] = vertex[v][k];
      end
      spread_small[k] = high[k] - low[k] <= 12'sd1;
    end
  end

  // signed start steps, away from an infeasible side
  logic signed [3:0] first_step [4];

  always_comb
    for (int k = 0; k < 4; k++) begin
      logic signed [3:0] magnitude;
      logic signed [13:0] code, moved;
      logic outside;
      magnitude = k == 0 ? (retrain ? 4'sd1 : 4'sd2) : (retrain ? 4'sd2 : 4'sd4);
      moved = 14'(start[k]) + 14'(magnitude);
      outside = k == 0 && (moved < 0 || moved > 7);
      for (int s = 0; s < 6; s++)
        if (k != 0 && 3 - s % 3 == k) begin
          code = 14'(zero[s]) + moved;
          if (code < 0 || code > 127) outside = 1'b1;
        end
      first_step[k] = outside ? -magnitude : magnitude;
    end

  // stable rank order of the costs
  logic [2:0] rank [5];

  always_comb
    for (int i = 0; i < 5; i++) begin
      rank[i] = '0;
      for (int j = 0; j < 5; j++)
        if (cost[j] < cost[i] || (j < i && cost[j] == cost[i])) rank[i] = rank[i] + 3'd1;
    end

  // best held record
  logic [2:0] least;

  always_comb begin
    least = '0;
    for (int i = 1; i < 5; i++)
      if (3'(i) < held && cost[i] < cost[least]) least = 3'(i);
  end

  always_comb begin
    for (int k = 0; k < 4; k++) outcome[k] = vertex[least][k];
    outcome_worst = margin[least][0];
    if (margin[least][1] < outcome_worst) outcome_worst = margin[least][1];
    if (margin[least][2] < outcome_worst) outcome_worst = margin[least][2];
    if (!feasible[least]) outcome_worst = NO_PASS;
  end

  logic same_anchor, same_worst_contracted;
  logic signed [11:0] contracted [4];

  always_comb begin
    same_anchor = anchored;
    same_worst_contracted = 1'b1;
    for (int k = 0; k < 4; k++) begin
      contracted[k] = pending_cost < cost[4] ? contracted_out[k] : contracted_in[k];
      if (vertex[0][k] != anchor[k]) same_anchor = 1'b0;
      if (contracted[k] != vertex[4][k]) same_worst_contracted = 1'b0;
    end
  end

  logic signed [9:0] worst_first, result_worst;

  always_comb begin
    result_worst = result_margin[0];
    if (result_margin[1] < result_worst) result_worst = result_margin[1];
    if (result_margin[2] < result_worst) result_worst = result_margin[2];
  end


  always_comb begin
    worst_first = margin[0][0];
    if (margin[0][1] < worst_first) worst_first = margin[0][1];
    if (margin[0][2] < worst_first) worst_first = margin[0][2];
    if (!feasible[0]) worst_first = NO_PASS;
  end

  // next action
  logic act_issue, act_place, act_sort, act_stop, act_converge, act_restart, act_save, act_reflected;
  logic [2:0] act_slot, act_index;
  phase_t act_phase;
  logic signed [11:0] point [4];

  always_comb begin
    act_issue = 1'b0;
    act_place = 1'b0;
    act_sort = 1'b0;
    act_stop = 1'b0;
    act_converge = 1'b0;
    act_restart = 1'b0;
    act_save = 1'b0;
    act_reflected = 1'b0;
    act_slot = index;
    act_index = '0;
    act_phase = phase;
    for (int k = 0; k < 4; k++) point[k] = reflected[k];
    if (state == DECIDE)
      case (phase)
        INITIAL, RESTART, SHRINK: begin
          act_place = 1'b1;
          act_slot = index;
          act_index = index + 3'd1;
          if (index == 3'd4) act_sort = 1'b1;
          else act_issue = 1'b1;
          for (int k = 0; k < 4; k++) begin
            if (phase == INITIAL)
              point[k] = origin[k] + (3'(k) == index ? 12'(step[k]) : 12'sd0);
            else if (phase == RESTART)
              point[k] = anchor[k] + (3'(k) == index ? (sign ? -12'(step[k]) : 12'(step[k])) : 12'sd0);
            else
              point[k] = halfway(vertex[0][k], vertex[index + 3'd1][k]);
          end
        end

        REFLECT:
          if (pending_cost < cost[0]) begin
            act_save = 1'b1;
            act_issue = 1'b1;
            act_phase = EXPAND;
            for (int k = 0; k < 4; k++) point[k] = expanded[k];
          end else if (pending_cost < cost[3]) begin
            act_place = 1'b1;
            act_slot = 3'd4;
            act_sort = 1'b1;
          end else if (!same_worst_contracted) begin
            act_issue = 1'b1;
            act_phase = CONTRACT;
            for (int k = 0; k < 4; k++) point[k] = contracted[k];
          end else begin
            act_issue = 1'b1;
            act_phase = SHRINK;
            act_index = 3'd1;
            for (int k = 0; k < 4; k++) point[k] = halfway(vertex[0][k], vertex[1][k]);
          end

        EXPAND: begin
          act_sort = 1'b1;
          act_slot = 3'd4;
          if (pending_cost < reflected_cost) act_place = 1'b1;
          else act_reflected = 1'b1;
        end

        CONTRACT:
          if (inclusive ? pending_cost <= bound : pending_cost < bound) begin
            act_place = 1'b1;
            act_slot = 3'd4;
            act_sort = 1'b1;
          end else begin
            act_issue = 1'b1;
            act_phase = SHRINK;
            act_index = 3'd1;
            for (int k = 0; k < 4; k++) point[k] = halfway(vertex[0][k], vertex[1][k]);
          end

        default: act_stop = 1'b1;
      endcase
    else if (state == TOP) begin
      // restart around the best vertex once the simplex has collapsed
      if (&spread_small) begin
        if (same_anchor && quiet >= 2'd1 && worst_first > 0) begin
          act_stop = 1'b1;
          act_converge = 1'b1;
        end else begin
          act_restart = 1'b1;
          act_issue = 1'b1;
          act_phase = RESTART;
          act_index = 3'd1;
          for (int k = 0; k < 4; k++)
            point[k] = vertex[0][k] + (k == 0 ? (!sign ? -12'(step[k]) : 12'(step[k])) : 12'sd0);
        end
      end else begin
        act_issue = 1'b1;
        act_phase = REFLECT;
      end
    end
  end

  logic out_of_budget;

  assign out_of_budget = evaluations >= limit;
  assign stopped = state == STOP;

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= INITIAL;
      take_valid <= 1'b0;
      evaluations <= '0;
      converged <= 1'b0;
      index <= '0;
      held <= '0;
      quiet <= '0;
      sign <= 1'b0;
      anchored <= 1'b0;
      inclusive <= 1'b0;
      best <= NO_PASS;
      bound <= '0;
      pending_cost <= '0;
      reflected_cost <= '0;
      pending_feasible <= 1'b0;
      reflected_feasible <= 1'b0;
      pending_excess <= '0;
      reflected_excess <= '0;
      for (int k = 0; k < 4; k++) begin
        take[k] <= '0;
        pending_vertex[k] <= '0;
        reflected_vertex[k] <= '0;
        origin[k] <= '0;
        anchor[k] <= '0;
        step[k] <= '0;
      end
      for (int l = 0; l < 3; l++) begin
        pending_margin[l] <= '0;
        reflected_margin[l] <= '0;
      end
      for (int v = 0; v < 5; v++) begin
        for (int k = 0; k < 4; k++) vertex[v][k] <= '0;
        for (int l = 0; l < 3; l++) margin[v][l] <= '0;
        feasible[v] <= 1'b0;
        excess[v] <= '0;
        cost[v] <= '0;
      end
    end else if (begin_search) begin
      for (int k = 0; k < 4; k++) begin
        origin[k] <= start[k];
        step[k] <= first_step[k];
        take[k] <= start[k];
      end
      take_valid <= limit != 0;
      evaluations <= limit != 0 ? 10'd1 : 10'd0;
      converged <= 1'b0;
      best <= NO_PASS;
      sign <= 1'b0;
      anchored <= 1'b0;
      quiet <= '0;
      held <= '0;
      phase <= INITIAL;
      index <= '0;
      if (limit == 0) state <= STOP;
      else state <= WAIT;
    end else begin
      if (taken) take_valid <= 1'b0;
      case (state)
        WAIT:
          if (result_valid) begin
            for (int k = 0; k < 4; k++) pending_vertex[k] <= result_vertex[k];
            for (int l = 0; l < 3; l++) pending_margin[l] <= result_margin[l];
            pending_feasible <= result_feasible;
            pending_excess <= result_excess;
            if (result_feasible && result_worst > best) best <= result_worst;
            state <= COST_A;
          end

        COST_A: begin
          for (int v = 0; v < 4; v++) cost[v] <= unit_cost[v];
          state <= COST_B;
        end

        COST_B: begin
          cost[4] <= unit_cost[0];
          pending_cost <= unit_cost[1];
          reflected_cost <= unit_cost[2];
          state <= DECIDE;
        end

        DECIDE, TOP: begin
          if (state == DECIDE && act_place) begin
            for (int k = 0; k < 4; k++) vertex[act_slot][k] <= pending_vertex[k];
            for (int l = 0; l < 3; l++) margin[act_slot][l] <= pending_margin[l];
            feasible[act_slot] <= pending_feasible;
            excess[act_slot] <= pending_excess;
            cost[act_slot] <= pending_cost;
            if (phase == INITIAL || phase == RESTART) held <= index + 3'd1;
          end
          if (act_reflected) begin
            for (int k = 0; k < 4; k++) vertex[4][k] <= reflected_vertex[k];
            for (int l = 0; l < 3; l++) margin[4][l] <= reflected_margin[l];
            feasible[4] <= reflected_feasible;
            excess[4] <= reflected_excess;
            cost[4] <= reflected_cost;
          end
          if (act_save) begin
            for (int k = 0; k < 4; k++) reflected_vertex[k] <= pending_vertex[k];
            for (int l = 0; l < 3; l++) reflected_margin[l] <= pending_margin[l];
            reflected_feasible <= pending_feasible;
            reflected_excess <= pending_excess;
          end
          if (state == DECIDE && phase == REFLECT) begin
            bound <= pending_cost < cost[4] ? pending_cost : cost[4];
            inclusive <= pending_cost < cost[4];
          end
          if (state == TOP && &spread_small)
            quiet <= same_anchor ? (quiet == 2'd0 ? 2'd1 : 2'd2) : 2'd0;
          if (act_restart) begin
            sign <= !sign;
            anchored <= 1'b1;
            held <= 3'd1;
            for (int k = 0; k < 4; k++) anchor[k] <= vertex[0][k];
          end
          if (act_converge) converged <= 1'b1;
          if (act_sort) state <= SORT;
          else if (act_stop) state <= STOP;
          else if (act_issue) begin
            if (out_of_budget) state <= STOP;
            else begin
              for (int k = 0; k < 4; k++) take[k] <= point[k];
              take_valid <= 1'b1;
              evaluations <= evaluations + 10'd1;
              phase <= act_phase;
              index <= act_index;
              state <= WAIT;
            end
          end
        end

        SORT: begin
          for (int i = 0; i < 5; i++) begin
            for (int k = 0; k < 4; k++) vertex[rank[i]][k] <= vertex[i][k];
            for (int l = 0; l < 3; l++) margin[rank[i]][l] <= margin[i][l];
            feasible[rank[i]] <= feasible[i];
            excess[rank[i]] <= excess[i];
            cost[rank[i]] <= cost[i];
          end
          state <= TOP;
        end

        default: ;
      endcase
    end

endmodule
