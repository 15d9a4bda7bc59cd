// ============================================================================
// tb_kpc_seq_model.sv    self-checking sequencer bench on the model
// ============================================================================
`timescale 1ns/1ps
module tb_kpc_seq_model;

  localparam logic [2:0] IDLE = 3'd0, STIM = 3'd1, GAP = 3'd2, SLEW = 3'd3, CLAMP = 3'd4,
                         PREP = 3'd5;
  localparam int         LOG_SIZE = 4096;

  logic       clk = 1'b0, en = 1'b1, vgood = 1'b0, start = 1'b0, passive = 1'b0;
  logic [5:0] code = 6'd13, nstim = 6'd30, ngap = 6'd20;
  logic [6:0] nrec = 7'd100;
  logic       trip, busy, s_reg, s_recm, s_idle, nd, s_lin, clk_lost;
  logic [6:0] cells;

  kpc_model dut (.*);

  // ---------------------------------------------------------------------------
  // check bookkeeping
  // ---------------------------------------------------------------------------
  // Each kind of check is evaluated in many cases and fails once, with the
  // first failing case. A kind that never ran fails as well.
  localparam int POWER_UP = 0, PHASES = 1, TRIP_OUTSIDE = 2, TRIP_IN_GAP = 3, HANDOVER = 4,
                 WINDOWS = 5, TRIP_EXPECTED = 6, NO_EARLY_TRIP = 7, SLEW_FIRST = 8,
                 ONE_SEQUENCE = 9, START_HELD = 10, START_IGNORED = 11, DECODE = 12, IDAC = 13,
                 EN_OFF = 14, VDD_OPEN = 15, CLK_TIMER = 16, CLK_SAFE = 17, RESUME = 18,
                 REACHED = 19, RESIDUAL_600 = 20, RESIDUAL_END = 21, LEVEL_BEFORE = 22,
                 FINISHED = 23, REG_RECM = 24, ND_LIN = 25, IDLE_DRIVE = 26, CELL_OUTSIDE = 27,
                 ND_TRIP = 28, VDD_SWITCH = 29, EN_SWITCH = 30, UNKNOWN = 31, TIMER_QUIET = 32,
                 REF_WINDOW = 33, CELL_REF = 34, KINDS = 35;

  string check_name [KINDS] = '{
    "power-up in IDLE with both electrodes on VCM",
    "phase order and lengths (PREP, STIM, GAP, recovery = 1, NSTIM, NGAP, NREC, 0 read as 1)",
    "TRIP never rises before recovery",
    "TRIP low through GAP",
    "tripping period hands over to S_LIN before its drive window, never ND",
    "ND in every SLEW period before the trip, S_LIN alone after it",
    "trip within NREC where the pulse allows it",
    "no trip and no clamp window when NREC ends first",
    "each pulse slews before it clamps",
    "one complete sequence per START pulse",
    "START held high repeats complete sequences, one IDLE period apart",
    "START during a sequence ignored",
    "cell decoding of every CODE in STIM",
    "IDAC current of every CODE in STIM",
    "EN low stops the sequence with both electrodes on VCM",
    "VDD not good opens every switch",
    "missing-clock timer fires within 30 us",
    "lost clock returns to IDLE with ND and S_LIN open",
    "IDLE again once the fault clears",
    "fault case reaches its state",
    "bench pulse V_C within 5 mV of its pre-pulse level 600 us after t0",
    "bench pulse |V_C| within 5 mV at the end of recovery",
    "bench pulse |V_C| within 5 mV before the next pulse",
    "bench finished within its time limit",
    "never S_REG with S_RECM",
    "never ND with S_LIN",
    "never S_IDLE with ND, S_LIN or an IDAC cell",
    "never an IDAC cell outside STIM",
    "never ND while TRIP is high",
    "never a switch closed while VDD is not good",
    "with EN low exactly S_IDLE and S_RECM closed",
    "never an unknown switch drive",
    "missing-clock timer quiet while CLK runs",
    "IDAC reference on in PREP and STIM, off in every other period",
    "never an IDAC cell without its reference"
  };

  integer check_runs [KINDS];
  integer check_fails [KINDS];
  string  check_first [KINDS];
  bit     verbose;

  initial begin
    verbose = $test$plusargs("verbose");
    for (int i = 0; i < KINDS; i++) begin
      check_runs[i]  = 0;
      check_fails[i] = 0;
    end
  end

  task automatic check(input integer kind, input bit ok, input string where);
    check_runs[kind]++;
    if (!ok) begin
      if (check_fails[kind] == 0) check_first[kind] = where;
      check_fails[kind]++;
    end
  endtask

  function automatic string state_name(input logic [2:0] state);
    case (state)
      IDLE:    return "IDLE";
      PREP:    return "PREP";
      STIM:    return "STIM";
      GAP:     return "GAP";
      SLEW:    return "SLEW";
      CLAMP:   return "CLAMP";
      default: return "unknown";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // clock
  // ---------------------------------------------------------------------------
  // 100 kHz, high for the first 1 us of each period, first rise at 10 us. A
  // stop request made in the low phase holds CLK low from then on, or high
  // from the next rising edge.
  logic clock_run = 1'b1, stop_high = 1'b0;

  initial begin
    #10000;
    forever begin
      if (!clock_run && !stop_high) wait (clock_run);
      clk = 1'b1; #1000;
      if (!clock_run && stop_high) wait (clock_run);
      clk = 1'b0; #9000;
    end
  end

  // ---------------------------------------------------------------------------
  // switch invariants
  // ---------------------------------------------------------------------------
  // Checked 1 ps after every change, once the zero-delay logic has settled.
  integer switch_events = 0;

  task automatic rule(input integer kind, input bit ok);
    check(kind, ok, $sformatf("at %0.3f us, state %s, cells %b, S_REG %b, S_RECM %b, S_IDLE %b, ND %b, S_LIN %b",
                              $realtime / 1000.0, state_name(dut.u_seq.state), cells, s_reg, s_recm,
                              s_idle, nd, s_lin));
  endtask

  always @(cells, s_reg, s_recm, s_idle, nd, s_lin, trip, dut.ref_on, dut.u_seq.state) begin
    #0.001;
    switch_events++;
    rule(REG_RECM, !(s_reg && s_recm));
    rule(ND_LIN, !(nd && s_lin));
    rule(IDLE_DRIVE, !(s_idle && (nd || s_lin || cells != 7'd0)));
    rule(CELL_OUTSIDE, !(cells != 7'd0 && dut.u_seq.state != STIM));
    rule(ND_TRIP, !(nd && trip));
    rule(VDD_SWITCH, vgood || !(s_reg || s_recm || s_idle || nd || s_lin || cells != 7'd0));
    rule(EN_SWITCH, !vgood || en || (s_idle && s_recm && !s_reg && !nd && !s_lin && cells == 7'd0));
    rule(UNKNOWN, (^{cells, s_reg, s_recm, s_idle, nd, s_lin}) !== 1'bx);
    rule(CELL_REF, cells == 7'd0 || dut.ref_on === 1'b1);
  end

  always @(posedge clk_lost)
    check(TIMER_QUIET, !(en && clock_run), $sformatf("at %0.3f us", $realtime / 1000.0));

  // ---------------------------------------------------------------------------
  // period log
  // ---------------------------------------------------------------------------
  // One entry per CLK period: the state after the rising edge, TRIP then, and
  // whether ND or S_LIN closed or TRIP rose before the next rising edge.
  logic [2:0] log_state     [LOG_SIZE];
  bit         log_trip      [LOG_SIZE];
  bit         log_nd        [LOG_SIZE];
  bit         log_lin       [LOG_SIZE];
  bit         log_trip_rose [LOG_SIZE];
  bit         log_ref       [LOG_SIZE];
  integer     log_count = 0;
  bit         logging = 1'b0;

  logic [2:0] period_state;
  bit         period_trip, period_ref, nd_seen, lin_seen, trip_rose;

  always @(posedge clk) begin
    if (logging && log_count < LOG_SIZE) begin
      log_state[log_count]     = period_state;
      log_trip[log_count]      = period_trip;
      log_nd[log_count]        = nd_seen;
      log_lin[log_count]       = lin_seen;
      log_trip_rose[log_count] = trip_rose;
      log_ref[log_count]       = period_ref;
      log_count++;
    end
    nd_seen   = 1'b0;
    lin_seen  = 1'b0;
    trip_rose = 1'b0;
    #1;
    period_state = dut.u_seq.state;
    period_trip  = trip;
    period_ref   = dut.ref_on;
  end

  always @(posedge nd)    nd_seen   = 1'b1;
  always @(posedge s_lin) lin_seen  = 1'b1;
  always @(posedge trip)  trip_rose = 1'b1;

  task automatic log_begin();
    @(posedge clk);
    #2;
    log_count = 0;
    logging   = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // stimulus helpers
  // ---------------------------------------------------------------------------
  function automatic integer length(input integer value);
    return (value == 0) ? 1 : value;
  endfunction

  task automatic set_pulse(input integer amplitude, input integer stim, input integer gap,
                           input integer recovery);
    code  = amplitude;
    nstim = stim;
    ngap  = gap;
    nrec  = recovery;
  endtask

  // START high for 3 us around the next rising edge
  task automatic pulse_start();
    @(negedge clk);
    #8000 start = 1'b1;
    #3000 start = 1'b0;
  endtask

  task automatic wait_done(input integer limit);
    integer idle_run, periods;
    bit     left;
    idle_run = 0;
    periods  = 0;
    left     = 1'b0;
    while (periods < limit && !(left && idle_run >= 3)) begin
      @(posedge clk);
      #2;
      periods++;
      if (dut.u_seq.state == IDLE) idle_run++;
      else begin
        idle_run = 0;
        left     = 1'b1;
      end
    end
  endtask

  function automatic integer sequence_periods();
    return 1 + length(nstim) + length(ngap) + length(nrec) + 8;
  endfunction

  // ---------------------------------------------------------------------------
  // sequence analysis
  // ---------------------------------------------------------------------------
  // trip_expect is 1 where the pulse must trip, 0 where it must not and -1
  // where either is right. slews_min is the least number of ND windows before
  // the trip.
  integer last_slews, last_trip_period;

  task automatic check_sequence(input string where, input integer first, input integer last,
                                input bit complete, input integer trip_expect,
                                input integer slews_min, output bit phases_ok);
    integer p, n_prep, n_stim, n_gap, n_rec, rec_first, k_trip, slews;
    bit     windows_ok, gap_ok, outside_ok, ref_ok;
    string  ending;

    // phase lengths
    p = first;
    n_prep = 0;
    n_stim = 0;
    n_gap  = 0;
    n_rec  = 0;
    while (p < last && log_state[p] == PREP) begin n_prep++; p++; end
    while (p < last && log_state[p] == STIM) begin n_stim++; p++; end
    while (p < last && log_state[p] == GAP)  begin n_gap++;  p++; end
    rec_first = p;
    while (p < last && (log_state[p] == SLEW || log_state[p] == CLAMP)) begin n_rec++; p++; end
    if (complete) ending = "then IDLE";
    else          ending = "and no return to IDLE";
    phases_ok = complete && p == last && n_prep == 1 && n_stim == length(nstim)
                && n_gap == length(ngap) && n_rec == length(nrec);
    check(PHASES, phases_ok,
          $sformatf("%s: PREP %0d, STIM %0d, GAP %0d, recovery %0d periods %s, not 1, %0d, %0d, %0d",
                    where, n_prep, n_stim, n_gap, n_rec, ending, length(nstim), length(ngap),
                    length(nrec)));

    // reference window
    ref_ok = 1'b1;
    for (int i = first; i < last; i++)
      ref_ok &= log_ref[i] == (log_state[i] == PREP || log_state[i] == STIM);
    check(REF_WINDOW, ref_ok, where);

    // TRIP before recovery
    outside_ok = 1'b1;
    for (int i = first; i < rec_first; i++) outside_ok &= !log_trip_rose[i];
    check(TRIP_OUTSIDE, outside_ok, where);
    gap_ok = 1'b1;
    for (int i = first + n_prep + n_stim; i < rec_first; i++) gap_ok &= !log_trip[i];
    check(TRIP_IN_GAP, gap_ok, where);

    // recovery windows
    k_trip = -1;
    slews = 0;
    windows_ok = 1'b1;
    for (int i = rec_first; i < rec_first + n_rec; i++) begin
      if (k_trip < 0 && log_trip_rose[i]) begin
        k_trip = i;
        check(HANDOVER, log_state[i] == SLEW && !log_nd[i] && log_lin[i],
              $sformatf("%s: recovery period %0d in %s with ND %0d and S_LIN %0d", where,
                        i - rec_first + 1, state_name(log_state[i]), log_nd[i], log_lin[i]));
      end else if (k_trip < 0) begin
        windows_ok &= log_state[i] == SLEW && log_nd[i] && !log_lin[i];
        slews++;
      end else
        windows_ok &= log_state[i] == CLAMP && !log_nd[i] && log_lin[i];
    end
    last_slews       = slews;
    last_trip_period = (k_trip < 0) ? 0 : k_trip - rec_first + 1;
    check(WINDOWS, windows_ok, $sformatf("%s: trip in recovery period %0d", where, last_trip_period));

    if (trip_expect == 1)
      check(TRIP_EXPECTED, k_trip >= 0, $sformatf("%s: no trip in %0d periods", where, n_rec));
    if (trip_expect == 0)
      check(NO_EARLY_TRIP, k_trip < 0 && n_rec == length(nrec),
            $sformatf("%s: trip in recovery period %0d, %0d recovery periods", where,
                      last_trip_period, n_rec));
    if (slews_min > 0)
      check(SLEW_FIRST, k_trip >= 0 && slews >= slews_min,
            $sformatf("%s: %0d ND windows before the trip, not at least %0d", where, slews, slews_min));
    if (verbose)
      $display("%s: STIM %0d, GAP %0d, recovery %0d, %0d ND windows, trip in period %0d", where,
               n_stim, n_gap, n_rec, slews, last_trip_period);
  endtask

  // Splits the log into sequences and checks each. Returns their number, how
  // many had the right phase lengths, and the IDLE periods between them.
  task automatic analyse(input string name, input integer trip_expect, input integer slews_min,
                         output integer count, output integer good, output integer idle_min,
                         output integer idle_max);
    integer i, j, idle_run;
    bit     phases_ok;
    logging = 1'b0;
    count = 0;
    good = 0;
    idle_run = 0;
    idle_min = 1000;
    idle_max = 0;
    i = 0;
    while (i < log_count) begin
      if (log_state[i] == IDLE) begin
        idle_run++;
        i++;
      end else begin
        if (count > 0) begin
          if (idle_run < idle_min) idle_min = idle_run;
          if (idle_run > idle_max) idle_max = idle_run;
        end
        j = i;
        while (j < log_count && log_state[j] != IDLE) j++;
        count++;
        check_sequence($sformatf("%s, sequence %0d", name, count), i, j, j < log_count,
                       trip_expect, slews_min, phases_ok);
        good += phases_ok;
        idle_run = 0;
        i = j;
      end
    end
  endtask

  task automatic run_case(input string name, input integer trip_expect, input integer slews_min);
    integer count, good, idle_min, idle_max;
    dut.u_load.preset(0.0);
    log_begin();
    pulse_start();
    wait_done(sequence_periods());
    analyse(name, trip_expect, slews_min, count, good, idle_min, idle_max);
    check(ONE_SEQUENCE, count == 1, $sformatf("%s: %0d sequences", name, count));
  endtask

  // ---------------------------------------------------------------------------
  // fault cases
  // ---------------------------------------------------------------------------
  // A short pulse is run up to the chosen state, and the fault is applied
  // 600 ns after the falling edge of its first period, with the drive window
  // open.
  task automatic reach(input logic [2:0] target, input string where);
    integer periods;
    set_pulse(13, 5, 3, 20);
    dut.u_load.preset(0.0);
    if (target != IDLE) begin
      pulse_start();
      periods = 0;
      while (dut.u_seq.state != target && periods < 40) begin
        @(posedge clk);
        #2;
        periods++;
      end
    end
    check(REACHED, dut.u_seq.state == target,
          $sformatf("%s: in %s instead", where, state_name(dut.u_seq.state)));

    // PREP lasts one period and is entered 2 us before pulse_start returns,
    // so its fault goes in at once.
    if (target != PREP) begin
      @(negedge clk);
      #600;
    end
  endtask

  function automatic bit off_safe();
    return dut.u_seq.state == IDLE && busy === 1'b0 && s_idle === 1'b1 && s_recm === 1'b1
           && s_reg === 1'b0 && nd === 1'b0 && s_lin === 1'b0 && cells === 7'd0;
  endfunction

  function automatic bit all_open();
    return s_reg === 1'b0 && s_recm === 1'b0 && s_idle === 1'b0 && nd === 1'b0 && s_lin === 1'b0
           && cells === 7'd0;
  endfunction

  function automatic string switches();
    return $sformatf("state %s, BUSY %b, cells %b, S_REG %b, S_RECM %b, S_IDLE %b, ND %b, S_LIN %b",
                     state_name(dut.u_seq.state), busy, cells, s_reg, s_recm, s_idle, nd, s_lin);
  endfunction

  task automatic resume(input string where);
    repeat (3) @(posedge clk);
    #2;
    check(RESUME, off_safe() && clk_lost === 1'b0,
          $sformatf("%s: %s, clk_lost %b", where, switches(), clk_lost));
  endtask

  task automatic en_low_in(input logic [2:0] target);
    string where;
    where = $sformatf("EN low in %s", state_name(target));
    reach(target, where);
    en = 1'b0;
    #1;
    check(EN_OFF, off_safe(), $sformatf("%s: %s", where, switches()));
    #30000;
    check(EN_OFF, off_safe(), $sformatf("%s, 30 us later: %s", where, switches()));
    en = 1'b1;
    resume(where);
  endtask

  task automatic vdd_low_in(input logic [2:0] target);
    string where;
    where = $sformatf("VDD not good in %s", state_name(target));
    reach(target, where);
    vgood = 1'b0;
    #1;
    check(VDD_OPEN, all_open(), $sformatf("%s: %s", where, switches()));
    #30000;
    check(VDD_OPEN, all_open(), $sformatf("%s, 30 us later: %s", where, switches()));
    vgood = 1'b1;
    resume(where);
  endtask

  // Stopped high, CLK rises once more, so the state is checked after that edge.
  task automatic clock_stop_in(input logic [2:0] target, input bit high);
    string   where;
    realtime last_edge;
    integer  steps;
    if (high) where = $sformatf("CLK stopped high in %s", state_name(target));
    else      where = $sformatf("CLK stopped low in %s", state_name(target));
    reach(target, where);
    last_edge = $realtime - 600.0;
    stop_high = high;
    clock_run = 1'b0;
    if (high) begin
      @(posedge clk);
      last_edge = $realtime;
      #2;
      check(REACHED, dut.u_seq.state == ((target == PREP) ? STIM : target),
            $sformatf("%s: in %s after the last edge", where, state_name(dut.u_seq.state)));
    end

    steps = 0;
    while (clk_lost !== 1'b1 && steps < 300) begin
      #100;
      steps++;
    end
    check(CLK_TIMER, clk_lost === 1'b1, where);
    if (verbose)
      $display("%s: clk_lost %0.1f us after the last edge, %s", where,
               ($realtime - last_edge) / 1000.0, state_name(dut.u_seq.state));
    #1;
    check(CLK_SAFE, off_safe(), $sformatf("%s, %0.1f us after the last edge: %s", where,
                                          ($realtime - last_edge) / 1000.0, switches()));
    clock_run = 1'b1;
    stop_high = 1'b0;
    resume(where);
  endtask

  // ---------------------------------------------------------------------------
  // bench pulse and residual
  // ---------------------------------------------------------------------------
  // The channel bench's pulse, the next one started one period after BUSY
  // falls, as in the model bench.
  localparam real RESIDUAL_MAX = 5e-3;

  task automatic bench_pulse(input integer number);
    real     v_before, v_600, v_end;
    realtime t0;
    integer  periods;
    string   where;
    where = $sformatf("bench pulse %0d", number);
    v_before = dut.u_load.vc_now();
    check(LEVEL_BEFORE, $abs(v_before) <= RESIDUAL_MAX,
          $sformatf("%s: V_C %0.3f mV", where, 1e3 * v_before));
    pulse_start();

    periods = 0;
    while (dut.hold_en !== 1'b1 && periods < 100) begin
      @(posedge clk);
      #2;
      periods++;
    end
    t0 = $realtime - 2.0;
    #600000;
    v_600 = dut.u_load.vc_now();
    check(RESIDUAL_600, $abs(v_600 - v_before) <= RESIDUAL_MAX,
          $sformatf("%s: %0.3f mV", where, 1e3 * (v_600 - v_before)));

    periods = 0;
    while (busy !== 1'b0 && periods < 100) begin
      @(posedge clk);
      #2;
      periods++;
    end
    v_end = dut.u_load.vc_now();
    check(RESIDUAL_END, $abs(v_end) <= RESIDUAL_MAX,
          $sformatf("%s: V_C %0.3f mV", where, 1e3 * v_end));
    $display("%s: V_C %0.3e V before, %0.3e V at t0 + 600 us, %0.3e V at t0 + %0.0f us (IDLE)",
             where, v_before, v_600, v_end, ($realtime - t0) / 1000.0);
    @(posedge clk);
    #5000;
  endtask

  // ---------------------------------------------------------------------------
  // report
  // ---------------------------------------------------------------------------
  task automatic report();
    integer runs, failures;
    runs = 0;
    failures = 0;
    for (int i = 0; i < KINDS; i++) begin
      runs += check_runs[i];
      if (check_runs[i] == 0) begin
        failures++;
        $display("FAIL %s: never ran", check_name[i]);
      end else if (check_fails[i] > 0) begin
        failures++;
        $display("FAIL %s: %0d of %0d cases, first %s", check_name[i], check_fails[i],
                 check_runs[i], check_first[i]);
      end
    end
    $display("checks run: %0d kinds in %0d cases, %0d switch events", KINDS, runs, switch_events);
    $display("failures = %0d", failures);
  endtask

  initial begin
    #150_000_000;
    check(FINISHED, 1'b0, "stopped at 150 ms");
    report();
    $finish;
  end

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------
  integer amplitudes [4] = '{0, 1, 13, 63};
  integer stims      [4] = '{0, 1, 5, 63};
  integer gaps       [3] = '{0, 1, 63};
  integer recoveries [4] = '{0, 1, 10, 127};
  integer count, good, idle_min, idle_max, periods;

  initial begin
    // power-up
    // VDD becomes good only after two CLK periods with the reset held, because
    // the reset falls at time 0, where an edge-triggered process can miss it.
    #25000 vgood = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    check(POWER_UP, off_safe(), switches());

    // phase lengths over NSTIM, NGAP, NREC and CODE
    // With CODE 0 the electrode stays at 0 V, so the first sample trips and
    // the first recovery window must already be S_LIN.
    foreach (stims[s])
      foreach (gaps[g])
        foreach (recoveries[r]) begin
          set_pulse(amplitudes[(s + g + r) % 4], stims[s], gaps[g], recoveries[r]);
          run_case($sformatf("CODE %0d NSTIM %0d NGAP %0d NREC %0d", code, nstim, ngap, nrec),
                   (code == 0) ? 1 : -1, 0);
        end
    foreach (amplitudes[a]) begin
      set_pulse(amplitudes[a], 63, 63, 127);
      run_case($sformatf("CODE %0d NSTIM 63 NGAP 63 NREC 127", code), (code == 0) ? 1 : -1, 0);
      set_pulse(amplitudes[a], 0, 0, 0);
      run_case($sformatf("CODE %0d NSTIM 0 NGAP 0 NREC 0", code), (code == 0) ? 1 : -1, 0);
    end

    // handover after a few slewing windows
    set_pulse(13, 5, 3, 20);
    run_case("CODE 13 NSTIM 5 NGAP 3 NREC 20", 1, 1);
    set_pulse(63, 10, 5, 60);
    run_case("CODE 63 NSTIM 10 NGAP 5 NREC 60", 1, 1);

    // NREC too short for the pulse
    set_pulse(63, 63, 1, 10);
    run_case("CODE 63 NSTIM 63 NGAP 1 NREC 10", 0, 0);
    set_pulse(13, 30, 20, 5);
    run_case("CODE 13 NSTIM 30 NGAP 20 NREC 5", 0, 0);
    set_pulse(13, 30, 20, 0);
    run_case("CODE 13 NSTIM 30 NGAP 20 NREC 0", 0, 0);

    // cell decoding and IDAC current in STIM
    for (int value = 0; value < 64; value++) begin
      logic [6:0] decoded;
      real        current, target;
      set_pulse(value, 1, 1, 1);
      dut.u_load.preset(0.0);
      pulse_start();
      @(posedge clk);
      #1000;
      decoded = {code[5] & code[4], code[5], code[5] | code[4], code[3:0]};
      current = dut.i_idac;
      target  = value * dut.i_lsb;
      check(DECODE, dut.u_seq.state == STIM && cells === decoded,
            $sformatf("CODE %0d: %s, cells %b, not %b", value, state_name(dut.u_seq.state), cells,
                      decoded));
      check(IDAC, (value == 0) ? (current == 0.0) : ($abs(current - target) <= 1e-9 * target),
            $sformatf("CODE %0d: %0.4e A, not %0.4e A", value, current, target));
      wait_done(sequence_periods());
    end

    // two pulses in a row
    set_pulse(13, 5, 3, 20);
    dut.u_load.preset(0.0);
    log_begin();
    pulse_start();
    wait_done(sequence_periods());
    pulse_start();
    wait_done(sequence_periods());
    analyse("two pulses", 1, 1, count, good, idle_min, idle_max);
    check(ONE_SEQUENCE, count == 2, $sformatf("two pulses: %0d sequences", count));

    // A START edge inside the CLK setup window can miss the one-period clear.
    // It is forced off here, so the registered STIM clear alone must empty
    // TRIP before the second recovery.
    dut.u_load.preset(0.0);
    log_begin();
    pulse_start();
    wait_done(sequence_periods());
    force dut.u_seq.trip_clear = 1'b0;
    pulse_start();
    wait_done(sequence_periods());
    release dut.u_seq.trip_clear;
    analyse("two pulses, first clear missed", 1, 1, count, good, idle_min, idle_max);
    check(ONE_SEQUENCE, count == 2, $sformatf("two pulses, first clear missed: %0d sequences", count));

    // START is level-sensitive in IDLE. Held high through two sequences and
    // into a third, it must give three complete sequences one IDLE period
    // apart (both electrodes on VCM), each slewing before it clamps, and
    // then IDLE once START has fallen.
    set_pulse(13, 3, 2, 6);
    dut.u_load.preset(0.0);
    log_begin();
    @(negedge clk);
    #8000 start = 1'b1;
    repeat (2 * (1 + length(nstim) + length(ngap) + length(nrec) + 1) + 2) @(posedge clk);
    #3000 start = 1'b0;
    wait_done(sequence_periods());
    analyse("START held high", 1, 1, count, good, idle_min, idle_max);
    check(START_HELD, count == 3 && good == 3 && idle_min == 1 && idle_max == 1,
          $sformatf("%0d sequences, %0d complete, %0d to %0d IDLE periods apart", count, good,
                    idle_min, idle_max));

    // START pulsed around every rising edge of a sequence
    set_pulse(13, 3, 2, 8);
    dut.u_load.preset(0.0);
    log_begin();
    pulse_start();
    periods = 0;
    while (busy === 1'b1 && periods < 40) begin
      @(negedge clk);
      periods++;
      if (busy === 1'b1) begin
        #8000 start = 1'b1;
        #3000 start = 1'b0;
      end
    end
    wait_done(sequence_periods());
    analyse("START during the sequence", 1, 1, count, good, idle_min, idle_max);
    check(START_IGNORED, count == 1 && good == 1, $sformatf("%0d sequences, %0d complete", count, good));

    // EN low, VDD not good and a lost clock in every state
    for (int state = IDLE; state <= PREP; state++) en_low_in(state);
    for (int state = IDLE; state <= PREP; state++) vdd_low_in(state);
    for (int state = IDLE; state <= PREP; state++) begin
      clock_stop_in(state, 1'b0);
      clock_stop_in(state, 1'b1);
    end

    // bench pulse twice, residual after each recovery
    set_pulse(13, 30, 20, 100);
    dut.u_load.preset(0.0);
    log_begin();
    bench_pulse(1);
    bench_pulse(2);
    check(LEVEL_BEFORE, $abs(dut.u_load.vc_now()) <= RESIDUAL_MAX,
          $sformatf("after bench pulse 2: V_C %0.3f mV", 1e3 * dut.u_load.vc_now()));
    $display("bench pulse 2: V_C %0.3e V before a third pulse", dut.u_load.vc_now());
    analyse("bench pulse", 1, 1, count, good, idle_min, idle_max);
    check(ONE_SEQUENCE, count == 2, $sformatf("bench pulse: %0d sequences", count));
    $display("bench pulse 2: %0d ND windows, trip in recovery period %0d", last_slews,
             last_trip_period);

    check(FINISHED, 1'b1, "");
    report();
    $finish;
  end

endmodule
