module hydas_gearbox (
  input  logic        ck250,
  input  logic        phase,
  input  logic        wck,
  input  logic [23:0] q,
  output logic [47:0] dec
);

  logic [23:0] early, held_early, held_late;

  // the pair changes on the ck250 edges at which wck falls, so it is steady
  // for a whole ck250 period either side of the wck edge that takes it
  always_ff @(posedge ck250)
    if (!phase) early <= q;
    else begin
      held_early <= early;
      held_late <= q;
    end

  always_ff @(posedge wck)
    for (int slicer = 0; slicer < 6; slicer++)
      dec[slicer*8 +: 8] <= {held_late[slicer*4 +: 4], held_early[slicer*4 +: 4]};

endmodule
