// ============================================================================
// kpc_model_bench.sv    the channel bench's sequence on the model
// ============================================================================
// CLK and START as in the channel benches: 100 kHz, high for the first 1 us
// of each period from 10 us, START high from 35 us to 45 us. Plusargs:
//   +mode=N             recovery mode, 2 for passive recharge (default 0)
//   +record=FILE        V_C, WE - RE, recovery and TRIP every 100 ns, each
//                       after its time, as ngspice's wrdata writes them
//   +after_t0=US        end of the record after recovery starts (default 700)
//   +cycles=N           N pulses, each started one period after BUSY falls
//   +levels=FILE        V_C just before each pulse and after the last one
`timescale 1ns/1ps
module kpc_model_bench;

  logic       clk = 1'b0, en = 1'b1, vgood = 1'b1, start = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [5:0] code = 6'd13, nstim = 6'd30, ngap = 6'd20;
  logic [6:0] nrec = 7'd100;
  logic       trip, busy, s_reg, s_recm, s_idle, nd, s_lin, clk_lost;
  logic [6:0] cells;

  kpc_model dut (.*);

  integer cycles = 1, after_t0 = 700, value;
  integer record = 0, levels = 0;
  string  path;
  realtime t0 = -1.0;

  initial begin
    if ($value$plusargs("mode=%d", value))  mode  = value;
    if ($value$plusargs("code=%d", value))  code  = value;
    if ($value$plusargs("nstim=%d", value)) nstim = value;
    if ($value$plusargs("ngap=%d", value))  ngap  = value;
    if ($value$plusargs("nrec=%d", value))  nrec  = value;
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("after_t0=%d", after_t0));
    if ($value$plusargs("record=%s", path)) record = open(path);
    if ($value$plusargs("levels=%s", path)) levels = open(path);

    $display("used mode = %0d", mode);
    $display("used code = %0d", code);
    $display("used nstim = %0d", nstim);
    $display("used ngap = %0d", ngap);
    $display("used nrec = %0d", nrec);
    $display("used cycles = %0d", cycles);
    $display("used after_t0 = %0d", after_t0);
  end

  function automatic integer open(input string name);
    open = $fopen(name, "w");
    if (open == 0) begin
      $display("Error: cannot write %s", name);
      $finish;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // clock
  // ---------------------------------------------------------------------------
  initial begin
    #10000;
    forever begin
      clk = 1'b1; #1000;
      clk = 1'b0; #9000;
    end
  end

  // ---------------------------------------------------------------------------
  // pulses
  // ---------------------------------------------------------------------------
  initial begin
    #35000;
    for (int k = 0; k < cycles; k++) begin
      if (levels) $fdisplay(levels, "%0d %.9e", k, dut.u_load.vc_now());
      start = 1'b1;
      #10000 start = 1'b0;
      wait (busy === 1'b0);
      @(posedge clk);
      #5000;
    end
    if (levels) $fdisplay(levels, "%0d %.9e", cycles, dut.u_load.vc_now());
    if (!record) $finish;
  end

  // A sequence that never returns to IDLE would run on for ever, so the run
  // stops with an error 10 ms a pulse past the record's end.
  initial begin
    #1;
    #(1e7 * (cycles + 1) + 1e3 * after_t0);
    $display("Error: the run did not end within %0d ms", 10 * (cycles + 1) + after_t0 / 1000);
    $finish;
  end

  always @(posedge dut.recovery) if (t0 < 0) t0 = $realtime;

  // ---------------------------------------------------------------------------
  // record
  // ---------------------------------------------------------------------------
  initial begin
    #1;
    if (record) begin
      forever begin
        $fdisplay(record, "%.9e %.9e %.9e %.9e %.9e %0d %.9e %0d", 1e-9 * $realtime,
                  dut.u_load.vc_now(), 1e-9 * $realtime, dut.u_load.vdiff_now(),
                  1e-9 * $realtime, dut.recovery === 1'b1, 1e-9 * $realtime, trip === 1'b1);
        if (t0 >= 0 && $realtime > t0 + 1000.0 * after_t0) $finish;
        #100;
      end
    end
  end

endmodule
