// ==============================================================================
// regs.sv    Register block of the receive die
// ==============================================================================

module regs
  import orpwaft_pkg::*;
(
  input  logic                                clk_i,
  input  logic                                rst_ni,

  // Bus
  input  logic                                write_i,
  input  logic [AddrWidth-1:0]                address_i,
  input  logic [DataWidth-1:0]                write_data_i,
  output logic [DataWidth-1:0]                read_data_o,

  // Control
  output logic                                start_o,
  output logic                                retrim_o,
  output logic [Limits-1:0][TimerWidth-1:0]   limits_o,
  output logic [TimerWidth-1:0]               retrim_gap_o,
  output logic [CountWidth-1:0]               tx_target_o,
  output logic [CountWidth-1:0]               rx_target_o,
  output logic [CountWidth-1:0]               tolerance_o,
  output logic [SweepWidth:0]                 min_window_o,

  // Status
  input  phase_e                              phase_i,
  input  logic                                done_i,
  input  logic                                trained_i,
  input  logic                                repaired_i,
  input  logic                                unrepairable_i,
  input  logic                                cal_fail_i,
  input  logic                                timeout_i,
  input  phase_e                              timeout_phase_i,
  input  logic [CodeWidth-1:0]                tx_code_i,
  input  logic [CodeWidth-1:0]                ring_code_i,
  input  logic [CodeWidth-1:0]                rx_code_i,
  input  logic [CodeWidth-1:0]                window_first_i,
  input  logic [SweepWidth:0]                 window_width_i,
  input  logic [PassWidth-1:0]                window_level_i,
  input  logic [LaneWidth-1:0]                failed_lane_i,
  input  logic [Lanes-1:0]                    failed_mask_i,
  input  logic [CountWidth-1:0]               tx_count_i,
  input  logic [CountWidth-1:0]               rx_count_i,
  input  logic [AttemptWidth-1:0]             attempts_i,
  input  logic                                slip_i,
  input  logic [LaneWidth-1:0]                slip_lane_i,
  input  logic                                tx_limit_i,
  input  logic                                rx_limit_i,
  input  logic                                spare_failed_i,
  input  logic [SampleWidth-1:0]              sample_code_i,
  input  logic [SampleRun-1:0]                sample_slow_i,
  input  logic [SampleRun-1:0]                sample_fast_i,
  input  logic [Lanes-1:0][ErrorWidth-1:0]    errors_i
);

  ///////////////////////////
  // Writable registers    //
  ///////////////////////////

  logic                              start_d, start_q;
  logic                              retrim_d, retrim_q;
  logic [Limits-1:0][TimerWidth-1:0] limits_d, limits_q;
  logic [TimerWidth-1:0]             retrim_gap_d, retrim_gap_q;
  logic [CountWidth-1:0]             tx_target_d, tx_target_q;
  logic [CountWidth-1:0]             rx_target_d, rx_target_q;
  logic [CountWidth-1:0]             tolerance_d, tolerance_q;
  logic [SweepWidth:0]               min_window_d, min_window_q;
  logic [DataWidth-1:0]              read_data_d, read_data_q;

  always_comb begin
    start_d      = 1'b0;
    retrim_d     = retrim_q;
    limits_d     = limits_q;
    retrim_gap_d = retrim_gap_q;
    tx_target_d  = tx_target_q;
    rx_target_d  = rx_target_q;
    tolerance_d  = tolerance_q;
    min_window_d = min_window_q;
    if (write_i) begin
      case (address_i)
        AddrControl: begin
          start_d  = write_data_i[0];
          retrim_d = write_data_i[1];
        end
        AddrRetrimGap: retrim_gap_d = write_data_i;
        AddrTxTarget:  tx_target_d  = write_data_i[CountWidth-1:0];
        AddrRxTarget:  rx_target_d  = write_data_i[CountWidth-1:0];
        AddrTolerance: tolerance_d  = write_data_i[CountWidth-1:0];
        AddrMinWindow: min_window_d = write_data_i[SweepWidth:0];
        default: begin
          for (int unsigned limit = 0; limit < Limits; limit++) begin
            if (address_i == AddrLimit + AddrWidth'(limit)) begin
              limits_d[limit] = write_data_i;
            end
          end
        end
      endcase
    end
  end

  //////////////////
  // Read back    //
  //////////////////

  always_comb begin
    read_data_d = '0;
    case (address_i)
      AddrControl:       read_data_d = DataWidth'({retrim_q, 1'b0});
      AddrStatus:        read_data_d = DataWidth'({timeout_phase_i, timeout_i, cal_fail_i, unrepairable_i,
                                                   repaired_i, trained_i, done_i, phase_i});
      AddrTxCode:        read_data_d = DataWidth'(tx_code_i);
      AddrRxRingCode:    read_data_d = DataWidth'(ring_code_i);
      AddrRxCode:        read_data_d = DataWidth'(rx_code_i);
      AddrWindowFirst:   read_data_d = DataWidth'(window_first_i);
      AddrWindowWidth:   read_data_d = DataWidth'({window_level_i, 2'b00, window_width_i});
      AddrLaneMap:       read_data_d = DataWidth'({repaired_i, failed_lane_i});
      AddrFailedLow:     read_data_d = failed_mask_i[DataWidth-1:0];
      AddrFailedHigh:    read_data_d = DataWidth'(failed_mask_i[Lanes-1:DataWidth]);
      AddrTxRingCount:   read_data_d = DataWidth'(tx_count_i);
      AddrRxRingCount:   read_data_d = DataWidth'(rx_count_i);
      AddrAlignAttempts: read_data_d = DataWidth'(attempts_i);
      AddrAlerts:        read_data_d = DataWidth'({slip_lane_i, spare_failed_i, rx_limit_i, tx_limit_i, slip_i});
      AddrSample:        read_data_d = DataWidth'({sample_fast_i, sample_slow_i, sample_code_i});
      AddrRetrimGap:     read_data_d = retrim_gap_q;
      AddrTxTarget:      read_data_d = DataWidth'(tx_target_q);
      AddrRxTarget:      read_data_d = DataWidth'(rx_target_q);
      AddrTolerance:     read_data_d = DataWidth'(tolerance_q);
      AddrMinWindow:     read_data_d = DataWidth'(min_window_q);
      default: begin
        for (int unsigned lane = 0; lane < Lanes; lane++) begin
          if (address_i == AddrErrorCount + AddrWidth'(lane)) begin
            read_data_d = errors_i[lane];
          end
        end
        for (int unsigned limit = 0; limit < Limits; limit++) begin
          if (address_i == AddrLimit + AddrWidth'(limit)) begin
            read_data_d = limits_q[limit];
          end
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_regs
    if (!rst_ni) begin
      start_q      <= 1'b0;
      retrim_q     <= 1'b0;
      for (int unsigned limit = 0; limit < Limits; limit++) begin
        limits_q[limit] <= default_limit(limit);
      end
      retrim_gap_q <= DefaultRetrimGap;
      tx_target_q  <= DefaultTarget;
      rx_target_q  <= DefaultTarget;
      tolerance_q  <= DefaultTolerance;
      min_window_q <= DefaultMinWindow;
      read_data_q  <= '0;
    end else begin
      start_q      <= start_d;
      retrim_q     <= retrim_d;
      limits_q     <= limits_d;
      retrim_gap_q <= retrim_gap_d;
      tx_target_q  <= tx_target_d;
      rx_target_q  <= rx_target_d;
      tolerance_q  <= tolerance_d;
      min_window_q <= min_window_d;
      read_data_q  <= read_data_d;
    end
  end

  assign start_o      = start_q;
  assign retrim_o     = retrim_q;
  assign limits_o     = limits_q;
  assign retrim_gap_o = retrim_gap_q;
  assign tx_target_o  = tx_target_q;
  assign rx_target_o  = rx_target_q;
  assign tolerance_o  = tolerance_q;
  assign min_window_o = min_window_q;
  assign read_data_o  = read_data_q;

endmodule
