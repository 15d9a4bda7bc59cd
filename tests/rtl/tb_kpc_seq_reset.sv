// ============================================================================
// tb_kpc_seq_reset.sv    power-up, reset and pulse tests of kpc_seq
// ============================================================================
`timescale 1ns/1ps
module tb_kpc_seq_reset;

  logic       clk = 1'b0, strobe = 1'b0, en, vgood, clk_lost, start, trip_in;
  logic [5:0] code = 6'd13, nstim = 6'd3, ngap = 6'd2;
  logic [6:0] nrec = 7'd8;
  logic [1:0] mode = 2'd0;
  logic       re_vss, re_vcm, slew_en, clamp_en, cmp_en, hold_en, trip, busy, we_vcm, ref_en;
  logic [6:0] cell_on;
  integer     unknown = 0, failures = 0, pulse_failures = 0;

  kpc_seq dut (.*);

  // every output, with its name
  task automatic check_known(input string where);
    logic [16:0] outputs;
    outputs = {ref_en, re_vss, re_vcm, cell_on, slew_en, clamp_en, cmp_en, hold_en, trip, busy, we_vcm};
    for (int i = 0; i < 17; i++)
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

  // ---------------------------------------------------------------------------
  // clock, strobe and comparator
  // ---------------------------------------------------------------------------
  // CLK is high for the first 1 us of each 10 us period. As in kpc_clkgen, the
  // strobe runs only while CMPEN is high, 460 ns after CLK falls. The
  // comparator trips at the third strobe of each recovery, so two drive
  // windows slew before the clamp takes over.
  always begin
    clk = 1'b1; #1000;
    clk = 1'b0; #9000;
  end

  integer strobes = 0;
  always @(negedge clk)
    if (cmp_en) begin
      #459 strobes++;
      #1   strobe = 1'b1;
      #100 strobe = 1'b0;
    end
  assign trip_in = (strobes >= 3);

  // ---------------------------------------------------------------------------
  // per-pulse record
  // ---------------------------------------------------------------------------
  integer pulse = 0, slew_windows = 0, clamp_windows = 0;
  always @(negedge clk) begin
    #600;
    if (slew_en === 1'b1) slew_windows++;
    if (clamp_en === 1'b1) clamp_windows++;
  end

  // A late START rises inside the setup window of a rising edge: the prep
  // flop misses that edge and takes START at the next one.
  task automatic run_pulse(input integer number, input bit late);
    strobes = 0;
    slew_windows = 0;
    clamp_windows = 0;
    @(negedge clk) start = 1'b1;
    if (late) begin
      force dut.prep = 1'b0;
      @(posedge clk) #1 release dut.prep;
      if (busy !== 1'b0) begin
        pulse_failures++;
        $display("FAIL pulse %0d: sequence started at the edge that the prep flop missed", number);
      end
      @(negedge clk);
    end
    @(negedge clk) start = 1'b0;
    #1;
    if (trip !== 1'b0) begin
      pulse_failures++;
      $display("FAIL pulse %0d: TRIP still high in PREP", number);
    end

    // PREP: reference on one period ahead, electrodes still on VCM
    if (dut.prep !== 1'b1 || dut.state !== dut.IDLE || busy !== 1'b1 || ref_en !== 1'b1 || cell_on !== 7'd0
        || we_vcm !== 1'b1 || re_vcm !== 1'b1 || re_vss !== 1'b0) begin
      pulse_failures++;
      $display("FAIL pulse %0d: PREP not entered with the reference on", number);
    end
    @(posedge clk) #1;
    if (dut.prep !== 1'b0 || dut.state !== dut.STIM || ref_en !== 1'b1 || cell_on === 7'd0
        || we_vcm !== 1'b0) begin
      pulse_failures++;
      $display("FAIL pulse %0d: STIM not one period after PREP", number);
    end

    wait (dut.state == dut.GAP);
    #1;
    if (trip !== 1'b0) begin
      pulse_failures++;
      $display("FAIL pulse %0d: TRIP still high in GAP", number);
    end
    if (ref_en !== 1'b0) begin
      pulse_failures++;
      $display("FAIL pulse %0d: reference still on in GAP", number);
    end
    wait (busy === 1'b0);
    #1;
    if (slew_windows != 2) begin
      pulse_failures++;
      $display("FAIL pulse %0d: %0d slewing windows, not 2", number, slew_windows);
    end
    if (clamp_windows < 1) begin
      pulse_failures++;
      $display("FAIL pulse %0d: no clamp window", number);
    end
    if (trip !== 1'b1) begin
      pulse_failures++;
      $display("FAIL pulse %0d: TRIP not seen", number);
    end
    if (we_vcm !== 1'b1) begin
      pulse_failures++;
      $display("FAIL pulse %0d: WE not on VCM in IDLE", number);
    end
  endtask

  initial begin
    // EN already high while VDD is not good: every flop still holds X
    en = 1'b1; vgood = 1'b0; clk_lost = 1'b0; start = 1'b0;
    #1;
    check_known("with VDD not good");
    expect_safe("with VDD not good");

    // VDD good, the clock running: IDLE with RE and WE at VCM
    #20000 vgood = 1'b1;
    repeat (3) @(posedge clk);
    #100;
    check_known("after reset");
    expect_safe("after reset");
    if (re_vcm !== 1'b1 || busy !== 1'b0 || we_vcm !== 1'b1 || ref_en !== 1'b0) begin
      failures++;
      $display("FAIL after reset: not in IDLE");
    end

    // two pulses in a row: each must slew before it clamps
    run_pulse(1, 1'b0);
    repeat (2) @(posedge clk);
    run_pulse(2, 1'b0);

    // START taken one edge late, with TRIP still high from pulse 2
    repeat (2) @(posedge clk);
    run_pulse(3, 1'b1);

    // EN low is OFF: both electrodes on VCM
    en = 1'b0;
    #1;
    check_known("with EN low");
    expect_safe("with EN low");
    if (re_vcm !== 1'b1 || we_vcm !== 1'b1 || ref_en !== 1'b0) begin
      failures++;
      $display("FAIL with EN low: RE or WE not on VCM, or the reference on");
    end

    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", failures);
    $display("pulse_failures = %0d", pulse_failures);
    $finish;
  end

endmodule
