// ============================================================================
// kpc_electrode_model.sv    electrode pair and its switches, exact update
// ============================================================================
// The load is linear between switch events, so V_C is advanced in closed form
// from one event to the next. Both double layers are equal, so their sum V_C
// obeys one first-order equation and their difference stays at zero:
//
//   dV_C/dt = i / C_S - V_C / (R_DL C_DL),   C_S = C_DL / 2
//
// with the series current i = I_WE for a current drive, or
// i = (V_WE - V_RE - V_C) / (R_WE + R_SPREAD + R_RE) for switches to sources.
`timescale 1ns/1ps
module kpc_electrode_model (
  input  logic idac_on,
  input  logic nd,
  input  logic s_lin,
  input  logic s_idle,
  input  logic s_reg,
  input  logic s_recm,
  input  real  i_idac,
  input  real  i_clamp
);

  // load
  real c_dl     = 120e-9;
  real r_dl     = 10e6;
  real r_spread = 2e3;
  real v_cm     = 0.825;

  // switches, each with its source's impedance
  real r_nd     = 40.0;
  real r_idle   = 45.0;
  real r_reg    = 30.0;
  real r_recm   = 55.0;

  // state: V_C at t_last, and dV_C/dt = rate_a - rate_k V_C
  real     v_c = 0.0;
  realtime t_last = 0;
  real     rate_a = 0.0;
  real     rate_k = 1.0 / (10e6 * 120e-9);

  // series current i = current_0 - current_g V_C
  real current_0 = 0.0;
  real current_g = 0.0;

  function automatic real v_c_at(input realtime t);
    real dt, v_final;
    dt = (t - t_last) * 1e-9;
    v_final = rate_a / rate_k;
    return v_final + (v_c - v_final) * $exp(-rate_k * dt);
  endfunction

  // double-layer voltage and WE - RE now
  function automatic real vc_now();
    return v_c_at($realtime);
  endfunction

  function automatic real vdiff_now();
    real v;
    v = vc_now();
    return v + (current_0 - current_g * v) * r_spread;
  endfunction

  // ---------------------------------------------------------------------------
  // drive of the present switch state
  // ---------------------------------------------------------------------------
  task automatic set_drive();
    real c_s, v_we, r_we, v_re, r_re;
    logic we_current, we_resistive, re_resistive;
    c_s = c_dl / 2.0;
    we_current   = idac_on | s_lin;
    we_resistive = nd | s_idle;
    re_resistive = s_reg | s_recm;
    v_we = nd ? 0.0 : v_cm;
    r_we = nd ? r_nd : r_idle;
    v_re = s_reg ? 0.0 : v_cm;
    r_re = s_reg ? r_reg : r_recm;

    if (we_current && re_resistive) begin
      current_0 = (idac_on ? i_idac : 0.0) + (s_lin ? i_clamp : 0.0);
      current_g = 0.0;
    end else if (we_resistive && re_resistive) begin
      current_g = 1.0 / (r_we + r_spread + r_re);
      current_0 = (v_we - v_re) * current_g;
    end else begin
      current_0 = 0.0;
      current_g = 0.0;
    end
    rate_a = current_0 / c_s;
    rate_k = current_g / c_s + 1.0 / (r_dl * c_dl);
  endtask

  // advance to now with the old drive, then take the new one
  always @(idac_on, nd, s_lin, s_idle, s_reg, s_recm, i_idac, i_clamp) begin
    v_c    = vc_now();
    t_last = $realtime;
    set_drive();
  end

  // start from a given V_C, for the tests
  task automatic preset(input real v);
    v_c    = v;
    t_last = $realtime;
    set_drive();
  endtask

endmodule
