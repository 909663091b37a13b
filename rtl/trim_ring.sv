// ==============================================================================
// trim_ring.sv    Replica ring count and code search of one die
// ==============================================================================

module trim_ring
  import orpwaft_pkg::*;
(
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  ring_i,
  input  logic                  abort_i,
  input  logic                  search_i,
  input  logic                  check_i,
  input  logic                  measure_i,
  input  logic                  load_i,
  input  logic [CodeWidth-1:0]  load_code_i,
  input  logic [CountWidth-1:0] target_i,
  input  logic [CountWidth-1:0] tolerance_i,
  output logic                  ring_en_o,
  output logic [CodeWidth-1:0]  code_o,
  output logic                  busy_o,
  output logic                  done_o,
  output logic [CountWidth-1:0] count_o
);

  typedef enum logic [1:0] {
    RingIdle   = 2'd0,
    RingSettle = 2'd1,
    RingCount  = 2'd2
  } state_e;

  // Steps of a search: six decisions, then the lower and the upper neighbour
  typedef enum logic [StepWidth-1:0] {
    StepLastDecision = StepWidth'(CodeWidth - 1),
    StepLower        = StepWidth'(CodeWidth),
    StepUpper        = StepWidth'(CodeWidth + 1)
  } step_e;

  typedef enum logic [1:0] {
    JobSearch  = 2'd0,
    JobCheck   = 2'd1,
    JobMeasure = 2'd2
  } job_e;

  /////////////////////////////////////
  // Edge counters in the ring domain //
  /////////////////////////////////////

  // Both edges are counted, each on its own Gray counter, so only one bit of
  // each changes at a time where the word clock samples it.
  logic [CountWidth-1:0] rise_binary_q, rise_gray_q, fall_binary_q, fall_gray_q;
  logic [CountWidth-1:0] rise_binary_d, fall_binary_d;

  assign rise_binary_d = rise_binary_q + 1'b1;
  assign fall_binary_d = fall_binary_q + 1'b1;

  always_ff @(posedge ring_i or negedge rst_ni) begin : p_rise
    if (!rst_ni) begin
      rise_binary_q <= '0;
      rise_gray_q   <= '0;
    end else begin
      rise_binary_q <= rise_binary_d;
      rise_gray_q   <= rise_binary_d ^ (rise_binary_d >> 1);
    end
  end

  always_ff @(negedge ring_i or negedge rst_ni) begin : p_fall
    if (!rst_ni) begin
      fall_binary_q <= '0;
      fall_gray_q   <= '0;
    end else begin
      fall_binary_q <= fall_binary_d;
      fall_gray_q   <= fall_binary_d ^ (fall_binary_d >> 1);
    end
  end

  /////////////////////////////
  // Into the word clock     //
  /////////////////////////////

  logic [CountWidth-1:0] rise_meta_q, rise_sync_q, fall_meta_q, fall_sync_q;
  logic [CountWidth-1:0] edges;

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_sync
    if (!rst_ni) begin
      rise_meta_q <= '0;
      rise_sync_q <= '0;
      fall_meta_q <= '0;
      fall_sync_q <= '0;
    end else begin
      rise_meta_q <= rise_gray_q;
      rise_sync_q <= rise_meta_q;
      fall_meta_q <= fall_gray_q;
      fall_sync_q <= fall_meta_q;
    end
  end

  assign edges = gray_to_binary(rise_sync_q) + gray_to_binary(fall_sync_q);

  ////////////////////
  // Search control //
  ////////////////////

  state_e                 state_d, state_q;
  job_e                   job_d, job_q;
  logic [StepWidth-1:0]   step_d, step_q;
  logic [WindowWidth-1:0] clocks_d, clocks_q;
  logic [CountWidth-1:0]  start_d, start_q;
  logic [CodeWidth-1:0]   code_d, code_q;
  logic [CountWidth-1:0]  lower_count_d, lower_count_q;
  logic [CountWidth-1:0]  count_d, count_q;
  logic                   done_d, done_q;

  logic                   coarse;
  logic [WindowWidth-1:0] last_clock;
  logic [CountWidth-1:0]  count, scaled;
  logic [CodeWidth-1:0]   decided, lower;

  assign coarse     = (job_q == JobSearch) && (step_q < StepWidth'(CoarseDecisions));
  assign last_clock = coarse ? WindowWidth'(CoarseClocks - 1) : WindowWidth'(FineClocks - 1);
  assign count      = edges - start_q;
  assign scaled     = coarse ? count << CoarseShift : count;

  // The decided code of the last step, then the neighbour pair around it
  always_comb begin
    decided = code_q;
    if (step_q <= StepLastDecision && scaled > target_i) begin
      decided[StepLastDecision - step_q] = 1'b0;
    end
    lower = (decided == CodeMax) ? decided - 1'b1 : decided;
  end

  always_comb begin
    state_d       = state_q;
    job_d         = job_q;
    step_d        = step_q;
    clocks_d      = clocks_q + 1'b1;
    start_d       = start_q;
    code_d        = code_q;
    lower_count_d = lower_count_q;
    count_d       = count_q;
    done_d        = 1'b0;

    case (state_q)
      RingIdle: begin
        clocks_d = '0;
        if (check_i || measure_i) begin
          state_d = RingSettle;
          job_d   = job_e'(check_i ? JobCheck : JobMeasure);
        end else if (load_i) begin
          code_d = load_code_i;
        end
      end

      RingSettle: begin
        if (clocks_q == WindowWidth'(SettleClocks - 1)) begin
          state_d  = RingCount;
          clocks_d = '0;
          start_d  = edges;
        end
      end

      RingCount: begin
        if (clocks_q == last_clock) begin
          state_d  = RingSettle;
          clocks_d = '0;
          step_d   = step_q + 1'b1;

          case (job_q)
            JobCheck, JobMeasure: begin
              state_d = RingIdle;
              done_d  = 1'b1;
              count_d = count;
              if (job_q == JobCheck) begin
                if (count + tolerance_i < target_i && code_q != CodeMax) begin
                  code_d = code_q + 1'b1;
                end else if (count > target_i + tolerance_i && code_q != '0) begin
                  code_d = code_q - 1'b1;
                end
              end
            end

            default: begin
              if (step_q < StepLastDecision) begin
                code_d = decided | (CodeHalf >> (step_q + 1'b1));
              end else if (step_q == StepLastDecision) begin
                code_d = lower;
              end else if (step_q == StepLower) begin
                lower_count_d = count;
                code_d        = code_q + 1'b1;
              end else begin
                state_d = RingIdle;
                done_d  = 1'b1;
                if (distance(count, target_i) < distance(lower_count_q, target_i)) begin
                  count_d = count;
                end else begin
                  code_d  = code_q - 1'b1;
                  count_d = lower_count_q;
                end
              end
            end
          endcase
        end
      end

      default: state_d = RingIdle;
    endcase

    // A search or an abort ends any job, so a late count never reports
    if (search_i) begin
      state_d  = RingSettle;
      job_d    = JobSearch;
      step_d   = '0;
      clocks_d = '0;
      code_d   = CodeHalf;
      done_d   = 1'b0;
    end else if (abort_i) begin
      state_d  = RingIdle;
      clocks_d = '0;
      done_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_search
    if (!rst_ni) begin
      state_q       <= RingIdle;
      job_q         <= JobSearch;
      step_q        <= '0;
      clocks_q      <= '0;
      start_q       <= '0;
      code_q        <= CodeHalf;
      lower_count_q <= '0;
      count_q       <= '0;
      done_q        <= 1'b0;
    end else begin
      state_q       <= state_d;
      job_q         <= job_d;
      step_q        <= step_d;
      clocks_q      <= clocks_d;
      start_q       <= start_d;
      code_q        <= code_d;
      lower_count_q <= lower_count_d;
      count_q       <= count_d;
      done_q        <= done_d;
    end
  end

  assign ring_en_o = (state_q != RingIdle);
  assign code_o    = code_q;
  assign busy_o    = (state_q != RingIdle);
  assign done_o    = done_q;
  assign count_o   = count_q;

endmodule
