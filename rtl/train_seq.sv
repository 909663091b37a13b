// ==============================================================================
// train_seq.sv    Training and mission sequencer of the receive die
// ==============================================================================

module train_seq
  import orpwaft_pkg::*;
(
  input  logic                               clk_i,
  input  logic                               rst_ni,

  // Control
  input  logic                               start_i,
  input  logic                               retrim_i,
  input  logic [Limits-1:0][TimerWidth-1:0]  limits_i,
  input  logic [TimerWidth-1:0]              retrim_gap_i,
  input  logic [CountWidth-1:0]              tx_target_i,
  input  logic [CountWidth-1:0]              rx_target_i,
  input  logic [CountWidth-1:0]              tolerance_i,

  // Receive ring
  output logic                               ring_abort_o,
  output logic                               ring_search_o,
  output logic                               ring_check_o,
  output logic                               ring_measure_o,
  output logic                               ring_load_o,
  output logic [CountWidth-1:0]              ring_target_o,
  input  logic                               ring_done_i,
  input  logic [CodeWidth-1:0]               ring_code_i,
  input  logic [CountWidth-1:0]              ring_count_i,

  // Receive sweep
  output logic                               sweep_start_o,
  input  logic                               sweep_done_i,
  input  logic                               none_pass_i,
  input  logic [Lanes-1:0]                   sweep_failed_i,
  input  logic [CodeWidth-1:0]               sweep_code_i,
  input  logic [CodeWidth-1:0]               window_first_i,
  input  logic [SweepWidth:0]                window_width_i,

  // Sampling phase search
  output logic                               sample_start_o,
  input  logic                               sample_send_i,
  input  logic [SampleWidth-1:0]             sample_code_i,
  input  logic                               sample_done_i,
  input  logic [CodeWidth-1:0]               sample_rx_code_i,

  // Slip detector
  input  logic                               slip_i,
  input  logic [LaneWidth-1:0]               slip_lane_i,

  // Sideband and retimers
  output command_t                           command_o,
  input  report_t                            report_i,
  output logic                               hold_o,
  input  logic                               first_word_i,
  input  logic                               marker_ok_i,

  // Die and status
  output logic                               bias_en_o,
  output logic [CodeWidth-1:0]               rx_code_o,
  output phase_e                             phase_o,
  output logic                               done_o,
  output logic                               trained_o,
  output logic                               repaired_o,
  output logic                               unrepairable_o,
  output logic                               cal_fail_o,
  output logic                               timeout_o,
  output phase_e                             timeout_phase_o,
  output logic [LaneWidth-1:0]               failed_lane_o,
  output logic [Lanes-1:0]                   failed_mask_o,
  output logic [CodeWidth-1:0]               tx_code_o,
  output logic [CountWidth-1:0]              tx_count_o,
  output logic [CodeWidth-1:0]               ring_code_o,
  output logic [CountWidth-1:0]              rx_count_o,
  output logic [AttemptWidth-1:0]            attempts_o,
  output logic                               slip_o,
  output logic [LaneWidth-1:0]               slip_lane_o,
  output logic                               tx_limit_o,
  output logic                               rx_limit_o,
  output logic                               spare_failed_o
);

  phase_e                  phase_d, phase_q;
  logic [3:0]              step_d, step_q;
  logic [TimerWidth-1:0]   timer_d, timer_q;
  logic [TimerWidth-1:0]   wait_d, wait_q;
  logic                    ring_seen_d, ring_seen_q;
  logic                    report_seen_d, report_seen_q;
  logic                    repaired_d, repaired_q;
  logic                    unrepairable_d, unrepairable_q;
  logic                    cal_fail_d, cal_fail_q;
  logic                    timeout_d, timeout_q;
  phase_e                  timeout_phase_d, timeout_phase_q;
  logic [LaneWidth-1:0]    failed_lane_d, failed_lane_q;
  logic [Lanes-1:0]        failed_mask_d, failed_mask_q;
  logic [CodeWidth-1:0]    tx_code_d, tx_code_q;
  logic [CountWidth-1:0]   tx_count_d, tx_count_q;
  logic [CodeWidth-1:0]    ring_code_d, ring_code_q;
  logic [CountWidth-1:0]   rx_count_d, rx_count_q;
  logic [CountWidth-1:0]   reference_d, reference_q;
  logic                    referenced_d, referenced_q;
  logic [AttemptWidth-1:0] attempts_d, attempts_q;
  logic                    slip_d, slip_q;
  logic [LaneWidth-1:0]    slip_lane_d, slip_lane_q;
  logic                    tx_limit_d, tx_limit_q;
  logic                    rx_limit_d, rx_limit_q;
  logic                    spare_failed_d, spare_failed_q;

  //////////////////////
  // Helpers          //
  //////////////////////

  function automatic logic [LaneWidth-1:0] lowest_lane(logic [Lanes-1:0] lanes);
    lowest_lane = '0;
    for (int lane = Lanes - 1; lane >= 0; lane--) begin
      if (lanes[lane]) begin
        lowest_lane = LaneWidth'(lane);
      end
    end
  endfunction

  function automatic command_t command(command_e name, logic [CountWidth-1:0] payload);
    command.valid   = 1'b1;
    command.command = name;
    command.payload = payload;
  endfunction

  function automatic logic at_end(logic [CodeWidth-1:0] code);
    at_end = (code == '0) || (code == CodeMax);
  endfunction

  logic [TimerWidth-1:0] limit;
  logic                  checking;
  logic                  restart;
  logic [PassWidth-1:0]  failures;

  always_comb begin
    case (phase_q)
      PhaseBias:     limit = limits_i[LimitBias];
      PhaseTrim:     limit = limits_i[LimitTrim];
      PhaseSweep:    limit = limits_i[LimitSweep];
      PhaseClassify: limit = limits_i[LimitClassify];
      PhaseAlign:    limit = limits_i[LimitAlign];
      PhaseSample:   limit = limits_i[LimitSample];
      default:       limit = limits_i[LimitRetrim];
    endcase
  end

  // A retrim in mission mode is timed from its start, and nothing else there is
  assign checking = (phase_q == PhaseMission) && (step_q != 4'd0);
  assign restart  = start_i && (phase_q == PhaseIdle || phase_q == PhaseFailed || phase_q == PhaseMission);
  assign failures = count_ones(sweep_failed_i);

  logic ring_in_window;
  assign ring_in_window = (ring_code_i >= window_first_i) &&
                          ((SweepWidth + 1)'(ring_code_i - window_first_i) < window_width_i);

  //////////////////////
  // Sequence         //
  //////////////////////

  always_comb begin
    phase_d         = phase_q;
    step_d          = step_q;
    timer_d         = timer_q + 1'b1;
    wait_d          = wait_q + 1'b1;
    ring_seen_d     = ring_seen_q | ring_done_i;
    report_seen_d   = report_seen_q | report_i.valid;
    repaired_d      = repaired_q;
    unrepairable_d  = unrepairable_q;
    cal_fail_d      = cal_fail_q;
    timeout_d       = timeout_q;
    timeout_phase_d = timeout_phase_q;
    failed_lane_d   = failed_lane_q;
    failed_mask_d   = failed_mask_q;
    tx_code_d       = tx_code_q;
    tx_count_d      = tx_count_q;
    ring_code_d     = ring_code_q;
    rx_count_d      = rx_count_q;
    reference_d     = reference_q;
    referenced_d    = referenced_q;
    attempts_d      = attempts_q;
    slip_d          = slip_q;
    slip_lane_d     = slip_lane_q;
    tx_limit_d      = tx_limit_q;
    rx_limit_d      = rx_limit_q;
    spare_failed_d  = spare_failed_q;

    command_o       = '0;
    ring_abort_o    = 1'b0;
    ring_search_o   = 1'b0;
    ring_check_o    = 1'b0;
    ring_measure_o  = 1'b0;
    ring_load_o     = 1'b0;
    sweep_start_o   = 1'b0;
    sample_start_o  = 1'b0;
    hold_o          = 1'b0;

    if (report_i.valid) begin
      tx_code_d  = report_i.code;
      tx_count_d = report_i.count;
    end

    case (phase_q)
      PhaseIdle: timer_d = '0;

      ////////////////////
      // Bias settling  //
      ////////////////////

      // The transmit die may still run a trim job of an earlier training, and
      // its late report would be taken for this one, so it is aborted first.
      PhaseBias: begin
        step_d = (step_q == 4'd6) ? step_q : step_q + 1'b1;
        case (step_q)
          4'd0:    command_o = command(CmdAbort, '0);
          4'd1:    command_o = command(CmdMode, CountWidth'(ModeIdle));
          4'd2:    command_o = command(CmdSample, CountWidth'(SampleMid));
          4'd3:    command_o = command(CmdBias, CountWidth'(1));
          4'd4:    command_o = command(CmdTarget, tx_target_i);
          4'd5:    command_o = command(CmdTolerance, tolerance_i);
          default: ;
        endcase
        if (timer_q == TimerWidth'(BiasSettleClocks - 1)) begin
          phase_d = PhaseTrim;
          step_d  = '0;
          timer_d = '0;
        end
      end

      ///////////////////////////
      // Both rings at once    //
      ///////////////////////////

      PhaseTrim: begin
        if (step_q == 4'd0) begin
          command_o     = command(CmdTrim, '0);
          ring_search_o = 1'b1;
          ring_seen_d   = 1'b0;
          report_seen_d = 1'b0;
          step_d        = 4'd1;
        end else if (ring_seen_q && report_seen_q) begin
          ring_code_d = ring_code_i;
          rx_count_d  = ring_count_i;
          timer_d     = '0;
          step_d      = '0;
          tx_limit_d  = tx_limit_q | at_end(tx_code_q) | (distance(tx_count_q, tx_target_i) > tolerance_i);
          rx_limit_d  = rx_limit_q | at_end(ring_code_i) | (distance(ring_count_i, rx_target_i) > tolerance_i);
          if (distance(ring_count_i, rx_target_i) > tolerance_i ||
              distance(tx_count_q, tx_target_i) > tolerance_i) begin
            phase_d    = PhaseFailed;
            cal_fail_d = 1'b1;
          end else begin
            phase_d = PhaseSweep;
          end
        end
      end

      ////////////////////
      // Receive sweep  //
      ////////////////////

      // The lines stay idle until here, and PRBS frames reach the receive die
      // within two sideband trips of the command.
      PhaseSweep: begin
        if (step_q == 4'd0) begin
          command_o = command(CmdMode, CountWidth'(ModePrbs));
          wait_d    = '0;
          step_d    = 4'd1;
        end else if (step_q == 4'd1) begin
          if (wait_q == TimerWidth'(StartClocks - 1)) begin
            sweep_start_o = 1'b1;
            step_d        = 4'd2;
          end
        end else if (sweep_done_i) begin
          timer_d = '0;
          step_d  = '0;
          if (none_pass_i) begin
            phase_d    = PhaseFailed;
            cal_fail_d = 1'b1;
          end else begin
            phase_d = PhaseClassify;
          end
        end
      end

      //////////////////////////////////
      // Classification and repair    //
      //////////////////////////////////

      // A failed spare leaves the data lanes as they are, with nothing in reserve.
      // The ring code, where the receive unit matches the transmit unit, stays
      // the operating code when the window holds it; the phase search centres
      // the sampling point there. Otherwise the window's centre is loaded.
      PhaseClassify: begin
        failed_mask_d  = sweep_failed_i;
        failed_lane_d  = lowest_lane(sweep_failed_i);
        spare_failed_d = sweep_failed_i[SpareLane];
        ring_load_o    = !ring_in_window;
        timer_d        = '0;
        step_d         = '0;
        if (failures > PassWidth'(1)) begin
          phase_d        = PhaseFailed;
          unrepairable_d = 1'b1;
        end else begin
          phase_d    = PhaseSample;
          repaired_d = (failures == PassWidth'(1)) && !sweep_failed_i[SpareLane];
        end
      end

      ///////////////////////////
      // Fine sampling phase   //
      ///////////////////////////

      PhaseSample: begin
        if (step_q == 4'd0) begin
          sample_start_o = 1'b1;
          step_d         = 4'd1;
        end else begin
          if (sample_send_i) begin
            command_o = command(CmdSample, CountWidth'(sample_code_i));
          end
          if (sample_done_i) begin
            phase_d = PhaseAlign;
            step_d  = '0;
            timer_d = '0;
          end
        end
      end

      ///////////////////////////////////////
      // Common frame on every lane (S2)   //
      ///////////////////////////////////////

      PhaseAlign: begin
        case (step_q)
          4'd0: begin
            command_o = command(CmdMap, CountWidth'({repaired_q, failed_lane_q}));
            step_d    = 4'd1;
          end
          4'd1: begin
            command_o  = command(CmdMode, CountWidth'(ModeIdle));
            attempts_d = attempts_q + 1'b1;
            wait_d     = '0;
            step_d     = 4'd2;
          end
          4'd2: begin
            if (wait_q == TimerWidth'(IdleClocks - 1)) begin
              wait_d = '0;
              step_d = 4'd3;
            end
          end
          4'd3: begin
            hold_o = 1'b1;
            if (wait_q == TimerWidth'(HoldClocks - 1)) begin
              step_d = 4'd4;
            end
          end
          4'd4: begin
            command_o = command(CmdMode, CountWidth'(ModeMission));
            step_d    = 4'd5;
          end
          default: begin
            if (first_word_i) begin
              if (marker_ok_i) begin
                phase_d = PhaseMission;
                step_d  = '0;
                wait_d  = '0;
              end else begin
                step_d = 4'd1;
              end
            end
          end
        endcase
      end

      /////////////////////////////////////
      // Mission mode and retrim (S1)    //
      /////////////////////////////////////

      // The first count of the receive ring at the operating code is the
      // reference that later counts hold, which keeps the offset from the sweep.
      PhaseMission: begin
        case (step_q)
          4'd0: begin
            timer_d = '0;
            if (!referenced_q || (retrim_i && wait_q >= retrim_gap_i)) begin
              ring_seen_d   = 1'b0;
              report_seen_d = 1'b0;
              step_d        = 4'd1;
              if (!referenced_q) begin
                ring_measure_o = 1'b1;
                report_seen_d  = 1'b1;
              end else begin
                ring_check_o = 1'b1;
                command_o    = command(CmdCheck, '0);
              end
            end
          end
          default: begin
            if (ring_seen_q && report_seen_q) begin
              step_d     = '0;
              wait_d     = '0;
              rx_count_d = ring_count_i;
              if (!referenced_q) begin
                reference_d  = ring_count_i;
                referenced_d = 1'b1;
              end else begin
                tx_limit_d = tx_limit_q | at_end(tx_code_d);
                rx_limit_d = rx_limit_q | at_end(ring_code_i);
              end
            end
          end
        endcase

        // A slip realigns every lane. A retrim in flight is dropped, so that
        // neither die reports a count after the lanes restart.
        if (slip_i) begin
          slip_d       = 1'b1;
          slip_lane_d  = slip_lane_i;
          ring_abort_o = 1'b1;
          command_o    = command(CmdAbort, '0);
          phase_d      = PhaseAlign;
          step_d       = 4'd1;
          timer_d      = '0;
        end
      end

      default: timer_d = '0;
    endcase

    //////////////////
    // Time-outs    //
    //////////////////

    if ((phase_q != PhaseIdle && phase_q != PhaseMission && phase_q != PhaseFailed || checking) &&
        timer_q >= limit) begin
      phase_d         = PhaseFailed;
      timeout_d       = 1'b1;
      timeout_phase_d = phase_q;
    end

    //////////////////
    // Start        //
    //////////////////

    // A start in mission mode or after a failure trains again from the bias
    if (restart) begin
      phase_d        = PhaseBias;
      step_d         = '0;
      timer_d        = '0;
      ring_abort_o   = 1'b1;
      command_o      = '0;
      repaired_d     = 1'b0;
      unrepairable_d = 1'b0;
      cal_fail_d     = 1'b0;
      timeout_d      = 1'b0;
      failed_mask_d  = '0;
      attempts_d     = '0;
      referenced_d   = 1'b0;
      slip_d         = 1'b0;
      tx_limit_d     = 1'b0;
      rx_limit_d     = 1'b0;
      spare_failed_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_sequence
    if (!rst_ni) begin
      phase_q         <= PhaseIdle;
      step_q          <= '0;
      timer_q         <= '0;
      wait_q          <= '0;
      ring_seen_q     <= 1'b0;
      report_seen_q   <= 1'b0;
      repaired_q      <= 1'b0;
      unrepairable_q  <= 1'b0;
      cal_fail_q      <= 1'b0;
      timeout_q       <= 1'b0;
      timeout_phase_q <= PhaseIdle;
      failed_lane_q   <= '0;
      failed_mask_q   <= '0;
      tx_code_q       <= '0;
      tx_count_q      <= '0;
      ring_code_q     <= '0;
      rx_count_q      <= '0;
      reference_q     <= '0;
      referenced_q    <= 1'b0;
      attempts_q      <= '0;
      slip_q          <= 1'b0;
      slip_lane_q     <= '0;
      tx_limit_q      <= 1'b0;
      rx_limit_q      <= 1'b0;
      spare_failed_q  <= 1'b0;
    end else begin
      phase_q         <= phase_d;
      step_q          <= step_d;
      timer_q         <= timer_d;
      wait_q          <= wait_d;
      ring_seen_q     <= ring_seen_d;
      report_seen_q   <= report_seen_d;
      repaired_q      <= repaired_d;
      unrepairable_q  <= unrepairable_d;
      cal_fail_q      <= cal_fail_d;
      timeout_q       <= timeout_d;
      timeout_phase_q <= timeout_phase_d;
      failed_lane_q   <= failed_lane_d;
      failed_mask_q   <= failed_mask_d;
      tx_code_q       <= tx_code_d;
      tx_count_q      <= tx_count_d;
      ring_code_q     <= ring_code_d;
      rx_count_q      <= rx_count_d;
      reference_q     <= reference_d;
      referenced_q    <= referenced_d;
      attempts_q      <= attempts_d;
      slip_q          <= slip_d;
      slip_lane_q     <= slip_lane_d;
      tx_limit_q      <= tx_limit_d;
      rx_limit_q      <= rx_limit_d;
      spare_failed_q  <= spare_failed_d;
    end
  end

  //////////////////
  // Outputs      //
  //////////////////

  assign ring_target_o   = (phase_q == PhaseMission) ? reference_q : rx_target_i;
  assign bias_en_o       = (phase_q != PhaseIdle);
  assign rx_code_o       = (phase_q == PhaseSweep)  ? sweep_code_i :
                           (phase_q == PhaseSample) ? sample_rx_code_i : ring_code_i;
  assign phase_o         = phase_q;
  assign done_o          = (phase_q == PhaseMission) || (phase_q == PhaseFailed);
  assign trained_o       = (phase_q == PhaseMission);
  assign repaired_o      = repaired_q;
  assign unrepairable_o  = unrepairable_q;
  assign cal_fail_o      = cal_fail_q;
  assign timeout_o       = timeout_q;
  assign timeout_phase_o = timeout_phase_q;
  assign failed_lane_o   = failed_lane_q;
  assign failed_mask_o   = failed_mask_q;
  assign tx_code_o       = tx_code_q;
  assign tx_count_o      = tx_count_q;
  assign ring_code_o     = ring_code_q;
  assign rx_count_o      = rx_count_q;
  assign attempts_o      = attempts_q;
  assign slip_o          = slip_q;
  assign slip_lane_o     = slip_lane_q;
  assign tx_limit_o      = tx_limit_q;
  assign rx_limit_o      = rx_limit_q;
  assign spare_failed_o  = spare_failed_q;

endmodule
