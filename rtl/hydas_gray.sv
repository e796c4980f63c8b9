module hydas_gray (
  input  logic [47:0] dec,
  output logic [31:0] word
);

  // symbol u of the word is decision u / 2 of bank 1 - u % 2, because
  // hydas_rx_demux delivers the CLK1 bank's decision as the older of each
  // pair; a bubble decodes as the mid slicer plus the outer slicer on its side
  for (genvar symbol = 0; symbol < 16; symbol++) begin : symbols
    localparam int BANK = 1 - symbol % 2;
    localparam int INDEX = symbol / 2;

    logic lower, mid, upper;

    assign lower = dec[(BANK*3 + 0)*8 + INDEX];
    assign mid = dec[(BANK*3 + 1)*8 + INDEX];
    assign upper = dec[(BANK*3 + 2)*8 + INDEX];

    assign word[2*symbol + 1] = mid;
    assign word[2*symbol] = mid ? !upper : lower;
  end

endmodule
