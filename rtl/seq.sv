// SAR sequencer and mode control of one stimulator channel.
`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,      // anodic amplitude, 5 uA a step
    input  logic       stim,
    input  logic       check,
    input  logic       cmp,       // comparator: CAL above VMID
    output logic       ready,
    output logic [4:0] trim,
    output logic [4:0] pbits,     // pDAC bit switches
    output logic       p_elec,    // pDAC cascode to ELEC
    output logic       p_cal,     // pDAC cascode to CAL
    output logic [4:0] nbits,     // nDAC bit switches
    output logic       n_elec,
    output logic       n_cal,
    output logic       offset,    // 0.25 LSB offset unit
    output logic       s5,        // hold switch closed
    output logic       mc_release,
    output logic       mf_enable,
    output logic       eq,        // CAL shorted to VMID
    output logic       strobe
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
  localparam logic [7:0] WIDTH_MAX = 8'd255;

  // RESET SYNCHRONISER
  logic reset_meta, reset_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
    else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

  // INPUT SYNCHRONISERS
  // STIM and CHECK pass two more flip-flops than CODE, so that a code written
  // with or just before a rising STIM is taken first.
  logic [4:0] code_meta, code_sync, code_last;
  logic [2:0] code_filled;
  logic [3:0] stim_pipe, check_pipe;
  logic       stim_last, check_last;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      code_meta  <= '0;
      code_sync  <= '0;
      code_last  <= '0;
      code_filled <= '0;
      stim_pipe  <= '0;
      check_pipe <= '0;
      stim_last  <= 1'b0;
      check_last <= 1'b0;
    end else begin
      code_meta  <= code;
      code_sync  <= code_meta;
      code_last  <= code_sync;
      code_filled <= {code_filled[1:0], 1'b1};
      stim_pipe  <= {stim_pipe[2:0], stim};
      check_pipe <= {check_pipe[2:0], check};
      stim_last  <= stim_pipe[3];
      check_last <= check_pipe[3];
    end

  logic stim_rise, check_level, check_rise;
  assign check_level = check_pipe[3];
  assign stim_rise   = stim_pipe[3] & ~stim_last;
  assign check_rise  = check_pipe[3] & ~check_last;

  // CODE ACCEPTANCE
  logic [4:0] code_held;
  logic       code_forced;
  logic       code_stable, code_pending;
  assign code_stable  = code_filled[2] && (code_sync == code_last);
  assign code_pending = code_forced | (code_sync != code_held);

  // SEQUENCE
  state_t     state;
  logic [3:0] step;
  logic [7:0] width;
  logic [4:0] trial;
  logic [2:0] bit_index;
  logic       check_acal;

  // A bit is tried for two clocks, CAL held at VMID and then free. The comparator
  // is strobed at the end of the free clock and read one clock later, while the
  // next bit's first clock holds CAL at VMID again. cmp needs no synchroniser
  // because the strobe comes from this clock.
  logic step_odd, decide;
  assign step_odd = step[0];
  assign decide   = (state == SAR) && !step_odd && (step != 4'd0);

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state       <= IDLE;
      step        <= '0;
      width       <= '0;
      trial       <= '0;
      trim        <= '0;
      bit_index   <= '0;
      code_held   <= '0;
      code_forced <= 1'b1;
      check_acal  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          step <= '0;
          if (code_pending && code_stable) begin
            code_held   <= code_sync;
            code_forced <= 1'b0;
            trial       <= 5'b10000;
            bit_index   <= 3'd4;
            state       <= SAR;
          end else if (!code_pending && stim_rise) begin
            width <= '0;
            state <= PRIME;
          end else if (!code_pending && check_rise) begin
            check_acal <= 1'b1;
            state      <= CHECKING;
          end
        end

        SAR: begin
          step <= step + 4'd1;
          // steps 2, 4, 6, 8 and 10 decide bits 4 to 0
          if (decide) begin
            if (!cmp) trial[bit_index] <= 1'b0;
            if (bit_index != 3'd0) begin
              trial[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end
          if (step == SAR_CLOCKS - 1) begin
            trim  <= cmp ? trial : (trial & ~5'b00001);
            step  <= '0;
            state <= ACAL;
          end
        end

        ACAL, GAP: begin
          step <= step + 4'd1;
          if (step == ACAL_CLOCKS - 1) begin
            step  <= '0;
            if (state == GAP) state <= CATHODIC;
            else state <= IDLE;
          end
        end

        // Both DACs run into CAL for one clock with eq closed, so that the anodic
        // phase starts from a settled ota_p as the cathodic one starts from GAP.
        // ANODIC then reads STIM one clock later, which keeps its width.
        PRIME: state <= ANODIC;

        ANODIC: begin
          width <= width + 8'd1;
          if (!stim_last || width == WIDTH_MAX - 8'd1) begin
            step  <= '0;
            state <= GAP;
          end
        end

        CATHODIC: begin
          width <= width - 8'd1;
          if (width == 8'd1 || width == 8'd0) state <= IDLE;
        end

        CHECKING: begin
          if (check_acal) begin
            step <= step + 4'd1;
            if (step == ACAL_CLOCKS - 1) begin
              step       <= '0;
              check_acal <= 1'b0;
            end
          end else if (!check_level) begin
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  logic calibrating, holding;
  assign calibrating = (state == ACAL) || (state == GAP) || (state == CHECKING && check_acal);
  assign holding     = (state == CATHODIC) || (state == CHECKING && !check_acal);

  always_comb begin
    ready      = (state == IDLE) && !code_pending;
    pbits      = '0;
    p_elec     = 1'b0;
    p_cal      = 1'b0;
    nbits      = '0;
    n_elec     = 1'b0;
    n_cal      = 1'b0;
    offset     = 1'b0;
    s5         = 1'b0;
    mc_release = 1'b0;
    mf_enable  = 1'b0;
    eq         = 1'b1;
    strobe     = 1'b0;
    case (1'b1)
      state == SAR: begin
        pbits     = code_held;
        p_cal     = 1'b1;
        nbits     = trial;
        n_cal     = 1'b1;
        offset    = 1'b1;
        mf_enable = 1'b1;
        eq        = ~step_odd;
        strobe    = decide;
      end
      calibrating: begin
        pbits      = code_held;
        p_cal      = 1'b1;
        nbits      = trim;
        n_cal      = 1'b1;
        mf_enable  = 1'b1;
        eq         = 1'b0;
        mc_release = 1'b1;
        s5         = (step < ACAL_CLOCKS - 1);
      end
      state == PRIME: begin
        pbits = code_held;
        p_cal = 1'b1;
        nbits = trim;
        n_cal = 1'b1;
      end
      state == ANODIC: begin
        pbits  = code_held;
        p_elec = 1'b1;
      end
      holding: begin
        nbits      = trim;
        n_elec     = 1'b1;
        mc_release = 1'b1;
        if (state == CHECKING) begin
          pbits  = code_held;
          p_elec = 1'b1;
        end
      end
      default: ;
    endcase
  end

endmodule
