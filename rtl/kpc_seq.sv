// ============================================================================
// kpc_seq.sv    stimulus and recovery sequencer
// ============================================================================
module kpc_seq (
  input  logic       clk,
  input  logic       strobe,
  input  logic       en,
  input  logic       vgood,
  input  logic       clk_lost,
  input  logic       start,
  input  logic       trip_in,
  input  logic [5:0] code,
  input  logic [5:0] nstim,
  input  logic [5:0] ngap,
  input  logic [6:0] nrec,
  input  logic [1:0] mode,
  output logic       re_vss,
  output logic       re_vcm,
  output logic [6:0] cell_on,
  output logic       slew_en,
  output logic       clamp_en,
  output logic       cmp_en,
  output logic       hold_en,
  output logic       trip,
  output logic       busy,
  output logic       we_vcm,
  output logic       ref_en
);

  // PREP is not a state of this register but the prep flop below, taken
  // with the register in IDLE.
  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    STIM    = 3'd1,
    GAP     = 3'd2,
    SLEW    = 3'd3,
    CLAMP   = 3'd4,
    PASSIVE = 3'd6
  } state_t;

  state_t     state;
  logic       prep;
  logic [6:0] count;
  logic [1:0] reset_sync;
  logic       rst_n;
  logic       recovering;
  logic       trip_q;

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------
  // Asserted at once by EN low, VDD not good or a lost clock, released on the
  // second clock edge after all three clear. The sequencer therefore powers up
  // in IDLE, whatever its flops held.
  logic arst_n;
  assign arst_n = en & vgood & ~clk_lost;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // START
  // ---------------------------------------------------------------------------
  // START is asynchronous at the pin, so this is the only flop that samples
  // it. An edge in its setup window starts PREP at this clock edge or the
  // next, and the state and trip registers follow the flop, never START.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) prep <= 1'b0;
    else        prep <= (state == IDLE) & ~prep & start;

  // ---------------------------------------------------------------------------
  // State and phase counter
  // ---------------------------------------------------------------------------
  logic [6:0] stim_len, gap_len, rec_len;
  assign stim_len = (nstim == 6'd0) ? 7'd1 : {1'b0, nstim};
  assign gap_len  = (ngap  == 6'd0) ? 7'd1 : {1'b0, ngap};
  assign rec_len  = (nrec  == 7'd0) ? 7'd1 : nrec;

  // MODE is read only at the edge that ends GAP; from then on the state
  // alone sets the outputs.
  state_t recovery;
  always_comb
    case (mode)
      2'b01:   recovery = CLAMP;
      2'b10:   recovery = PASSIVE;
      default: recovery = SLEW;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= 7'd1;
    end else begin
      case (state)
        IDLE:
          if (prep) begin
            state <= STIM;
            count <= 7'd1;
          end
        STIM:
          if (count >= stim_len) begin
            state <= GAP;
            count <= 7'd1;
          end else count <= count + 7'd1;
        GAP:
          if (count >= gap_len) begin
            state <= recovery;
            count <= 7'd1;
          end else count <= count + 7'd1;
        SLEW, CLAMP, PASSIVE:
          if (count >= rec_len) begin
            state <= IDLE;
            count <= 7'd1;
          end else begin
            if (state == SLEW && trip_q) state <= CLAMP;
            count <= count + 7'd1;
          end
        default: begin
          state <= IDLE;
          count <= 7'd1;
        end
      endcase
    end

  assign recovering = (state == SLEW) | (state == CLAMP);

  // ---------------------------------------------------------------------------
  // Trip register
  // ---------------------------------------------------------------------------
  // Clocked by the strobe after LATCH, so SLEW hands over to CLAMP within the
  // same period, before the drive window opens. The strobe runs only in SLEW,
  // so the register is cleared through the whole PREP period by the prep
  // flop; otherwise every pulse after the first would skip slewing.
  logic trip_rst_n;
  assign trip_rst_n = rst_n & ~prep;

  always_ff @(posedge strobe or negedge trip_rst_n)
    if (!trip_rst_n)                      trip_q <= 1'b0;
    else if (state == SLEW && trip_in)    trip_q <= 1'b1;

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  assign re_vss   = en & ((state == STIM) | (state == GAP));
  // EN low resets to IDLE, so OFF shorts both electrodes to VCM like IDLE
  assign re_vcm   = (state == IDLE) | recovering | (state == PASSIVE);
  assign cell_on  = (state == STIM) ? {code[5] & code[4], code[5], code[5] | code[4], code[3:0]} : 7'd0;
  assign slew_en  = (state == SLEW) & ~trip_q;
  assign clamp_en = (state == CLAMP) | ((state == SLEW) & trip_q);
  assign cmp_en   = (state == SLEW);
  assign hold_en  = recovering;
  assign trip     = trip_q;
  assign busy     = (state != IDLE) | prep;
  assign we_vcm   = (state == IDLE) | (state == PASSIVE);
  // IDAC reference, one period ahead of the first cell
  assign ref_en   = prep | (state == STIM);

endmodule
