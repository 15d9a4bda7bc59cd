// ============================================================================
// kpc_model.sv    real-number model of the channel and its electrodes
// ============================================================================
// The sequencer is the product RTL. The analog blocks are reduced to the
// figures that the block runs give:
//
//   comparator  trips when V_C < V_TR + V_OS,LATCH at the falling CLK edge
//   clamp       I_SINK = GM2 A1 (V_H - V_OS,OTA), V_H = V_C held at that edge,
//               clipped to -I_SOURCE ... +I_SINK,MAX
//   IDAC        I_CODE into WE while any cell is on
//   switches    on-resistances, the VCM source impedance included
//
// Every switch opens while VDD is not good, as the level-shifter clear does.
// MODE selects the recovery in the sequencer itself, so passive recharge
// (MODE 10) runs the same RTL as the active modes.
`timescale 1ns/1ps
module kpc_model (
  input  logic       clk,
  input  logic       en,
  input  logic       vgood,
  input  logic       start,
  input  logic [5:0] code,
  input  logic [5:0] nstim,
  input  logic [5:0] ngap,
  input  logic [6:0] nrec,
  input  logic [1:0] mode,
  output logic       trip,
  output logic       busy,
  output logic [6:0] cells,
  output logic       s_reg,
  output logic       s_recm,
  output logic       s_idle,
  output logic       nd,
  output logic       s_lin,
  output logic       clk_lost
);

  // ---------------------------------------------------------------------------
  // parameters from the block runs (defaults: design targets at tt)
  // ---------------------------------------------------------------------------
  real v_tr       = 0.020;     // V, VTH - VCM
  real v_os_latch = 0.0;       // V, comparator trip offset
  real v_os_ota   = 0.0;       // V, clamp offset on the electrode load
  real gm2        = 60e-6;     // S, output stage, x to OUT current
  real a1         = 57.0;      // V/V, first stage, input to x
  real i_source   = 40e-6;     // A, class-A source
  real i_sink_max = 400e-6;    // A, largest net sink
  real i_lsb      = 10e-6;     // A, one LSB of the IDAC at the bench code

  initial begin
    void'($value$plusargs("v_tr=%f", v_tr));
    void'($value$plusargs("v_os_latch=%f", v_os_latch));
    void'($value$plusargs("v_os_ota=%f", v_os_ota));
    void'($value$plusargs("gm2=%f", gm2));
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("i_source=%f", i_source));
    void'($value$plusargs("i_sink_max=%f", i_sink_max));
    void'($value$plusargs("i_lsb=%f", i_lsb));
    void'($value$plusargs("r_nd=%f", u_load.r_nd));
    void'($value$plusargs("r_idle=%f", u_load.r_idle));
    void'($value$plusargs("r_reg=%f", u_load.r_reg));
    void'($value$plusargs("r_recm=%f", u_load.r_recm));
    void'($value$plusargs("t_strobe=%f", u_phases.t_strobe));
    void'($value$plusargs("t_drive=%f", u_phases.t_drive));
    void'($value$plusargs("t_lin=%f", u_phases.t_lin));
    void'($value$plusargs("t_lost=%f", u_phases.t_lost));

    // every value in use, so that the caller can check what arrived
    $display("used v_tr = %.17g", v_tr);
    $display("used v_os_latch = %.17g", v_os_latch);
    $display("used v_os_ota = %.17g", v_os_ota);
    $display("used gm2 = %.17g", gm2);
    $display("used a1 = %.17g", a1);
    $display("used i_source = %.17g", i_source);
    $display("used i_sink_max = %.17g", i_sink_max);
    $display("used i_lsb = %.17g", i_lsb);
    $display("used r_nd = %.17g", u_load.r_nd);
    $display("used r_idle = %.17g", u_load.r_idle);
    $display("used r_reg = %.17g", u_load.r_reg);
    $display("used r_recm = %.17g", u_load.r_recm);
    $display("used t_strobe = %.17g", u_phases.t_strobe);
    $display("used t_drive = %.17g", u_phases.t_drive);
    $display("used t_lin = %.17g", u_phases.t_lin);
    $display("used t_lost = %.17g", u_phases.t_lost);
  end

  // ---------------------------------------------------------------------------
  // sequencer and phases
  // ---------------------------------------------------------------------------
  logic       strobe, clki, cmp_sample, hold_sample, nd_on, lin_on, trip_in;
  logic       re_vss, re_vcm, slew_en, clamp_en, cmp_en, hold_en, we_vcm, ref_en, ref_on;
  logic       recovery;
  logic [6:0] cell_on;

  kpc_seq u_seq (
    .clk      (clk),
    .strobe   (strobe),
    .en       (en),
    .vgood    (vgood),
    .clk_lost (clk_lost),
    .start    (start),
    .trip_in  (trip_in),
    .code     (code),
    .nstim    (nstim),
    .ngap     (ngap),
    .nrec     (nrec),
    .mode     (mode),
    .re_vss   (re_vss),
    .re_vcm   (re_vcm),
    .cell_on  (cell_on),
    .slew_en  (slew_en),
    .clamp_en (clamp_en),
    .cmp_en   (cmp_en),
    .hold_en  (hold_en),
    .trip     (trip),
    .busy     (busy),
    .we_vcm   (we_vcm),
    .ref_en   (ref_en)
  );

  kpc_phases_model u_phases (
    .clk         (clk),
    .en          (en),
    .hold_en     (hold_en),
    .cmp_en      (cmp_en),
    .slew_en     (slew_en),
    .clamp_en    (clamp_en),
    .clki        (clki),
    .cmp_sample  (cmp_sample),
    .hold_sample (hold_sample),
    .strobe      (strobe),
    .nd_on       (nd_on),
    .lin_on      (lin_on),
    .clk_lost    (clk_lost)
  );

  // recovery in every mode: busy, RE on VCM and the reference off, which
  // leaves out IDLE, PREP, STIM and GAP
  assign recovery = busy & re_vcm & ~ref_en;

  // ---------------------------------------------------------------------------
  // switches, held open until VDD is good
  // ---------------------------------------------------------------------------
  assign cells  = vgood ? cell_on : 7'd0;
  assign s_reg  = vgood & re_vss;
  assign s_recm = vgood & re_vcm;
  assign s_idle = vgood & we_vcm;
  assign nd     = vgood & nd_on;
  assign s_lin  = vgood & lin_on;
  assign ref_on = vgood & ref_en;

  // IDAC: three cells of 16 LSB and four binary cells, no current without
  // the reference
  real i_idac;
  always @* i_idac = ref_on ? i_lsb * real'(16 * $countones(cells[6:4]) + 8 * cells[3]
                                            + 4 * cells[2] + 2 * cells[1] + cells[0]) : 0.0;

  // ---------------------------------------------------------------------------
  // sampling instant: comparator and held error
  // ---------------------------------------------------------------------------
  // Both samples are taken at the falling CLK edge, and only where
  // kpc_clkgen's delay line closed the sampling switches in the high phase.
  // A comparison without its sample latches whatever the top plates held, so
  // its decision is unknown.
  real v_held = 0.0;
  real i_clamp = 0.0;

  initial trip_in = 1'b0;

  always @(negedge clki) begin
    if (cmp_en) trip_in = cmp_sample ? (u_load.vc_now() < v_tr + v_os_latch) : 1'bx;
    if (hold_sample) begin
      v_held  = u_load.vc_now();
      i_clamp = -clip(gm2 * a1 * (v_held - v_os_ota), -i_source, i_sink_max);
    end
  end

  function automatic real clip(input real x, input real low, input real high);
    return (x < low) ? low : ((x > high) ? high : x);
  endfunction

  // ---------------------------------------------------------------------------
  // electrodes
  // ---------------------------------------------------------------------------
  kpc_electrode_model u_load (
    .idac_on (|cells),
    .nd      (nd),
    .s_lin   (s_lin),
    .s_idle  (s_idle),
    .s_reg   (s_reg),
    .s_recm  (s_recm),
    .i_idac  (i_idac),
    .i_clamp (i_clamp)
  );

endmodule
