// ============================================================================
// tb_kpc_seq_model.sv    self-checking sequencer bench on the model
// ============================================================================
`timescale 1ns/1ps
module tb_kpc_seq_model;

  // The bench's view of the sequencer is {prep flop, state register}, so
  // PREP is the prep flop with the register in IDLE.
  localparam logic [3:0] IDLE = 4'd0, STIM = 4'd1, GAP = 4'd2, SLEW = 4'd3, CLAMP = 4'd4,
                         PASSIVE = 4'd6, PREP = 4'd8;
  localparam int         LOG_SIZE = 4096;

  logic       clk = 1'b0, en = 1'b1, vgood = 1'b0, start = 1'b0;
  logic [1:0] mode = 2'd0;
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
                 REF_WINDOW = 33, CELL_REF = 34, MODE_STATE = 35, CLAMP_WINDOWS = 36,
                 PASSIVE_WINDOWS = 37, START_PLACE = 38, START_LATE = 39, START_ALONE = 40,
                 RELEASE = 41, SAMPLED = 42, DELIVERED = 43, TABLE_RE_VSS = 44,
                 TABLE_RE_VCM = 45, TABLE_WE_VCM = 46, TABLE_CELLS = 47, TABLE_SLEW_EN = 48,
                 TABLE_CLAMP_EN = 49, TABLE_CMP_EN = 50, TABLE_HOLD_EN = 51, TABLE_TRIP = 52,
                 TABLE_BUSY = 53, TABLE_REF_EN = 54, KINDS = 55;

  string check_name [KINDS] = '{
    "power-up in IDLE with both electrodes on VCM",
    "phase order and lengths in every MODE (PREP, STIM, GAP, recovery = 1, NSTIM, NGAP, NREC, 0 read as 1)",
    "TRIP never rises outside SLEW",
    "TRIP low from PREP through GAP",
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
    "never an IDAC cell without its reference",
    "a state of the table, and the recovery state of the MODE (SLEW then CLAMP, CLAMP, PASSIVE)",
    "MODE 01: S_LIN alone in every recovery period from t0, no trip",
    "MODE 10: S_IDLE and S_RECM through recovery, never ND, S_LIN or a trip",
    "START 5 us after a rising edge: PREP from the next edge, STIM and t0 in place in every MODE",
    "START taken one edge late: IDLE, PREP with TRIP cleared, STIM with the reference a period ahead",
    "START taken by the PREP flop alone: PREP with TRIP cleared, then STIM",
    "reset released on the second CLK rise after EN, VDD good and the clock all clear",
    "every strobe reads a comparison sampled in its own period",
    "bench pulse delivered: V_C at the end of STIM within 10 % of its charge over 60 nF",
    "RE_VSS as the state table gives it",
    "RE_VCM as the state table gives it",
    "WE_VCM as the state table gives it",
    "CELL_ON as the state table gives it",
    "SLEW_EN as the state table gives it",
    "CLAMP_EN as the state table gives it",
    "CMP_EN as the state table gives it",
    "HOLD_EN as the state table gives it",
    "TRIP as the state table gives it",
    "BUSY as the state table gives it",
    "REF_EN as the state table gives it"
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

  function automatic logic [3:0] seq_state();
    return {dut.u_seq.prep, dut.u_seq.state};
  endfunction

  function automatic string state_name(input logic [3:0] state);
    case (state)
      IDLE:    return "IDLE";
      PREP:    return "PREP";
      STIM:    return "STIM";
      GAP:     return "GAP";
      SLEW:    return "SLEW";
      CLAMP:   return "CLAMP";
      PASSIVE: return "PASSIVE";
      default: return "unknown";
    endcase
  endfunction

  function automatic logic [6:0] decode(input logic [5:0] value);
    return {value[5] & value[4], value[5], value[5] | value[4], value[3:0]};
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
                              $realtime / 1000.0, state_name(seq_state()), cells, s_reg, s_recm,
                              s_idle, nd, s_lin));
  endtask

  always @(cells, s_reg, s_recm, s_idle, nd, s_lin, trip, dut.ref_on, dut.u_seq.state, dut.u_seq.prep) begin
    #0.001;
    switch_events++;
    rule(REG_RECM, !(s_reg && s_recm));
    rule(ND_LIN, !(nd && s_lin));
    rule(IDLE_DRIVE, !(s_idle && (nd || s_lin || cells != 7'd0)));
    rule(CELL_OUTSIDE, !(cells != 7'd0 && seq_state() != STIM));
    rule(ND_TRIP, !(nd && trip));
    rule(VDD_SWITCH, vgood || !(s_reg || s_recm || s_idle || nd || s_lin || cells != 7'd0));
    rule(EN_SWITCH, !vgood || en || (s_idle && s_recm && !s_reg && !nd && !s_lin && cells == 7'd0));
    rule(UNKNOWN, (^{cells, s_reg, s_recm, s_idle, nd, s_lin}) !== 1'bx);
    rule(CELL_REF, cells == 7'd0 || dut.ref_on === 1'b1);
  end

  always @(posedge clk_lost)
    check(TIMER_QUIET, !(en && clock_run), $sformatf("at %0.3f us", $realtime / 1000.0));

  // ---------------------------------------------------------------------------
  // state table
  // ---------------------------------------------------------------------------
  // Every sequencer output against the datasheet's table, 1 ps after every
  // change and 2 ns after every rising CLK edge, from power-up on. TRIP holds
  // in IDLE and may rise in SLEW, where SLEW_EN and CLAMP_EN follow it.
  bit table_armed = 1'b0;

  task automatic table_rule(input integer kind, input string name, input logic [6:0] value,
                            input logic [6:0] expected);
    string format;
    format = (name == "CELL_ON") ? "%b, not %b" : "%0b, not %0b";
    check(kind, value === expected,
          $sformatf({"at %0.3f us, %s in %s, MODE %b, TRIP %b, EN %b: ", format}, $realtime / 1000.0,
                    name, state_name(seq_state()), mode, trip, en, value, expected));
  endtask

  task automatic check_table();
    logic [3:0] state;
    bit         idle, prep, stim, gap, slew, clamp, passive, known, allowed;
    state   = seq_state();
    idle    = state === IDLE;
    prep    = state === PREP;
    stim    = state === STIM;
    gap     = state === GAP;
    slew    = state === SLEW;
    clamp   = state === CLAMP;
    passive = state === PASSIVE;
    known   = idle | prep | stim | gap | slew | clamp | passive;
    case (mode)
      2'b01:   allowed = !slew && !passive;
      2'b10:   allowed = !slew && !clamp;
      default: allowed = !passive;
    endcase
    check(MODE_STATE, known && allowed,
          $sformatf("at %0.3f us, state %b in MODE %b", $realtime / 1000.0, state, mode));

    table_rule(TABLE_RE_VSS, "RE_VSS", dut.re_vss, en & (stim | gap));
    table_rule(TABLE_RE_VCM, "RE_VCM", dut.re_vcm, idle | prep | slew | clamp | passive);
    table_rule(TABLE_WE_VCM, "WE_VCM", dut.we_vcm, idle | prep | passive);
    table_rule(TABLE_CELLS, "CELL_ON", dut.cell_on, stim ? decode(code) : 7'd0);
    table_rule(TABLE_SLEW_EN, "SLEW_EN", dut.slew_en, slew & (trip === 1'b0));
    table_rule(TABLE_CLAMP_EN, "CLAMP_EN", dut.clamp_en, clamp | (slew & (trip === 1'b1)));
    table_rule(TABLE_CMP_EN, "CMP_EN", dut.cmp_en, slew);
    table_rule(TABLE_HOLD_EN, "HOLD_EN", dut.hold_en, slew | clamp);
    table_rule(TABLE_BUSY, "BUSY", busy, !idle);
    table_rule(TABLE_REF_EN, "REF_EN", dut.ref_en, prep | stim);
    if (prep || stim || gap || passive || (clamp && mode == 2'b01))
      table_rule(TABLE_TRIP, "TRIP", trip, 1'b0);
    else if (clamp)
      table_rule(TABLE_TRIP, "TRIP", trip, 1'b1);
    else
      table_rule(TABLE_TRIP, "TRIP", trip, (trip === 1'b1) ? 1'b1 : 1'b0);
  endtask

  always @(dut.re_vss, dut.re_vcm, dut.we_vcm, dut.cell_on, dut.slew_en, dut.clamp_en, dut.cmp_en,
           dut.hold_en, trip, busy, dut.ref_en, dut.u_seq.state, dut.u_seq.prep, en, mode, code) begin
    #0.001;
    if (table_armed) check_table();
  end

  always @(posedge clk) begin
    #2;
    if (table_armed) check_table();
  end

  // The comparator decides on the sample of its own period, which the delay
  // line takes only with HOLDEN and CMPEN high.
  always @(posedge dut.strobe)
    if (table_armed)
      check(SAMPLED, dut.trip_in !== 1'bx,
            $sformatf("at %0.3f us in %s", $realtime / 1000.0, state_name(seq_state())));

  // ---------------------------------------------------------------------------
  // period log
  // ---------------------------------------------------------------------------
  // One entry per CLK period: the state after the rising edge, TRIP then, and
  // whether ND or S_LIN closed or TRIP rose before the next rising edge.
  logic [3:0] log_state     [LOG_SIZE];
  bit         log_trip      [LOG_SIZE];
  bit         log_nd        [LOG_SIZE];
  bit         log_lin       [LOG_SIZE];
  bit         log_trip_rose [LOG_SIZE];
  bit         log_ref       [LOG_SIZE];
  bit         log_vcm       [LOG_SIZE];
  integer     log_count = 0;
  bit         logging = 1'b0;

  logic [3:0] period_state;
  bit         period_trip, period_ref, period_vcm, nd_seen, lin_seen, trip_rose, vcm_left;

  always @(posedge clk) begin
    if (logging && log_count < LOG_SIZE) begin
      log_state[log_count]     = period_state;
      log_trip[log_count]      = period_trip;
      log_nd[log_count]        = nd_seen;
      log_lin[log_count]       = lin_seen;
      log_trip_rose[log_count] = trip_rose;
      log_ref[log_count]       = period_ref;
      log_vcm[log_count]       = period_vcm && !vcm_left;
      log_count++;
    end
    nd_seen   = 1'b0;
    lin_seen  = 1'b0;
    trip_rose = 1'b0;
    vcm_left  = 1'b0;
    #1;
    period_state = seq_state();
    period_trip  = trip;
    period_ref   = dut.ref_on;
    period_vcm   = s_idle && s_recm;
  end

  always @(posedge nd)    nd_seen   = 1'b1;
  always @(posedge s_lin) lin_seen  = 1'b1;
  always @(posedge trip)  trip_rose = 1'b1;
  always @(negedge s_idle, negedge s_recm) vcm_left = 1'b1;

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
      if (seq_state() == IDLE) idle_run++;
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
    bit     windows_ok, gap_ok, outside_ok, ref_ok, mode_ok, active;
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
    while (p < last && (log_state[p] == SLEW || log_state[p] == CLAMP || log_state[p] == PASSIVE)) begin
      n_rec++;
      p++;
    end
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

    // TRIP outside SLEW
    outside_ok = 1'b1;
    for (int i = first; i < last; i++) outside_ok &= !log_trip_rose[i] || log_state[i] == SLEW;
    check(TRIP_OUTSIDE, outside_ok, where);
    gap_ok = 1'b1;
    for (int i = first; i < rec_first; i++) gap_ok &= !log_trip[i];
    check(TRIP_IN_GAP, gap_ok, where);

    // recovery state of the mode
    mode_ok = 1'b1;
    for (int i = rec_first; i < rec_first + n_rec; i++)
      case (mode)
        2'b01:   mode_ok &= log_state[i] == CLAMP;
        2'b10:   mode_ok &= log_state[i] == PASSIVE;
        default: mode_ok &= log_state[i] == SLEW || log_state[i] == CLAMP;
      endcase
    check(MODE_STATE, mode_ok, $sformatf("%s: MODE %b, recovery from %s", where, mode,
                                         state_name(log_state[rec_first])));

    // recovery windows
    k_trip = -1;
    slews = 0;
    windows_ok = 1'b1;
    active = mode == 2'b00 || mode == 2'b11;
    for (int i = rec_first; i < rec_first + n_rec; i++) begin
      if (!active)
        windows_ok &= !log_nd[i] && log_lin[i] == (mode == 2'b01) && !log_trip_rose[i]
                      && (mode == 2'b01 || log_vcm[i]);
      else if (k_trip < 0 && log_trip_rose[i]) begin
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
    case (mode)
      2'b01:   check(CLAMP_WINDOWS, windows_ok, where);
      2'b10:   check(PASSIVE_WINDOWS, windows_ok, where);
      default: check(WINDOWS, windows_ok,
                     $sformatf("%s: trip in recovery period %0d", where, last_trip_period));
    endcase

    if (active && trip_expect == 1)
      check(TRIP_EXPECTED, k_trip >= 0, $sformatf("%s: no trip in %0d periods", where, n_rec));
    if (active && trip_expect == 0)
      check(NO_EARLY_TRIP, k_trip < 0 && n_rec == length(nrec),
            $sformatf("%s: trip in recovery period %0d, %0d recovery periods", where,
                      last_trip_period, n_rec));
    if (active && slews_min > 0)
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
  // A short pulse is run up to the chosen state in the present MODE, and the
  // fault is applied 600 ns after the falling edge of its first period, with
  // the drive window open.
  task automatic reach(input logic [3:0] target, input string where);
    integer periods;
    set_pulse(13, 5, 3, 20);
    dut.u_load.preset(0.0);
    if (target != IDLE) begin
      pulse_start();
      periods = 0;
      while (seq_state() != target && periods < 40) begin
        @(posedge clk);
        #2;
        periods++;
      end
    end
    check(REACHED, seq_state() == target,
          $sformatf("%s: in %s instead", where, state_name(seq_state())));

    // PREP lasts one period and is entered 2 us before pulse_start returns,
    // so its fault goes in at once.
    if (target != PREP) begin
      @(negedge clk);
      #600;
    end
  endtask

  function automatic bit off_safe();
    return seq_state() == IDLE && busy === 1'b0 && s_idle === 1'b1 && s_recm === 1'b1
           && s_reg === 1'b0 && nd === 1'b0 && s_lin === 1'b0 && cells === 7'd0;
  endfunction

  function automatic bit all_open();
    return s_reg === 1'b0 && s_recm === 1'b0 && s_idle === 1'b0 && nd === 1'b0 && s_lin === 1'b0
           && cells === 7'd0;
  endfunction

  function automatic string switches();
    return $sformatf("state %s, BUSY %b, cells %b, S_REG %b, S_RECM %b, S_IDLE %b, ND %b, S_LIN %b",
                     state_name(seq_state()), busy, cells, s_reg, s_recm, s_idle, nd, s_lin);
  endfunction

  function automatic string fault_place(input string fault, input logic [3:0] target);
    return $sformatf("%s in %s, MODE %b", fault, state_name(target), mode);
  endfunction

  task automatic resume(input string where);
    repeat (3) @(posedge clk);
    #2;
    check(RESUME, off_safe() && clk_lost === 1'b0,
          $sformatf("%s: %s, clk_lost %b", where, switches(), clk_lost));
  endtask

  task automatic en_low_in(input logic [3:0] target);
    string where;
    where = fault_place("EN low", target);
    reach(target, where);
    en = 1'b0;
    #1;
    check(EN_OFF, off_safe(), $sformatf("%s: %s", where, switches()));
    #30000;
    check(EN_OFF, off_safe(), $sformatf("%s, 30 us later: %s", where, switches()));
    en = 1'b1;
    resume(where);
  endtask

  task automatic vdd_low_in(input logic [3:0] target);
    string where;
    where = fault_place("VDD not good", target);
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
  task automatic clock_stop_in(input logic [3:0] target, input bit high);
    string   where;
    realtime last_edge;
    integer  steps;
    where = fault_place(high ? "CLK stopped high" : "CLK stopped low", target);
    reach(target, where);
    last_edge = $realtime - 600.0;
    stop_high = high;
    clock_run = 1'b0;
    if (high) begin
      @(posedge clk);
      last_edge = $realtime;
      #2;
      check(REACHED, seq_state() == ((target == PREP) ? STIM : target),
            $sformatf("%s: in %s after the last edge", where, state_name(seq_state())));
    end

    steps = 0;
    while (clk_lost !== 1'b1 && steps < 300) begin
      #100;
      steps++;
    end
    check(CLK_TIMER, clk_lost === 1'b1, where);
    if (verbose)
      $display("%s: clk_lost %0.1f us after the last edge, %s", where,
               ($realtime - last_edge) / 1000.0, state_name(seq_state()));
    #1;
    check(CLK_SAFE, off_safe(), $sformatf("%s, %0.1f us after the last edge: %s", where,
                                          ($realtime - last_edge) / 1000.0, switches()));
    clock_run = 1'b1;
    stop_high = 1'b0;
    resume(where);
  endtask

  // ---------------------------------------------------------------------------
  // reset release
  // ---------------------------------------------------------------------------
  // START is held high while the fault clears, so the prep flop takes it at
  // the first edge after the release: BUSY must rise at the third rising edge
  // after EN, VDD good and the clock are all back. The clock case stops CLK
  // high, so the flag clears at a falling edge, apart from any rising one.
  task automatic reset_release(input integer fault);
    string  where;
    integer edges;
    case (fault)
      0:       where = "EN high again";
      1:       where = "VDD good again";
      default: where = "CLK running again";
    endcase
    set_pulse(13, 1, 1, 1);
    @(negedge clk);
    #600;
    case (fault)
      0: en = 1'b0;
      1: vgood = 1'b0;
      default: begin
        stop_high = 1'b1;
        clock_run = 1'b0;
        wait (clk_lost === 1'b1);
      end
    endcase
    start = 1'b1;
    #3000;
    case (fault)
      0: en = 1'b1;
      1: vgood = 1'b1;
      default: begin
        clock_run = 1'b1;
        stop_high = 1'b0;
      end
    endcase

    edges = 0;
    while (edges < 5 && busy !== 1'b1) begin
      @(posedge clk);
      #2;
      edges++;
    end
    check(RELEASE, edges == 3 && seq_state() == PREP,
          $sformatf("%s: %s at rising edge %0d, not PREP at edge 3", where, state_name(seq_state()),
                    edges));
    start = 1'b0;
    wait_done(sequence_periods());
  endtask

  // ---------------------------------------------------------------------------
  // START in the setup window
  // ---------------------------------------------------------------------------
  // Each case follows a pulse that tripped, so TRIP is high when START comes.
  // Late: START rises 1 ns before a rising edge and stays high past the next
  // one, and the prep flop misses the first edge. Alone: START rises 0.5 ns
  // after a rising edge and falls before the next, and the prep flop takes it
  // at that edge, so no other flop ever sees START high at an edge.
  task automatic start_split(input bit late);
    string  where;
    integer count, good, idle_min, idle_max;
    bit     ok;
    string  seen;
    where = late ? "START taken one edge late" : "START taken by the PREP flop alone";
    set_pulse(13, 5, 3, 20);
    dut.u_load.preset(0.0);
    log_begin();
    pulse_start();
    wait_done(sequence_periods());

    @(negedge clk);
    if (late) begin
      #8999 start = 1'b1;
      force dut.u_seq.prep = 1'b0;
      @(posedge clk);
      #0.5 release dut.u_seq.prep;
      #1.5;
      ok = seq_state() == IDLE && busy === 1'b0;
      seen = $sformatf("%s, ", state_name(seq_state()));
      @(posedge clk);
      #2;
    end else begin
      @(posedge clk);
      #0.5 start = 1'b1;
      force dut.u_seq.prep = 1'b1;
      #0.001 release dut.u_seq.prep;
      #1.499;
      ok = 1'b1;
      seen = "";
    end
    ok &= seq_state() == PREP && trip === 1'b0 && dut.ref_en === 1'b1 && cells === 7'd0;
    seen = $sformatf("%s%s (TRIP %b, REF_EN %b)", seen, state_name(seq_state()), trip, dut.ref_en);
    #5000 start = 1'b0;
    @(posedge clk);
    #2;
    ok &= seq_state() == STIM && dut.ref_en === 1'b1 && cells === decode(code);
    seen = $sformatf("%s, %s (REF_EN %b, cells %b)", seen, state_name(seq_state()), dut.ref_en, cells);
    check(late ? START_LATE : START_ALONE, ok, $sformatf("%s: %s", where, seen));

    wait_done(sequence_periods());
    analyse(where, 1, 1, count, good, idle_min, idle_max);
    check(ONE_SEQUENCE, count == 2 && good == 2,
          $sformatf("%s: %0d sequences, %0d complete", where, count, good));
  endtask

  // ---------------------------------------------------------------------------
  // bench pulse and residual
  // ---------------------------------------------------------------------------
  // START as in the channel benches, 5 us after a rising edge for 10 us (35 to
  // 45 us there), and the next pulse one period after BUSY falls, as in the
  // model bench. PREP must start at the next edge (40 us), STIM one period
  // later (50 us) and recovery NSTIM + NGAP periods after that in every mode.
  // Passive recharge (MODE 10) is held to its end level alone.
  localparam real RESIDUAL_MAX = 5e-3;
  localparam real C_SERIES     = 60e-9;

  task automatic bench_pulse(input integer number);
    real     v_before, v_stim, v_600, v_end, q_pulse;
    realtime t_edge, t_prep, t_stim, t0;
    integer  periods;
    string   where;
    where = $sformatf("bench pulse %0d, MODE %b", number, mode);
    v_before = dut.u_load.vc_now();
    check(LEVEL_BEFORE, $abs(v_before) <= RESIDUAL_MAX,
          $sformatf("%s: V_C %0.3f mV", where, 1e3 * v_before));

    @(posedge clk);
    t_edge = $realtime;
    t_prep = -1.0;
    t_stim = -1.0;
    t0     = -1.0;
    fork
      begin
        #5000 start = 1'b1;
        #10000 start = 1'b0;
      end
      begin
        fork
          begin
            wait (busy === 1'b1);
            t_prep = $realtime;
            wait (cells !== 7'd0);
            t_stim = $realtime;
            wait ({dut.u_seq.prep, dut.u_seq.state} == GAP);
            v_stim = dut.u_load.vc_now();
            wait (dut.recovery === 1'b1);
            t0 = $realtime;
          end
          #(1000.0 * (30 + 10 * (length(nstim) + length(ngap))));
        join_any
        disable fork;
      end
    join
    check(START_PLACE, t_prep == t_edge + 10000.0 && t_stim == t_edge + 20000.0
                       && t0 == t_edge + 20000.0 + 10000.0 * (length(nstim) + length(ngap)),
          $sformatf("%s: PREP, STIM and t0 at %0.3f, %0.3f and %0.3f us after the edge before START",
                    where, (t_prep - t_edge) / 1000.0, (t_stim - t_edge) / 1000.0,
                    (t0 - t_edge) / 1000.0));
    q_pulse = code * dut.i_lsb * length(nstim) * 10e-6;
    check(DELIVERED, t0 >= 0.0 && $abs(v_stim - v_before - q_pulse / C_SERIES) <= 0.1 * q_pulse / C_SERIES,
          $sformatf("%s: V_C %0.3f V at the end of STIM, not %0.3f V", where, v_stim,
                    q_pulse / C_SERIES));
    $display({"%s: PREP %0.0f us, STIM %0.0f us, t0 %0.0f us after the edge before START, ",
              "V_C %0.4f V at the end of STIM"}, where, (t_prep - t_edge) / 1000.0,
             (t_stim - t_edge) / 1000.0, (t0 - t_edge) / 1000.0, v_stim);

    #600000;
    v_600 = dut.u_load.vc_now();
    if (mode != 2'b10)
      check(RESIDUAL_600, $abs(v_600 - v_before) <= RESIDUAL_MAX,
            $sformatf("%s: %0.3f mV", where, 1e3 * (v_600 - v_before)));

    periods = 0;
    while (busy !== 1'b0 && periods < 200) begin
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
    if (verbose)
      for (int i = 0; i < KINDS; i++)
        $display("  %6d  %s", check_runs[i], check_name[i]);
    $display("check_kinds = %0d", KINDS);
    $display("failures = %0d", failures);
  endtask

  initial begin
    #600_000_000;
    check(FINISHED, 1'b0, "stopped at 600 ms");
    report();
    $finish;
  end

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------
  integer     amplitudes [4] = '{0, 1, 13, 63};
  integer     stims      [4] = '{0, 1, 5, 63};
  integer     gaps       [3] = '{0, 1, 63};
  integer     recoveries [4] = '{0, 1, 10, 127};
  logic [3:0] fault_states [8] = '{IDLE, PREP, STIM, GAP, SLEW, CLAMP, CLAMP, PASSIVE};
  logic [1:0] fault_modes  [8] = '{2'b00, 2'b00, 2'b00, 2'b00, 2'b00, 2'b00, 2'b01, 2'b10};
  integer     count, good, idle_min, idle_max, periods;

  initial begin
    // power-up
    // VDD becomes good only after two CLK periods with the reset held, because
    // the reset falls at time 0, where an edge-triggered process can miss it.
    #25000 vgood = 1'b1;
    repeat (3) @(posedge clk);
    #2;
    check(POWER_UP, off_safe(), switches());
    table_armed = 1'b1;

    // phase lengths over NSTIM, NGAP, NREC and CODE in every mode
    // With CODE 0 the electrode stays at 0 V, so the first sample trips and
    // the first recovery window must already be S_LIN.
    for (int m = 0; m < 4; m++) begin
      mode = m;
      foreach (stims[s])
        foreach (gaps[g])
          foreach (recoveries[r]) begin
            set_pulse(amplitudes[(s + g + r) % 4], stims[s], gaps[g], recoveries[r]);
            run_case($sformatf("MODE %b CODE %0d NSTIM %0d NGAP %0d NREC %0d", mode, code, nstim,
                               ngap, nrec), (code == 0) ? 1 : -1, 0);
          end
      foreach (amplitudes[a]) begin
        set_pulse(amplitudes[a], 63, 63, 127);
        run_case($sformatf("MODE %b CODE %0d NSTIM 63 NGAP 63 NREC 127", mode, code),
                 (code == 0) ? 1 : -1, 0);
        set_pulse(amplitudes[a], 0, 0, 0);
        run_case($sformatf("MODE %b CODE %0d NSTIM 0 NGAP 0 NREC 0", mode, code),
                 (code == 0) ? 1 : -1, 0);
      end

      // handover after a few slewing windows
      set_pulse(13, 5, 3, 20);
      run_case($sformatf("MODE %b CODE 13 NSTIM 5 NGAP 3 NREC 20", mode), 1, 1);
      set_pulse(63, 10, 5, 60);
      run_case($sformatf("MODE %b CODE 63 NSTIM 10 NGAP 5 NREC 60", mode), 1, 1);

      // NREC too short for the pulse
      set_pulse(63, 63, 1, 10);
      run_case($sformatf("MODE %b CODE 63 NSTIM 63 NGAP 1 NREC 10", mode), 0, 0);
      set_pulse(13, 30, 20, 5);
      run_case($sformatf("MODE %b CODE 13 NSTIM 30 NGAP 20 NREC 5", mode), 0, 0);
      set_pulse(13, 30, 20, 0);
      run_case($sformatf("MODE %b CODE 13 NSTIM 30 NGAP 20 NREC 0", mode), 0, 0);
    end
    mode = 2'b00;

    // cell decoding and IDAC current in STIM
    for (int value = 0; value < 64; value++) begin
      logic [6:0] decoded;
      real        current, target;
      set_pulse(value, 1, 1, 1);
      dut.u_load.preset(0.0);
      pulse_start();
      @(posedge clk);
      #1000;
      decoded = decode(code);
      current = dut.i_idac;
      target  = value * dut.i_lsb;
      check(DECODE, seq_state() == STIM && cells === decoded,
            $sformatf("CODE %0d: %s, cells %b, not %b", value, state_name(seq_state()), cells,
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

    // START in the setup window, taken late and taken by the prep flop alone
    start_split(1'b1);
    start_split(1'b0);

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

    // EN low, VDD not good and a lost clock in every state of every mode
    foreach (fault_states[f]) begin
      mode = fault_modes[f];
      en_low_in(fault_states[f]);
      vdd_low_in(fault_states[f]);
      clock_stop_in(fault_states[f], 1'b0);
      clock_stop_in(fault_states[f], 1'b1);
    end
    mode = 2'b00;

    // reset release after each fault
    for (int fault = 0; fault < 3; fault++) reset_release(fault);

    // bench pulse twice in every mode, residual after each recovery
    for (int m = 0; m < 4; m++) begin
      mode = m;
      set_pulse(13, 30, 20, 100);
      dut.u_load.preset(0.0);
      log_begin();
      bench_pulse(1);
      bench_pulse(2);
      check(LEVEL_BEFORE, $abs(dut.u_load.vc_now()) <= RESIDUAL_MAX,
            $sformatf("MODE %b, after bench pulse 2: V_C %0.3f mV", mode, 1e3 * dut.u_load.vc_now()));
      analyse($sformatf("bench pulse, MODE %b", mode), 1, 1, count, good, idle_min, idle_max);
      check(ONE_SEQUENCE, count == 2, $sformatf("bench pulse, MODE %b: %0d sequences", mode, count));
      if (mode == 2'b00)
        $display("bench pulse 2, MODE 00: %0d ND windows, trip in recovery period %0d", last_slews,
                 last_trip_period);
    end

    check(FINISHED, 1'b1, "");
    report();
    $finish;
  end

endmodule
