`timescale 1ps / 1ps

module hydas_standin (
  input  logic                 wck,
  input  logic                 start,
  input  logic [7:0][2:0]      boost,
  input  logic [7:0][5:0][6:0] dac_code,
  input  logic [7:0]           trim,
  input  logic [5:0]           dly,
  input  logic                 hs,
  input  logic                 en,
  output logic                 ck250,
  output logic [7:0][23:0]     q
);

  localparam int UI_COUNT = 254;
  localparam int SAMPLES = 8 * 64 * UI_COUNT;
  localparam int PERIOD = 127;

  // tables of the current set
  logic [15:0] samples [8][SAMPLES];
  logic [15:0] thresholds [8][6*128];
  logic [15:0] offsets [8][6];
  logic [15:0] trims [8][2];
  real settle_ps;

  logic [15:0] sample_file [SAMPLES];
  logic [15:0] threshold_file [6*128];
  logic [15:0] offset_file [6];
  logic [15:0] trim_file [2];

  task automatic load(input string folder, input int set, input real settle);
    for (int n = 0; n < 8; n++) begin
      string path;
      path = $sformatf("%s/bit%0d/set%0d", folder, n, set);
      for (int i = 0; i < SAMPLES; i++) sample_file[i] = 16'hxxxx;
      $readmemh({path, "/samples.hex"}, sample_file);
      $readmemh({path, "/thresholds.hex"}, threshold_file);
      $readmemh({path, "/offsets.hex"}, offset_file);
      $readmemh({path, "/trim.hex"}, trim_file);
      if ($isunknown(sample_file[SAMPLES-1]) || $isunknown(threshold_file[767])
          || $isunknown(offset_file[5]) || $isunknown(trim_file[1])) begin
        $display("standin: incomplete tables in %s", path);
        $fatal(1);
      end
      for (int i = 0; i < SAMPLES; i++) samples[n][i] = sample_file[i];
      for (int i = 0; i < 6*128; i++) thresholds[n][i] = threshold_file[i];
      for (int i = 0; i < 6; i++) offsets[n][i] = offset_file[i];
      for (int i = 0; i < 2; i++) trims[n][i] = trim_file[i];
    end
    settle_ps = settle;
  endtask

  function automatic int value(input logic [15:0] word);
    return int'(signed'(word));
  endfunction

  // ck250, stopped while en is low as the clock buffer would
  initial ck250 = 1'b0;

  always begin
    if (!en) @(posedge en);
    #(hs ? 4000 : 2000) ck250 = !ck250;
  end

  // DAC outputs settle with one time constant and snap within half a step
  real level [8][6];
  logic started = 1'b0;

  task automatic settle(input real word_ps);
    real decay;
    decay = $exp(-word_ps * $ln(254.0) / (settle_ps > 0.0 ? settle_ps : 1.0));
    for (int n = 0; n < 8; n++)
      for (int s = 0; s < 6; s++) begin
        real target, half_step;
        target = value(thresholds[n][s*128 + int'(dac_code[n][s])]);
        half_step = (value(thresholds[n][s*128 + 127]) - value(thresholds[n][s*128])) / 254.0;
        if (half_step < 0.0) half_step = -half_step;
        if (!started || settle_ps <= 0.0) level[n][s] = target;
        else begin
          level[n][s] = target + (level[n][s] - target) * decay;
          if ((level[n][s] - target) <= half_step && (target - level[n][s]) <= half_step) level[n][s] = target;
        end
      end
    started = 1'b1;
  endtask

  // issued word k is sliced with the codes presented during word k, its first
  // four decisions of each slicer are sampled at the next rise of wck and
  // the last four half a word later. The banks come in the order of
  // hydas_rx_demux, which retimes both on CLK1: the CLK1 bank's decision a
  // whole period after it is taken and the CLK0 bank's half a period after,
  // so bank 1 (the CLK1 bank) carries the older UI of each pair.
  longint word = 0;
  logic [7:0][23:0] late;

  always @(negedge ck250) begin
    if (!wck) begin
      settle(hs ? 16000.0 : 8000.0);
      for (int n = 0; n < 8; n++)
        for (int s = 0; s < 6; s++)
          for (int i = 0; i < 8; i++) begin
            int bank, position, ui, input_value;
            bank = s / 3;
            position = int'((longint'(8) * word + longint'(i)) % PERIOD);
            ui = 2 * position + 1 - bank;
            if (trim[n]) input_value = value(trims[n][bank]);
            else input_value = value(samples[n][(int'(boost[n]) * 64 + int'(dly)) * UI_COUNT + ui]);
            input_value = input_value + value(offsets[n][s]);
            if (i < 4) q[n][s*4 + i] <= real'(input_value) > level[n][s];
            else late[n][s*4 + i - 4] = real'(input_value) > level[n][s];
          end
      word = start ? 0 : word + 1;
    end else
      q <= late;
  end

endmodule
