module hydas_reset_sync (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic [1:0] stages;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) stages <= '0;
    else stages <= {stages[0], 1'b1};

  assign reset_n = stages[1];

endmodule
