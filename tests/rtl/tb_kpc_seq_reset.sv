// ============================================================================
// tb_kpc_seq_reset.sv    power-up and reset test of kpc_seq
// ============================================================================
`timescale 1ns/1ps
module tb_kpc_seq_reset;

  logic       clk = 1'b0, strobe = 1'b0, en, vgood, clk_lost, start, trip_in;
  logic [5:0] code = 6'd13, nstim = 6'd3, ngap = 6'd2;
  logic [6:0] nrec = 7'd6;
  logic       re_vss, re_vcm, slew_en, clamp_en, cmp_en, hold_en, trip, busy;
  logic [6:0] cell_on;
  integer     unknown = 0, failures = 0;

  kpc_seq dut (.*);

  // every output, with its name
  task automatic check_known(input string where);
    logic [14:0] outputs;
    outputs = {re_vss, re_vcm, cell_on, slew_en, clamp_en, cmp_en, hold_en, trip, busy};
    for (int i = 0; i < 15; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d %s", i, where);
      end
  endtask

  task automatic expect_safe(input string where);
    if (re_vss !== 1'b0 || cell_on !== 7'd0 || slew_en !== 1'b0 || clamp_en !== 1'b0) begin
      failures++;
      $display("FAIL %s: an electrode switch is not open", where);
    end
  endtask

  always #5000 clk = ~clk;

  initial begin
    // EN already high while VDD is not good: every flop still holds X
    en = 1'b1; vgood = 1'b0; clk_lost = 1'b0; start = 1'b0; trip_in = 1'b0;
    #1;
    check_known("with VDD not good");
    expect_safe("with VDD not good");

    // VDD good, the clock running: IDLE with RE at VCM and WE open
    #20000 vgood = 1'b1;
    repeat (3) @(posedge clk);
    #100;
    check_known("after reset");
    expect_safe("after reset");
    if (re_vcm !== 1'b1 || busy !== 1'b0) begin
      failures++;
      $display("FAIL after reset: not in IDLE");
    end

    // EN low is OFF: RE open as well
    en = 1'b0;
    #1;
    check_known("with EN low");
    expect_safe("with EN low");
    if (re_vcm !== 1'b0) begin
      failures++;
      $display("FAIL with EN low: RE still on VCM");
    end

    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
