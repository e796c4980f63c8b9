module hydas_control (
  input  logic        clk,
  input  logic        reset_n,

  input  logic [9:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  input  logic        reg_re,
  output logic [31:0] reg_rdata,
  output logic        reg_ready,

  output logic        hs,
  output logic        en,

  output logic        command_request,
  output logic        command_train,
  input  logic        command_acknowledge,

  output logic        access_request,
  output logic        access_write,
  input  logic        access_acknowledge,
  input  logic [31:0] access_data,

  input  logic        busy_report,
  input  logic        done_report,
  input  logic        overflow
);

  localparam logic [9:0] CTRL = 10'h000;
  localparam logic [9:0] STATE = 10'h001;

  logic idle, overflow_seen;
  logic train_pending, retrain_pending, command_outstanding;
  logic access_active;
  logic command_acknowledge_synced, access_acknowledge_synced, busy, done;

  hydas_sync #(.WIDTH(4)) report_sync (
    .clock(clk), .reset_n,
    .data({command_acknowledge, access_acknowledge, busy_report, done_report}),
    .synced({command_acknowledge_synced, access_acknowledge_synced, busy, done})
  );

  // address decode
  logic remote;

  always_comb begin
    remote = 1'b0;
    if (reg_addr >= 10'h002 && reg_addr <= 10'h006) remote = 1'b1;
    if (reg_addr >= 10'h040 && reg_addr < 10'h140 && reg_addr[4:0] <= 5'd21) remote = 1'b1;
  end

  // local registers
  logic command_started, training_queued, state_busy;
  logic [31:0] ctrl_value, state_value, local_value;

  assign command_started = command_acknowledge_synced == command_request;
  assign training_queued = train_pending || (command_outstanding && command_train && !command_started);
  assign state_busy = busy || command_outstanding || train_pending || retrain_pending;

  assign ctrl_value = {29'b0, hs, idle, training_queued};
  assign state_value = {28'b0, overflow_seen, idle, done && !state_busy, state_busy};
  assign local_value = reg_addr == CTRL ? ctrl_value : reg_addr == STATE ? state_value : '0;

  // bus
  logic access_start, access_local, ctrl_write, state_write;

  assign access_start = (reg_we || reg_re) && !access_active && !reg_ready;
  assign access_local = !remote || idle;
  assign ctrl_write = access_start && reg_we && reg_addr == CTRL;
  assign state_write = access_start && reg_we && reg_addr == STATE;

  // A remote access while idle completes at once (reads give zero) because
  // the word clock is stopped and would never answer.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      reg_rdata <= '0;
      reg_ready <= 1'b0;
      access_active <= 1'b0;
      access_request <= 1'b0;
      access_write <= 1'b0;
    end else begin
      reg_ready <= 1'b0;
      if (access_start && access_local) begin
        reg_ready <= 1'b1;
        reg_rdata <= reg_we ? '0 : local_value;
      end else if (access_start) begin
        access_active <= 1'b1;
        access_write <= reg_we;
        access_request <= !access_request;
      end else if (access_active && access_acknowledge_synced == access_request) begin
        reg_ready <= 1'b1;
        reg_rdata <= access_write ? '0 : access_data;
        access_active <= 1'b0;
      end
    end

  // control and status
  logic train_event, retrain_event, command_send;

  assign train_event = ctrl_write && (reg_wdata[0] || reg_wdata[2] != hs);
  assign retrain_event = ctrl_write && idle && !reg_wdata[1];
  assign command_send = !idle && !command_outstanding && (train_pending || retrain_pending);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      idle <= 1'b0;
      hs <= 1'b0;
      overflow_seen <= 1'b0;
    end else begin
      if (ctrl_write) begin
        idle <= reg_wdata[1];
        hs <= reg_wdata[2];
      end
      if (overflow) overflow_seen <= 1'b1;
      else if (state_write && reg_wdata[3]) overflow_seen <= 1'b0;
    end

  assign en = !idle;

  // start commands to the word clock domain
  // A retrain asked for while an earlier command has not yet started is
  // dropped, because that command runs on the same idle exit and a full
  // training covers the retrain. Commands wait while idle, so a training
  // asked for in idle replaces the retrain at the exit.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      train_pending <= 1'b0;
      retrain_pending <= 1'b0;
      command_outstanding <= 1'b0;
      command_request <= 1'b0;
      command_train <= 1'b0;
    end else begin
      train_pending <= (train_pending && !command_send) || train_event;
      retrain_pending <= (retrain_pending && !command_send)
                         || (retrain_event && !(command_outstanding && !command_started));
      if (command_send) begin
        command_train <= train_pending;
        command_request <= !command_request;
        command_outstanding <= 1'b1;
      end else if (command_outstanding && command_started && busy) begin
        command_outstanding <= 1'b0;
      end
    end

endmodule
