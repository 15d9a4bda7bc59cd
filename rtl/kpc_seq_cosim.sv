// ============================================================================
// kpc_seq_cosim.sv    one-vector wrapper of kpc_seq for d_cosim
// ============================================================================
// vlnggen reorders scalar ports, so the simulator sees input and output
// vectors only. d_cosim lists each vector from its most significant bit down,
// the vectors in the order of the generated inputs.h. ngspice's shim sets an
// input bit with a 32-bit shift, so no vector may be wider than 32 bits: MODE
// has a vector of its own.
module kpc_seq_cosim (
  input  logic [1:0]  dmode,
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
    .mode     (dmode),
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
