// ============================================================================
// kpc_seq_cosim.sv    one-vector wrapper of kpc_seq for d_cosim
// ============================================================================
// vlnggen reorders scalar ports, so the simulator sees one input and one output
// vector. d_cosim lists each vector from its most significant bit down.
module kpc_seq_cosim (
  input  logic [31:0] din,
  output logic [16:0] dout
);

  kpc_seq u_seq (
    .clk      (din[0]),
    .strobe   (din[1]),
    .en       (din[2]),
    .vgood    (din[3]),
    .clk_lost (din[4]),
    .start    (din[5]),
    .trip_in  (din[6]),
    .code     (din[12:7]),
    .nstim    (din[18:13]),
    .ngap     (din[24:19]),
    .nrec     (din[31:25]),
    .re_vss   (dout[0]),
    .re_vcm   (dout[1]),
    .cell_on  (dout[8:2]),
    .slew_en  (dout[9]),
    .clamp_en (dout[10]),
    .cmp_en   (dout[11]),
    .hold_en  (dout[12]),
    .trip     (dout[13]),
    .busy     (dout[14]),
    .we_vcm   (dout[15]),
    .ref_en   (dout[16])
  );

endmodule
