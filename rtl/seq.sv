// SAR sequencer and mode control of stimulator channels that share one comparator.
`timescale 1ns / 1ps

module seq #(
    parameter int CHANNELS = 1
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [5*CHANNELS-1:0] code,        // anodic amplitude, 5 uA a step; channel k in bits 5k+4 to 5k
    input  logic [CHANNELS-1:0]   stim,
    input  logic [CHANNELS-1:0]   check,
    input  logic                  cmp,         // comparator: its input node above VMID
    input  logic [CHANNELS-1:0]   above,       // monitor: ELEC above VMID + VW, while the strobe is high
    input  logic [CHANNELS-1:0]   below,       // monitor: ELEC below VMID - VW
    output logic [CHANNELS-1:0]   ready,
    output logic [5*CHANNELS-1:0] trim,
    output logic [5*CHANNELS-1:0] pbits,       // pDAC bit switches
    output logic [CHANNELS-1:0]   p_elec,      // pDAC cascode to ELEC
    output logic [CHANNELS-1:0]   p_cal,       // pDAC cascode to CAL
    output logic [5*CHANNELS-1:0] nbits,       // nDAC bit switches
    output logic [CHANNELS-1:0]   n_elec,
    output logic [CHANNELS-1:0]   n_cal,
    output logic [CHANNELS-1:0]   offset,      // 0.25 LSB offset unit
    output logic [CHANNELS-1:0]   s5,          // hold switch closed, changes on the falling edge
    output logic [CHANNELS-1:0]   mc_release,
    output logic [CHANNELS-1:0]   mf_enable,
    output logic [CHANNELS-1:0]   eq,          // CAL shorted to VMID
    output logic [CHANNELS-1:0]   mux,         // CAL to the comparator's input node
    output logic                  strobe,
    output logic                  cmp_reset,   // comparator's input node shorted to VMID
    output logic [CHANNELS-1:0]   monitor,     // monitor strobe, changes on the falling edge
    output logic [CHANNELS-1:0]   ehi,         // ELEC above the window after the last pulse
    output logic [CHANNELS-1:0]   elo
);

  // STATES
  typedef enum logic [2:0] {
    IDLE     = 3'd0,
    SAR      = 3'd1,
    ACAL     = 3'd2,
    ANODIC   = 3'd3,
    GAP      = 3'd4,
    CATHODIC = 3'd5,
    CHECKING = 3'd6,
    PRIME    = 3'd7
  } state_t;

  localparam int ACAL_CLOCKS = 5;
  localparam int SAR_CLOCKS  = 11;
  localparam int INDEX_BITS  = (CHANNELS > 1) ? $clog2(CHANNELS) : 1;
  localparam logic [7:0] WIDTH_MAX = 8'd255;

  // RESET SYNCHRONISER
  logic reset_meta, reset_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // SHARED SAR ENGINE
  // A bit is tried for two clocks: its trial set with CAL held at VMID, then CAL
  // free. The comparator is strobed on the falling edge in the middle of the free
  // clock and read on the rising edge that ends it, which also sets the next
  // trial with CAL held again. Every trial so starts from CAL held near VMID
  // against its own imbalance, not the previous trial's. The last clock holds
  // the trim with CAL held. cmp needs no synchroniser because the strobe comes
  // from this clock.
  function automatic logic deciding(input logic busy, input logic [3:0] n);
    return busy && n[0];
  endfunction

  // Requests are served in turn, starting after the channel last served. The
  // engine is handed over on the edge where the last SAR ends, so that SARs
  // queued at reset follow each other without a gap.
  function automatic logic [CHANNELS-1:0] next_in_turn(input logic [CHANNELS-1:0] asking,
                                                       input logic [INDEX_BITS-1:0] last);
    logic [CHANNELS-1:0] chosen;
    int candidate;
    chosen = '0;
    for (int offset = 1; offset <= CHANNELS; offset++) begin
      candidate = int'(last) + offset;
      if (candidate >= CHANNELS) candidate = candidate - CHANNELS;
      if (chosen == '0 && asking[candidate]) chosen[candidate] = 1'b1;
    end
    return chosen;
  endfunction

  function automatic logic [INDEX_BITS-1:0] index_of(input logic [CHANNELS-1:0] one_hot);
    logic [INDEX_BITS-1:0] index;
    index = '0;
    for (int k = 0; k < CHANNELS; k++)
      if (one_hot[k]) index = INDEX_BITS'(k);
    return index;
  endfunction

  logic [CHANNELS-1:0]   request, grant;
  logic                  sar_busy, sar_busy_next, sar_last, decide;
  logic [INDEX_BITS-1:0] owner, owner_next;   // channel in SAR, or the one last served
  logic [3:0]            sar_step, sar_step_next;
  logic [4:0]            trial, trial_next;
  logic [2:0]            bit_index, bit_index_next;

  assign sar_last = sar_busy && (sar_step == SAR_CLOCKS - 1);
  assign decide   = deciding(sar_busy, sar_step);
  assign grant    = (!sar_busy || sar_last) ? next_in_turn(request, owner) : '0;

  always_comb begin
    sar_busy_next  = sar_busy;
    owner_next     = owner;
    sar_step_next  = sar_step;
    trial_next     = trial;
    bit_index_next = bit_index;

    // steps 1, 3, 5, 7 and 9 decide bits 4 to 0
    if (sar_busy) begin
      sar_step_next = sar_step + 4'd1;
      if (decide) begin
        if (!cmp) trial_next[bit_index] = 1'b0;
        if (bit_index != 3'd0) begin
          trial_next[bit_index - 3'd1] = 1'b1;
          bit_index_next = bit_index - 3'd1;
        end
      end
      if (sar_last) begin
        sar_step_next = '0;
        sar_busy_next = 1'b0;
      end
    end

    if (grant != '0) begin
      sar_busy_next  = 1'b1;
      owner_next     = index_of(grant);
      sar_step_next  = '0;
      trial_next     = 5'b10000;
      bit_index_next = 3'd4;
    end
  end

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      sar_busy  <= 1'b0;
      owner     <= INDEX_BITS'(CHANNELS - 1);
      sar_step  <= '0;
      trial     <= '0;
      bit_index <= '0;
    end else begin
      sar_busy  <= sar_busy_next;
      owner     <= owner_next;
      sar_step  <= sar_step_next;
      trial     <= trial_next;
      bit_index <= bit_index_next;
    end

  // SHARED OUTPUTS
  // The comparator's input node is reset whenever no channel's mux is closed. The
  // strobe rises half a clock into each free clock and falls half a clock into
  // the clock after it, on falling edges; it moves only the comparator's latch.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) cmp_reset <= 1'b1;
    else cmp_reset <= !sar_busy_next;

  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n) strobe <= 1'b0;
    else strobe <= decide;

  // CHANNEL OUTPUTS
  typedef struct packed {
    logic       ready;
    logic [4:0] pbits;
    logic       p_elec;
    logic       p_cal;
    logic [4:0] nbits;
    logic       n_elec;
    logic       n_cal;
    logic       offset;
    logic       s5;
    logic       mc_release;
    logic       mf_enable;
    logic       eq;
    logic       mux;
  } switches_t;

  // Each switch is decoded from the next state and registered, so that no decode
  // glitch reaches a level shifter while state and step change on one edge.
  function automatic switches_t decode(input state_t s, input logic [3:0] n, input logic acal,
                                       input logic [4:0] held, input logic [4:0] tried,
                                       input logic [4:0] trimmed, input logic pending,
                                       input logic [3:0] sar_n);
    switches_t out;
    logic calibrating, holding;
    calibrating = (s == ACAL) || (s == GAP) || (s == CHECKING && acal);
    holding     = (s == CATHODIC) || (s == CHECKING && !acal);

    out       = '0;
    out.ready = (s == IDLE) && !pending;
    out.eq    = 1'b1;
    case (1'b1)
      s == SAR: begin
        out.pbits     = held;
        out.p_cal     = 1'b1;
        out.nbits     = tried;
        out.n_cal     = 1'b1;
        out.offset    = 1'b1;
        out.mf_enable = 1'b1;
        out.eq        = ~sar_n[0];
        out.mux       = 1'b1;
      end
      calibrating: begin
        out.pbits      = held;
        out.p_cal      = 1'b1;
        out.nbits      = trimmed;
        out.n_cal      = 1'b1;
        out.mf_enable  = 1'b1;
        out.eq         = 1'b0;
        out.mc_release = 1'b1;
        out.s5         = (n < ACAL_CLOCKS - 1);
      end
      s == PRIME: begin
        out.pbits = held;
        out.p_cal = 1'b1;
        out.nbits = trimmed;
        out.n_cal = 1'b1;
      end
      s == ANODIC: begin
        out.pbits  = held;
        out.p_elec = 1'b1;
      end
      holding: begin
        out.nbits      = trimmed;
        out.n_elec     = 1'b1;
        out.mc_release = 1'b1;
        if (s == CHECKING) begin
          out.pbits  = held;
          out.p_elec = 1'b1;
        end
      end
      default: ;
    endcase
    return out;
  endfunction

  // CHANNELS
  for (genvar k = 0; k < CHANNELS; k++) begin : channel

    // INPUT SYNCHRONISERS
    // STIM and CHECK pass two more flip-flops than CODE, so that a code written
    // with or just before a rising STIM is taken first.
    logic [4:0] code_meta, code_sync, code_last;
    logic [2:0] code_filled;
    logic [3:0] stim_pipe, check_pipe;
    logic       stim_last, check_last;

    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) begin
        code_meta   <= '0;
        code_sync   <= '0;
        code_last   <= '0;
        code_filled <= '0;
        stim_pipe   <= '0;
        check_pipe  <= '0;
        stim_last   <= 1'b0;
        check_last  <= 1'b0;
      end else begin
        code_meta   <= code[5*k+:5];
        code_sync   <= code_meta;
        code_last   <= code_sync;
        code_filled <= {code_filled[1:0], 1'b1};
        stim_pipe   <= {stim_pipe[2:0], stim[k]};
        check_pipe  <= {check_pipe[2:0], check[k]};
        stim_last   <= stim_pipe[3];
        check_last  <= check_pipe[3];
      end

    logic stim_rise, check_level, check_rise;
    assign check_level = check_pipe[3];
    assign stim_rise   = stim_pipe[3] & ~stim_last;
    assign check_rise  = check_pipe[3] & ~check_last;

    // CODE ACCEPTANCE
    // A channel with a new code asks for the SAR engine and waits in IDLE, with
    // READY low and STIM and CHECK ignored, until it is served.
    logic [4:0] code_held;
    logic       code_forced;
    logic       code_stable, code_pending;
    assign code_stable  = code_filled[2] && (code_sync == code_last);
    assign code_pending = code_forced | (code_sync != code_held);

    // SEQUENCE
    state_t     state, state_next;
    logic [3:0] step, step_next;
    logic [7:0] width, width_next;
    logic [4:0] trim_held, trim_next;
    logic [4:0] code_held_next;
    logic       code_forced_next;
    logic       check_acal, check_acal_next;

    logic granted;
    assign request[k] = (state == IDLE) && code_pending && code_stable;
    assign granted    = grant[k];

    always_comb begin
      state_next       = state;
      step_next        = step;
      width_next       = width;
      trim_next        = trim_held;
      code_held_next   = code_held;
      code_forced_next = code_forced;
      check_acal_next  = check_acal;

      case (state)
        IDLE: begin
          step_next = '0;
          if (code_pending && code_stable) begin
            if (granted) begin
              code_held_next   = code_sync;
              code_forced_next = 1'b0;
              state_next       = SAR;
            end
          end else if (!code_pending && stim_rise) begin
            width_next = '0;
            state_next = PRIME;
          end else if (!code_pending && check_rise) begin
            check_acal_next = 1'b1;
            state_next      = CHECKING;
          end
        end

        SAR: begin
          if (sar_last && owner == k) begin
            trim_next  = trial;
            step_next  = '0;
            state_next = ACAL;
          end
        end

        ACAL, GAP: begin
          step_next = step + 4'd1;
          if (step == ACAL_CLOCKS - 1) begin
            step_next  = '0;
            if (state == GAP) state_next = CATHODIC;
            else state_next = IDLE;
          end
        end

        // Both DACs run into CAL for one clock with eq closed, so that the anodic
        // phase starts from a settled ota_p as the cathodic one starts from GAP.
        // ANODIC then reads STIM one clock later, which keeps its width.
        PRIME: state_next = ANODIC;

        ANODIC: begin
          width_next = width + 8'd1;
          if (!stim_last || width == WIDTH_MAX - 8'd1) begin
            step_next  = '0;
            state_next = GAP;
          end
        end

        CATHODIC: begin
          width_next = width - 8'd1;
          if (width == 8'd1 || width == 8'd0) state_next = IDLE;
        end

        CHECKING: begin
          if (check_acal) begin
            step_next = step + 4'd1;
            if (step == ACAL_CLOCKS - 1) begin
              step_next       = '0;
              check_acal_next = 1'b0;
            end
          end else if (!check_level) begin
            state_next = IDLE;
          end
        end

        default: state_next = IDLE;
      endcase
    end

    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) begin
        state       <= IDLE;
        step        <= '0;
        width       <= '0;
        trim_held   <= '0;
        code_held   <= '0;
        code_forced <= 1'b1;
        check_acal  <= 1'b0;
      end else begin
        state       <= state_next;
        step        <= step_next;
        width       <= width_next;
        trim_held   <= trim_next;
        code_held   <= code_held_next;
        code_forced <= code_forced_next;
        check_acal  <= check_acal_next;
      end

    // OUTPUTS
    // code_sync takes code_meta on the same edge, so READY is decoded against that value.
    logic      pending_next;
    switches_t switches;
    assign pending_next = code_forced_next | (code_meta != code_held_next);

    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) switches <= decode(IDLE, '0, 1'b0, '0, '0, '0, 1'b1, '0);
      else switches <= decode(state_next, step_next, check_acal_next, code_held_next, trial_next,
                              trim_next, pending_next, sar_step_next);

    // S5 follows its decode half a clock later, on the falling edge, away from
    // every rising-edge switching of this and every other channel. The steering,
    // eq and Mf's bias change on the next rising edge, so S5 still opens alone.
    logic s5_falling;
    always_ff @(negedge clk or negedge reset_sync_n)
      if (!reset_sync_n) s5_falling <= 1'b0;
      else s5_falling <= switches.s5;

    // ELECTRODE MONITOR
    // The monitor is strobed in the middle of the last clock of a CHECK, while both
    // DACs still drive ELEC, and of the first clock after a cathodic phase, when no
    // DAC does. It is read on the next rising edge. The flags hold until the next
    // pulse starts, and a reading taken on that pulse's first edge belongs to the
    // pulse before.
    logic cathodic_ended, strobe_falling, pulse_start, ehi_held, elo_held;
    assign pulse_start = (state == IDLE) && (state_next == PRIME);

    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) cathodic_ended <= 1'b0;
      else cathodic_ended <= (state == CATHODIC) && (state_next == IDLE);

    always_ff @(negedge clk or negedge reset_sync_n)
      if (!reset_sync_n) strobe_falling <= 1'b0;
      else strobe_falling <= cathodic_ended || (state == CHECKING && !check_acal && !check_level);

    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) {ehi_held, elo_held} <= 2'b00;
      else begin
        ehi_held <= (ehi_held & ~pulse_start) | (strobe_falling & above[k]);
        elo_held <= (elo_held & ~pulse_start) | (strobe_falling & below[k]);
      end

    assign monitor[k]       = strobe_falling;
    assign ehi[k]           = ehi_held;
    assign elo[k]           = elo_held;
    assign ready[k]         = switches.ready;
    assign trim[5*k+:5]     = trim_held;
    assign pbits[5*k+:5]    = switches.pbits;
    assign p_elec[k]        = switches.p_elec;
    assign p_cal[k]         = switches.p_cal;
    assign nbits[5*k+:5]    = switches.nbits;
    assign n_elec[k]        = switches.n_elec;
    assign n_cal[k]         = switches.n_cal;
    assign offset[k]        = switches.offset;
    assign s5[k]            = s5_falling;
    assign mc_release[k]    = switches.mc_release;
    assign mf_enable[k]     = switches.mf_enable;
    assign eq[k]            = switches.eq;
    assign mux[k]           = switches.mux;
  end

endmodule
