// Self-test sequencer of the cold load: settles each state, clocks the window comparators and latches the verdict.
module acl_seq #(
  // The gate settles slowest after pre at ff and 70 C, not at slow_cold. Its time constant there is about
  // 10 cycles, and 10 cycles after pre leave about 0.6 mV of the 1 mV that the decisions allow.
  parameter int COLD_SETTLE = 20,  // cycles from selecting the cold state to the first decision
  parameter int AMB_SETTLE  = 10,  // cycles from selecting the ambient state to the first decision
  parameter int PRE         = 10,  // cycles of pre at the start of every cold settle
  parameter int DECISIONS   = 4    // comparator decisions in each state
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic mode,
  input  logic hi,
  input  logic lo,
  output logic cold,
  output logic pre,
  output logic clk_cmp,
  output logic busy,
  output logic pass,
  output logic fault0,
  output logic fault1,
  output logic fault2
);

  localparam int LONGEST = (COLD_SETTLE > AMB_SETTLE) ? COLD_SETTLE : AMB_SETTLE;
  localparam int COUNT_BITS = $clog2(((LONGEST > DECISIONS) ? LONGEST : DECISIONS) + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_COLD,
    DECIDE_COLD,
    SETTLE_AMB,
    DECIDE_AMB,
    RESTORE
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic seq_cold;                  // state asked for while busy
  logic [2:0] start_sync;
  logic [1:0] mode_sync;
  logic hi_sample, lo_sample;
  logic read_cold, read_amb;       // the samples were taken on a decision's read edge
  logic fault0_next, fault1_next, fault2_next;
  logic start_rise;

  // TESTER INPUTS
  // rst_n is used without a synchroniser. Out of reset only the input flops, the samples and seq_cold
  // can change, and none of them leaves IDLE, so a release close to a clock edge does no harm.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      mode_sync <= '0;
    end else begin
      start_sync <= {start_sync[1:0], start};
      mode_sync <= {mode_sync[0], mode};
    end
  end

  assign start_rise = start_sync[1] & ~start_sync[2];

  // COMPARATOR SAMPLES
  // hi and lo each load a single flop, and the fault bits are updated one cycle after the read edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_sample <= 1'b0;
      lo_sample <= 1'b0;
      read_cold <= 1'b0;
      read_amb <= 1'b0;
    end else begin
      hi_sample <= hi;
      lo_sample <= lo;
      read_cold <= (state == DECIDE_COLD) && clk_cmp;
      read_amb <= (state == DECIDE_AMB) && clk_cmp;
    end
  end

  assign fault0_next = fault0 | (read_cold & lo_sample);
  assign fault1_next = fault1 | (read_cold & hi_sample);
  assign fault2_next = fault2 | (read_amb & (hi_sample | ~lo_sample));

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      seq_cold <= 1'b0;
      pre <= 1'b0;
      clk_cmp <= 1'b0;
      busy <= 1'b0;
      pass <= 1'b0;
      fault0 <= 1'b0;
      fault1 <= 1'b0;
      fault2 <= 1'b0;
    end else begin
      fault0 <= fault0_next;
      fault1 <= fault1_next;
      fault2 <= fault2_next;

      case (state)
        IDLE: begin
          // Track mode so that cold does not step when busy rises or falls.
          seq_cold <= mode_sync[1];
          if (start_rise) begin
            state <= SETTLE_COLD;
            count <= '0;
            seq_cold <= 1'b1;
            pre <= (PRE > 0);
            busy <= 1'b1;
            pass <= 1'b0;
            fault0 <= 1'b0;
            fault1 <= 1'b0;
            fault2 <= 1'b0;
          end
        end

        SETTLE_COLD: begin
          count <= count + 1'b1;
          if (count == PRE - 1)
            pre <= 1'b0;
          if (count == COLD_SETTLE - 1) begin
            state <= DECIDE_COLD;
            count <= '0;
            pre <= 1'b0;
            clk_cmp <= 1'b1;
          end
        end

        // clk_cmp is high for one cycle per decision, and the edge that drops it is the read edge
        DECIDE_COLD: begin
          clk_cmp <= ~clk_cmp;
          if (clk_cmp) begin
            count <= count + 1'b1;
            if (count == DECISIONS - 1) begin
              state <= SETTLE_AMB;
              count <= '0;
              seq_cold <= 1'b0;
            end
          end
        end

        SETTLE_AMB: begin
          count <= count + 1'b1;
          if (count == AMB_SETTLE - 1) begin
            state <= DECIDE_AMB;
            count <= '0;
            clk_cmp <= 1'b1;
          end
        end

        DECIDE_AMB: begin
          clk_cmp <= ~clk_cmp;
          if (clk_cmp) begin
            count <= count + 1'b1;
            if (count == DECISIONS - 1) begin
              state <= RESTORE;
              count <= '0;
              seq_cold <= mode_sync[1];
              pre <= mode_sync[1] && (PRE > 0);
            end
          end
        end

        RESTORE: begin
          count <= count + 1'b1;
          if (count == PRE - 1)
            pre <= 1'b0;
          if (count == (seq_cold ? COLD_SETTLE : AMB_SETTLE) - 1) begin
            state <= IDLE;
            count <= '0;
            pre <= 1'b0;
            busy <= 1'b0;
            pass <= ~(fault0_next | fault1_next | fault2_next);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // STATE SELECT
  assign cold = busy ? seq_cold : mode;

endmodule
