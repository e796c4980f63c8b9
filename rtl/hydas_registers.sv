module hydas_registers (
  input  logic                 wck,
  input  logic                 reset_n,

  input  logic                 command_request,
  input  logic                 command_train,
  output logic                 command_acknowledge,
  output logic                 start_train,
  output logic                 start_retrain,

  input  logic                 access_request,
  input  logic                 access_write,
  output logic                 access_acknowledge,
  input  logic [9:0]           address,
  input  logic [31:0]          write_data,
  output logic [31:0]          read_data,

  input  logic                 busy,
  input  logic                 done,
  output logic                 busy_report,
  output logic                 done_report,

  output logic [5:0]           wait_words,
  output logic [9:0]           timeout_reset,
  output logic [9:0]           timeout_retrain,
  output logic [5:0]           weights_log2,

  input  logic [5:0]           dly,
  input  logic [19:0]          word_clocks,
  input  logic [23:0]          status,
  input  logic [23:0]          boost,
  input  logic [335:0]         dac_code,
  input  logic [335:0]         zero,
  input  logic [383:0]         density,
  input  logic [191:0]         margin,
  input  logic [79:0]          evaluations
);

  localparam logic [9:0] WAIT = 10'h002;
  localparam logic [9:0] TIMEOUT = 10'h003;
  localparam logic [9:0] WEIGHTS = 10'h004;
  localparam logic [9:0] DELAY = 10'h005;
  localparam logic [9:0] WORDS = 10'h006;

  logic command_synced, access_synced;

  hydas_sync #(.WIDTH(2)) request_sync (
    .clock(wck), .reset_n,
    .data({command_request, access_request}),
    .synced({command_synced, access_synced})
  );

  // start pulses
  // The first word clock after reset starts a training by itself. busy_report
  // stays high for five word clocks after a start, so that the controller
  // side sees no gap before the core raises busy.
  logic booted, command_new;
  logic [2:0] hold;

  assign command_new = command_synced != command_acknowledge;

  always_ff @(posedge wck or negedge reset_n)
    if (!reset_n) begin
      booted <= 1'b0;
      command_acknowledge <= 1'b0;
      start_train <= 1'b0;
      start_retrain <= 1'b0;
      hold <= '0;
      busy_report <= 1'b0;
      done_report <= 1'b0;
    end else begin
      booted <= 1'b1;
      command_acknowledge <= command_synced;
      start_train <= !booted || (command_new && command_train);
      start_retrain <= booted && command_new && !command_train;
      if (!booted || command_new) hold <= 3'd4;
      else if (hold != 0) hold <= hold - 3'd1;
      busy_report <= busy || !booted || command_new || hold != 0;
      done_report <= done;
    end

  // read mux
  logic [3:0] bit_slot;
  logic [4:0] offset;
  logic [2:0] n;
  logic [31:0] value;

  assign bit_slot = address[8:5] - 4'd2;
  assign offset = address[4:0];
  assign n = bit_slot[2:0];

  always_comb begin
    value = '0;
    case (address)
      WAIT: value[5:0] = wait_words;
      TIMEOUT: value = {6'b0, timeout_retrain, 6'b0, timeout_reset};
      WEIGHTS: value[5:0] = weights_log2;
      DELAY: value[5:0] = dly;
      WORDS: value[19:0] = word_clocks;
      default: ;
    endcase
    if (!address[9] && bit_slot < 4'd8) begin
      if (offset == 5'd0) value[2:0] = status[n*3 +: 3];
      else if (offset == 5'd1) value[2:0] = boost[n*3 +: 3];
      else if (offset <= 5'd7) value[6:0] = dac_code[(n*6 + offset - 2)*7 +: 7];
      else if (offset <= 5'd13) value[6:0] = zero[(n*6 + offset - 8)*7 +: 7];
      else if (offset <= 5'd19) value[7:0] = density[(n*6 + offset - 14)*8 +: 8];
      else if (offset == 5'd20) value[23:0] = margin[n*24 +: 24];
      else if (offset == 5'd21) value[9:0] = evaluations[n*10 +: 10];
    end
  end

  // settings
  function automatic logic [1:0] weight(input logic [1:0] field);
    return field == 2'd3 ? 2'd2 : field;
  endfunction

  logic access_new;

  assign access_new = access_synced != access_acknowledge;

  always_ff @(posedge wck or negedge reset_n)
    if (!reset_n) begin
      access_acknowledge <= 1'b0;
      read_data <= '0;
      wait_words <= 6'd24;
      timeout_reset <= 10'd266;
      timeout_retrain <= 10'd39;
      weights_log2 <= '0;
    end else begin
      access_acknowledge <= access_synced;
      if (access_new) begin
        read_data <= value;
        if (access_write)
          case (address)
            WAIT: wait_words <= write_data[5:0];
            TIMEOUT: begin
              timeout_reset <= write_data[9:0];
              timeout_retrain <= write_data[25:16];
            end
            WEIGHTS: weights_log2 <= {weight(write_data[5:4]), weight(write_data[3:2]), weight(write_data[1:0])};
            default: ;
          endcase
      end
    end

endmodule
