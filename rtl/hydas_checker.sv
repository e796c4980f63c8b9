module hydas_checker (
  input  logic        wck,
  input  logic        rst_n,
  input  logic [47:0] dec,
  input  logic [6:0]  window,
  output logic [5:0]  mismatch,
  output logic [3:0]  ones [6],
  output logic [3:0]  sync_errors [2],
  output logic [1:0]  sync_one
);

  // reference symbols
  // window holds the next seven PRBS7 bits, and the sixteen symbols of the
  // word are the next 32 bits taken in pairs, MSB first
  logic [31:0] bits;

  always_comb begin
    logic [38:0] sequence_bits;
    sequence_bits = '0;
    sequence_bits[6:0] = window;
    for (int k = 7; k < 39; k++) sequence_bits[k] = sequence_bits[k-7] ^ sequence_bits[k-6];
    bits = sequence_bits[31:0];
  end

  // expected decisions per slicer; symbol m is decision m/2 of bank
  // 1 - m % 2, as hydas_gray decodes it
  logic [47:0] expected;

  always_comb
    for (int m = 0; m < 16; m++) begin
      logic msb, lsb;
      int bank;
      msb = bits[2*m];
      lsb = bits[2*m+1];
      bank = 1 - m % 2;
      expected[(bank*3 + 0)*8 + m/2] = msb || lsb;
      expected[(bank*3 + 1)*8 + m/2] = msb;
      expected[(bank*3 + 2)*8 + m/2] = msb && !lsb;
    end

  always_comb
    for (int s = 0; s < 6; s++) begin
      mismatch[s] = dec[s*8 +: 8] != expected[s*8 +: 8];
      ones[s] = '0;
      for (int i = 0; i < 8; i++) ones[s] = ones[s] + 4'(dec[s*8 + i]);
    end

  // self-synchronising check of the mid decisions
  // each decision is predicted from the seventh and sixth before it in its
  // bank's own stream, so the history runs across words.
  logic [6:0] history [2];

  always_comb
    for (int b = 0; b < 2; b++) begin
      logic [14:0] stream;
      stream = {dec[(b*3 + 1)*8 +: 8], history[b]};
      sync_errors[b] = '0;
      for (int i = 0; i < 8; i++)
        sync_errors[b] = sync_errors[b] + 4'(stream[i + 7] != (stream[i] ^ stream[i + 1]));
      sync_one[b] = |dec[(b*3 + 1)*8 +: 8];
    end

  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      history[0] <= '0;
      history[1] <= '0;
    end else begin
      history[0] <= dec[15:9];
      history[1] <= dec[39:33];
    end

endmodule
