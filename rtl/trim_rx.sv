// ==============================================================================
// trim_rx.sv    Receive code sweep and common window centre
// ==============================================================================

module trim_rx
  import orpwaft_pkg::*;
(
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic [CodeWidth-1:0]  ring_code_i,
  input  logic [SweepWidth:0]   min_window_i,
  input  logic [Lanes-1:0]      lane_failed_i,
  output logic [CodeWidth-1:0]  code_o,
  output logic                  hold_o,
  output logic                  clear_o,
  output logic                  count_o,
  output logic                  busy_o,
  output logic                  done_o,
  output logic                  none_pass_o,
  output logic [Lanes-1:0]      failed_o,
  output logic [CodeWidth-1:0]  first_o,
  output logic [SweepWidth:0]   width_o,
  output logic [PassWidth-1:0]  level_o
);

  typedef enum logic [2:0] {
    SweepIdle   = 3'd0,
    SweepSettle = 3'd1,
    SweepTest   = 3'd2,
    SweepScan   = 3'd3,
    SweepVerify = 3'd4,
    SweepDone   = 3'd5
  } state_e;

  state_e                                 state_d, state_q;
  logic                                   verify_d, verify_q;
  logic [4:0]                             clocks_d, clocks_q;
  logic [SweepWidth-1:0]                  index_d, index_q;
  logic                                   pending_d, pending_q;
  logic [SweepCodes-1:0][Lanes-1:0]       mask_d, mask_q;
  logic [SweepCodes-1:0][PassWidth-1:0]   passes_d, passes_q;
  logic [PassWidth-1:0]                   most_d, most_q;
  logic [PassWidth-1:0]                   level_d, level_q;
  logic [SweepWidth-1:0]                  run_first_d, run_first_q;
  logic [SweepWidth:0]                    run_width_d, run_width_q;
  logic [SweepWidth-1:0]                  best_first_d, best_first_q;
  logic [SweepWidth:0]                    best_width_d, best_width_q;
  logic [SweepWidth-1:0]                  kept_first_d, kept_first_q;
  logic [SweepWidth:0]                    kept_width_d, kept_width_q;
  logic [PassWidth-1:0]                   kept_level_d, kept_level_q;
  logic [SweepWidth-1:0]                  centre_d, centre_q;
  logic [Lanes-1:0]                       failed_d, failed_q;
  logic                                   done_d, done_q;

  //////////////////////
  // Code of an index //
  //////////////////////

  // The sweep centres on the ring code where it can and slides inward near an
  // end, because a clamped code counted twice would widen the window.
  logic [CodeWidth-1:0] sweep_first;

  always_comb begin
    if (ring_code_i < CodeWidth'(SweepReach)) begin
      sweep_first = '0;
    end else if (ring_code_i - CodeWidth'(SweepReach) > SweepLast) begin
      sweep_first = SweepLast;
    end else begin
      sweep_first = ring_code_i - CodeWidth'(SweepReach);
    end
  end

  function automatic logic [CodeWidth-1:0] code_at(logic [CodeWidth-1:0] first,
                                                   logic [SweepWidth-1:0] index);
    code_at = first + CodeWidth'(index);
  endfunction

  logic [PassWidth-1:0] floor_level;
  logic [SweepWidth:0]  run_width;
  logic                 scan_end;

  assign floor_level = (most_q > PassWidth'(DropLimit)) ? most_q - PassWidth'(DropLimit) : PassWidth'(1);
  assign run_width   = (passes_q[index_q] >= level_q) ? run_width_q + 1'b1 : '0;
  assign scan_end    = (index_q == SweepWidth'(SweepCodes - 1));

  always_comb begin
    state_d      = state_q;
    verify_d     = verify_q;
    clocks_d     = clocks_q + 1'b1;
    index_d      = index_q;
    pending_d    = 1'b0;
    mask_d       = mask_q;
    passes_d     = passes_q;
    most_d       = most_q;
    level_d      = level_q;
    run_first_d  = run_first_q;
    run_width_d  = run_width_q;
    best_first_d = best_first_q;
    best_width_d = best_width_q;
    kept_first_d = kept_first_q;
    kept_width_d = kept_width_q;
    kept_level_d = kept_level_q;
    centre_d     = centre_q;
    failed_d     = failed_q;
    done_d       = 1'b0;

    ///////////////////////////////
    // Pass mask of the last code //
    ///////////////////////////////

    // The checkers take the last test word at the end of the test, so its
    // result is read one clock later.
    if (pending_q) begin
      if (verify_q) begin
        failed_d = failed_q | lane_failed_i;
      end else begin
        mask_d[index_q]   = ~lane_failed_i;
        passes_d[index_q] = count_ones(~lane_failed_i);
        if (count_ones(~lane_failed_i) > most_q) begin
          most_d = count_ones(~lane_failed_i);
        end
      end
    end

    case (state_q)
      SweepIdle: begin
        clocks_d = '0;
        if (start_i) begin
          state_d  = SweepSettle;
          verify_d = 1'b0;
          index_d  = '0;
          most_d   = '0;
          failed_d = '0;
        end
      end

      SweepSettle: begin
        if (pending_q && !verify_q) begin
          index_d = index_q + 1'b1;
        end
        if (clocks_q == 5'(SettleClocks - 1)) begin
          state_d  = SweepTest;
          clocks_d = '0;
        end
      end

      SweepTest: begin
        if (clocks_q == 5'(TestFrames - 1)) begin
          pending_d = 1'b1;
          clocks_d  = '0;
          if (verify_q) begin
            state_d = SweepDone;
          end else if (index_q == SweepWidth'(SweepCodes - 1)) begin
            state_d = SweepScan;
          end else begin
            state_d = SweepSettle;
          end
        end
      end

      ///////////////////////////////////////
      // Longest run at or above a level   //
      ///////////////////////////////////////

      SweepScan: begin
        if (pending_q) begin
          index_d      = '0;
          level_d      = most_d;
          run_width_d  = '0;
          best_width_d = '0;
          kept_width_d = '0;
        end else if (most_q == '0) begin
          state_d = SweepDone;
        end else begin
          run_width_d = run_width;
          if (run_width == 1) begin
            run_first_d = index_q;
          end
          if (run_width > best_width_q) begin
            best_width_d = run_width;
            best_first_d = (run_width == 1) ? index_q : run_first_q;
          end
          index_d = index_q + 1'b1;
          if (scan_end) begin
            index_d     = '0;
            run_width_d = '0;
            // The best level's run is kept in case no lower level is wide enough
            if (level_q == most_q) begin
              kept_first_d = best_first_d;
              kept_width_d = best_width_d;
              kept_level_d = level_q;
            end
            if (best_width_d >= min_window_i || level_q == floor_level) begin
              if (best_width_d >= min_window_i) begin
                kept_first_d = best_first_d;
                kept_width_d = best_width_d;
                kept_level_d = level_q;
              end
              state_d  = SweepVerify;
              clocks_d = '0;
            end else begin
              level_d      = level_q - 1'b1;
              best_width_d = '0;
            end
          end
        end
      end

      SweepVerify: begin
        verify_d = 1'b1;
        centre_d = kept_first_q + SweepWidth'((kept_width_q - 1'b1) >> 1);
        failed_d = ~mask_q[centre_d];
        state_d  = SweepSettle;
        clocks_d = '0;
      end

      SweepDone: begin
        if (!pending_q) begin
          state_d = SweepIdle;
          done_d  = 1'b1;
        end
      end

      default: state_d = SweepIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_sweep
    if (!rst_ni) begin
      state_q      <= SweepIdle;
      verify_q     <= 1'b0;
      clocks_q     <= '0;
      index_q      <= '0;
      pending_q    <= 1'b0;
      mask_q       <= '0;
      passes_q     <= '0;
      most_q       <= '0;
      level_q      <= '0;
      run_first_q  <= '0;
      run_width_q  <= '0;
      best_first_q <= '0;
      best_width_q <= '0;
      kept_first_q <= '0;
      kept_width_q <= '0;
      kept_level_q <= '0;
      centre_q     <= '0;
      failed_q     <= '0;
      done_q       <= 1'b0;
    end else begin
      state_q      <= state_d;
      verify_q     <= verify_d;
      clocks_q     <= clocks_d;
      index_q      <= index_d;
      pending_q    <= pending_d;
      mask_q       <= mask_d;
      passes_q     <= passes_d;
      most_q       <= most_d;
      level_q      <= level_d;
      run_first_q  <= run_first_d;
      run_width_q  <= run_width_d;
      best_first_q <= best_first_d;
      best_width_q <= best_width_d;
      kept_first_q <= kept_first_d;
      kept_width_q <= kept_width_d;
      kept_level_q <= kept_level_d;
      centre_q     <= centre_d;
      failed_q     <= failed_d;
      done_q       <= done_d;
    end
  end

  ////////////
  // Outputs //
  ////////////

  assign code_o      = verify_q ? code_at(sweep_first, centre_q) : code_at(sweep_first, index_q);
  assign hold_o      = (state_q == SweepSettle) && (clocks_q < 5'(HoldClocks));
  assign clear_o     = (state_q == SweepSettle);
  assign count_o     = (state_q == SweepTest);
  assign busy_o      = (state_q != SweepIdle);
  assign done_o      = done_q;
  assign none_pass_o = (most_q == '0);
  assign failed_o    = failed_q;
  assign first_o     = code_at(sweep_first, kept_first_q);
  assign width_o     = kept_width_q;
  assign level_o     = kept_level_q;

endmodule
