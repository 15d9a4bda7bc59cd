// ============================================================================
// kpc_phases_model.sv    recovery phases and missing-clock timer
// ============================================================================
// Timing of kpc_clkgen: the sampling instant is the falling CLK edge, the
// strobe and the drive windows open a fixed delay after it, and every window
// closes at the rising edge. The phases run only while EN is high.
// As in kpc_clkgen, HOLDEN runs the delay line and CMPEN its last three
// taps. Without HOLDEN the sampling switches and S_H never close, and every
// window opens one gate delay after CLK falls; without CMPEN the strobe,
// LATCH and ND windows do the same.
`timescale 1ns/1ps
module kpc_phases_model (
  input  logic clk,
  input  logic en,
  input  logic hold_en,
  input  logic cmp_en,
  input  logic slew_en,
  input  logic clamp_en,
  output logic clki,
  output logic cmp_sample,
  output logic hold_sample,
  output logic strobe,
  output logic nd_on,
  output logic lin_on,
  output logic clk_lost
);

  // delays after the falling edge, and the timer, in ns
  real t_strobe = 400.0;
  real t_drive  = 500.0;
  real t_lin    = 100.0;
  real t_lost   = 18000.0;

  // first tap of the line, and one gate
  localparam real T_LINE = 50.0;
  localparam real T_GATE = 1.0;

  logic   line, drive_open, lin_open, timed_out;
  integer rise_count = 0;

  assign clki = clk & en;

  // ---------------------------------------------------------------------------
  // delay line
  // ---------------------------------------------------------------------------
  // Its first tap follows CLK one tap later while HOLDEN is high, and closes
  // the sampling switches (with CMPEN) and S_H. Both open after CLK falls, so
  // a sample is taken at the falling edge where the tap is still high.
  initial line = 1'b0;
  always @(clki, hold_en) line <= #(T_LINE) clki & hold_en;

  assign cmp_sample  = line & cmp_en;
  assign hold_sample = line & hold_en;

  // ---------------------------------------------------------------------------
  // taps after each falling edge
  // ---------------------------------------------------------------------------
  // A tap opens only if no rising edge came in between. The line's state at
  // the falling edge decides which taps wait for it.
  initial begin
    strobe = 1'b0;
    drive_open = 1'b0;
    lin_open = 1'b0;
  end

  always @(posedge clki) begin
    rise_count = rise_count + 1;
    strobe = 1'b0;
    drive_open = 1'b0;
    lin_open = 1'b0;
  end

  always @(negedge clki) open_after(line ? t_lin : T_GATE, 2'd0);
  always @(negedge clki) open_after(cmp_sample ? t_strobe : T_GATE, 2'd1);
  always @(negedge clki) open_after(cmp_sample ? t_drive : T_GATE, 2'd2);

  task automatic open_after(input real delay, input logic [1:0] tap);
    integer which;
    which = rise_count;
    #(delay);
    if (!clki && which == rise_count)
      case (tap)
        2'd0: lin_open = 1'b1;
        2'd1: strobe = cmp_en;
        default: drive_open = 1'b1;
      endcase
  endtask

  assign nd_on  = drive_open & slew_en & ~clk_lost;
  assign lin_on = lin_open & clamp_en & ~clk_lost;

  // ---------------------------------------------------------------------------
  // missing-clock timer
  // ---------------------------------------------------------------------------
  // Restarted by every CLK edge. With EN low both timer capacitors discharge,
  // so the flag is high.
  initial begin
    timed_out = 1'b0;
    forever begin
      fork
        #(t_lost) timed_out = 1'b1;
        @(clk) timed_out = 1'b0;
      join_any
      disable fork;
    end
  end

  assign clk_lost = timed_out | ~en;

endmodule
